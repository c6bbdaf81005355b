* ORADET sensor core

.subckt oradet_core vin_cdl vin_vdl VDDV VSSV vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on decision
* filter resistors, R_VDL strapped at code 5, which centres the search at tt
Xrc vin_cdl vcdl trim0 trim1 trim2 trim3 VSSV oradet_rfilt
Xrv vin_vdl vmid vin_vdl VSSV vin_vdl VSSV VSSV oradet_rfilt
Xst vmid vvdl step_on VSSV oradet_rstep

* matched DC sinks, so the step's current is mostly set by poly
* The CDL sink is lighter by the bias current, so both paths carry the same.
XRlc vcdl VSSV VSSV sky130_fd_pr__res_high_po w=0.35 l=50
XRlv vvdl VSSV VSSV sky130_fd_pr__res_high_po w=0.35 l=24

Xb vcdl vbp vbn VSSV oradet_bias

* lines, launched together by the clock
Xlc clk cdl cdlb vcdl vbp vbn VSSV oradet_line
Xlv clk vdl vdlb vvdl vbp vbn VSSV oradet_line

Xa cdl cdlb vdl vdlb decision VDDV VSSV oradet_arbiter
.ends oradet_core
