* ORADET starving bias

.subckt oradet_bias vcdl vbp vbn VSSV
* reference current, about 25 uA from the CDL supply
XRb vcdl vbn VSSV sky130_fd_pr__res_high_po w=0.35 l=30
XMd vbn vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror into the pfet diode, source on the CDL supply
* The mirror is long because its current is copied on the VDL supply, and a
* mismatch between the copies reads as offset across R_VDL. The diode is a
* third of a starving pfet in current density, so the stages run at low
* overdrive, with their switches stronger than them at ss_cold.
XMm vbp vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp vbp vbp vcdl vcdl sky130_fd_pr__pfet_01v8 w=0.9 l=0.25 ad=0.26 as=0.26 pd=2.38 ps=2.38

* bias decoupling, MOS gate caps against supply kick from the line stages
XCn VSSV vbn VSSV VSSV sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp vcdl vbp vcdl vcdl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends oradet_bias
