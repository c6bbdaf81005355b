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

* output buffers, equal, on the line's own supply
* The falling-wave sampler taps outb and the rising-wave sampler taps out, so
* both buffers are the same size and out carries a dummy input of the same
* size. The two taps then see equal drive and load.
XMPa outb s12  vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNa outb s12  VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMPb out  outb vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNb out  outb VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* dummy input on out
XMPd outd out  vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNd outd out  VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
.ends oradet_line

.subckt oradet_line_stage in out vline vbp vbn VSSV
* starving pair
* The pfet's threshold offset reads directly as supply offset, so it gets the
* area. Two fingers share the drain to keep the np node small. The nfet side
* carries no supply slope, so its starving device runs at six times the
* reference to keep its share of the delay short.
XMPs np  vbp vline vline sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16
XMNs nn  vbn VSSV  VSSV  sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16

* switching pair
* The pfet stays stronger than its starving device at ss_cold. The nfet is
* long because at minimum size its threshold spread set most of the offset.
XMP  out in  np    vline sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN  out in  nn    VSSV  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends oradet_line_stage
