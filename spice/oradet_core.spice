* ORADET sensor core

.subckt oradet_core vin_cdl vin_vdl VDDV VSSV vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision
* filter resistors
* R_VDL is strapped at code 7, one step under mid code, so that it and the
* step's bypass together match R_CDL at code 8 and the search starts centred.
Xrc vin_cdl vcdl trim0 trim1 trim2 trim3 VSSV oradet_rfilt
Xrv vin_vdl vmid vin_vdl vin_vdl vin_vdl VSSV VSSV oradet_rfilt
Xst vmid vvdl step_on VSSV oradet_rstep

* precharge switches, on at the start of the first search step, in sleep and
* through wake
* Both filter nodes start at the rail and decay by their own IR drop with
* matched time constants, so the first search step judges a settled difference.
* In a start-up at ss_cold vcdl is still near 1.1 V when reset ends 95 ns
* after the supply ramp, and the MSB section has been out since power-up, so
* the switch must charge about 30 pF within the 16-cycle window. At 24 um vcdl
* ended the window 37 mV under vmid and the first decision cleared the MSB.
* Both switches are 72 um, so their drops for the lines' current stay equal.
XMpc vcdl precharge_n vin_cdl vin_cdl sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about 60 ohm at ss_cold
XMpv vmid precharge_n vin_vdl vin_vdl sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58

* matched DC sinks, so the step's current is mostly set by poly
XRlc vcdl VSSV VSSV sky130_fd_pr__res_high_po w=0.35 l=50
XRlv vvdl VSSV VSSV sky130_fd_pr__res_high_po w=0.35 l=50

* bias on the CDL supply, and an unused copy on the VDL supply
* The copy draws the bias current from the VDL path at every corner, so the
* two filter drops stay equal where a fixed sink would track only one corner.
Xb vcdl vbp vbn VSSV oradet_bias
Xbd vvdl vbpd vbnd VSSV oradet_bias

* lines, launched together by the clock
Xlc clk cdl cdlb vcdl vbp vbn VSSV oradet_line
Xlv clk vdl vdlb vvdl vbp vbn VSSV oradet_line

Xa cdl cdlb vdl vdlb decision VDDV VSSV oradet_arbiter
.ends oradet_core
