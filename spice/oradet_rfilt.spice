* ORADET programmable filter resistor

.subckt oradet_rfilt a b c0 c1 c2 c3 VSSV
* fixed part, about 200 ohm, keeps the trim a minority of the total
XMb n1 VSSV a a sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 ad=5.08 as=5.08 pd=35.58 ps=35.58

* binary sections, each an always-on device beside an equal switched one
* A high bit turns the switched half off and doubles the section, so the
* code adds 40 ohm a step in equal steps of about 4 mV at 100 uA.
XM0a n2 VSSV n1 a sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM0b n2 c0 n1 a sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM1a n3 VSSV n2 a sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM1b n3 c1 n2 a sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM2a n4 VSSV n3 a sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM2b n4 c2 n3 a sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM3a b VSSV n4 a sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XM3b b c3 n4 a sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
.ends oradet_rfilt
