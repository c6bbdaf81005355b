* ORADET footer array

.subckt oradet_footer VSSV VSS fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6
* place static segment
XMs VSSV fgs VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96 $ 96 x 5 um = 480 um, 0.76 kohm um at tt gives 1.6 ohm

* place dynamic segments
XM0 VSSV fg0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM1 VSSV fg1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM2 VSSV fg2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM3 VSSV fg3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM4 VSSV fg4 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM5 VSSV fg5 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
XM6 VSSV fg6 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
.ends oradet_footer
