* ORADET delay line

.subckt oradet_line in out outb vline vbp vbn VSSV
* twelve starved stages
Xs1  in  s1  vline vbp vbn VSSV oradet_line_stage
Xs2  s1  s2  vline vbp vbn VSSV oradet_line_stage
Xs3  s2  s3  vline vbp vbn VSSV oradet_line_stage
Xs4  s3  s4  vline vbp vbn VSSV oradet_line_stage
Xs5  s4  s5  vline vbp vbn VSSV oradet_line_stage
Xs6  s5  s6  vline vbp vbn VSSV oradet_line_stage
Xs7  s6  s7  vline vbp vbn VSSV oradet_line_stage
Xs8  s7  s8  vline vbp vbn VSSV oradet_line_stage
Xs9  s8  s9  vline vbp vbn VSSV oradet_line_stage
Xs10 s9  s10 vline vbp vbn VSSV oradet_line_stage
Xs11 s10 s11 vline vbp vbn VSSV oradet_line_stage
Xs12 s11 s12 vline vbp vbn VSSV oradet_line_stage

* output buffers, on the line's own supply
XMPa outb s12  vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNa outb s12  VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPb out  outb vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNb out  outb VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends oradet_line

.subckt oradet_line_stage in out vline vbp vbn VSSV
* starving pair, long for matching
XMPs np  vbp vline vline sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNs nn  vbn VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switching pair, minimum
XMP  out in  np    vline sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN  out in  nn    VSSV  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends oradet_line_stage
