* ORADET starving bias

.subckt oradet_bias vcdl vbp vbn VSSV
* reference current, about 20 uA from the CDL supply
XRb vcdl vbn VSSV sky130_fd_pr__res_high_po w=0.35 l=40
XMd vbn vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mirror into the pfet diode, source on the CDL supply
XMm vbp vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMp vbp vbp vcdl vcdl sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling, MOS gate caps against supply kick from the line stages
XCn VSSV vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp vcdl vbp vcdl vcdl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends oradet_bias
