* ORADET header array

.subckt oradet_header VDD VDDV hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6
* place static segment
XMs VDDV hgs VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416 $ 416 x 5 um = 2080 um, 3.33 kohm um at tt gives 1.6 ohm

* place dynamic segments
XM0 VDDV hg0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM1 VDDV hg1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM2 VDDV hg2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM3 VDDV hg3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM4 VDDV hg4 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM5 VDDV hg5 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
XM6 VDDV hg6 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=416
.ends oradet_header
