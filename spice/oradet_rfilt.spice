* ORADET programmable filter resistor

.subckt oradet_rfilt a b c0 c1 c2 c3 VSSV
* gate bias
* The resistor's gates sit on a divider below two diode drops from the input,
* rather than on VSSV. The gate stays near VSSV at ss_cold, where the headroom
* is least, and rises at tt and ff_hot, so the overdrive no longer grows with
* the supply and the falling threshold. The divider current returns to VSSV
* and does not flow through the resistor.
XMgp nd nd a a sky130_fd_pr__pfet_01v8 w=250 l=0.25 ad=72.5 as=72.5 pd=500.58 ps=500.58 $ low current density lifts vg to 0.10, 0.33 and 0.59 V at ss_cold, tt and ff_hot
XMgn nd nd ns VSSV sky130_fd_pr__nfet_01v8 w=250 l=0.25 ad=72.5 as=72.5 pd=500.58 ps=500.58
XRg1 ns vg VSSV sky130_fd_pr__res_high_po w=0.35 l=5.75 $ 6 kohm
XRg2 vg VSSV VSSV sky130_fd_pr__res_high_po w=0.35 l=23 $ 24 kohm, gate at 0.8 of the divider

* fixed part
XMb n1 vg a a sky130_fd_pr__pfet_01v8 w=48.6 l=0.15 ad=14.1 as=14.1 pd=97.78 ps=97.78

* binary sections, each a biased device beside an equal switched one
* A high bit turns the switched half off and doubles the section, so the code
* adds about 28 ohm a step at tt. With the lines' average current the widths
* put the mid-code drop near 103, 115 and 135 mV at ss_cold, tt and ff_hot,
* with steps of 3.9 to 5.5 mV.
XM0a n2 vg n1 a sky130_fd_pr__pfet_01v8 w=88 l=0.15 ad=25.52 as=25.52 pd=176.58 ps=176.58
XM0b n2 g0 n1 a sky130_fd_pr__pfet_01v8 w=88 l=0.15 ad=25.52 as=25.52 pd=176.58 ps=176.58
XM1a n3 vg n2 a sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM1b n3 g1 n2 a sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XM2a n4 vg n3 a sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM2b n4 g2 n3 a sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM3a b vg n4 a sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM3b b g3 n4 a sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* switched-half gate drivers
* Each driver puts its half's gate on vg when the bit is low and on the input
* when it is high, so both halves of a section share one overdrive.
XI0p cb0 c0 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0n cb0 c0 VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD0p g0 cb0 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD0n g0 cb0 vg VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1p cb1 c1 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1n cb1 c1 VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1p g1 cb1 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1n g1 cb1 vg VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2p cb2 c2 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2n cb2 c2 VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2p g2 cb2 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2n g2 cb2 vg VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3p cb3 c3 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3n cb3 c3 VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3p g3 cb3 a a sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3n g3 cb3 vg VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends oradet_rfilt
