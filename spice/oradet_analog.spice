* ORADET analog top

.subckt oradet_analog VDD VSS VDDV VSSV clk trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 damp_en sleep precharge_n decision damp
* sensor tap on the virtual rail, then one wire to each filter input and the arbiter
Rwsns VDDV sns 0.3
Rwcdl sns vin_cdl 0.2
Rwvdl sns vin_vdl 0.2
Rwarb sns vsup 0.5
Rwgnd VSSV gnd 0.2

Xcore vin_cdl vin_vdl vsup gnd vcdl vvdl vmid clkc trim0 trim1 trim2 trim3 step_on precharge_n dec oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n gnd oradet_cfilt

* estimated wire loads between blocks
Rwclk clk clkc 20
Cwclk clkc gnd 8f
Rwdec dec decision 20
Cwdec decision VSS 6f
Cwtrim0 trim0 VSSV 3f
Cwtrim1 trim1 VSSV 3f
Cwtrim2 trim2 VSSV 3f
Cwtrim3 trim3 VSSV 3f
Cwstep step_on VSSV 3f
Cwpre precharge_n VSSV 3f

Xdrv VDD VSS decision arm damp_en sleep release0 release1 release2 release3 release4 release5 release6
+ hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6 fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6 damp VDDV VSSV oradet_driver
Xhdr VDD VDDV hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6 oradet_header
Xftr VSSV VSS fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6 oradet_footer
.ends oradet_analog
