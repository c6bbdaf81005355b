* ORADET bench system

* Package, analog top and control logic, with the bench's pin drivers.
* Control pins come from sources through 200 ohm with 50 ps edges, the
* clock through 50 ohm.
.subckt oradet_system vsrc VDD VDDV VSSV clk_src rst_src damp_en_src step_en_src sleep_src decision damp done
Xpkg vsrc VDD VDDV VSSV 0 oradet_package

* pin drivers
Rclk clk_src clk 50
Rrst rst_src rst_n 200
Rden damp_en_src damp_en 200
Rsen step_en_src step_en 200
Rslp sleep_src sleep 200
Crst rst_n 0 5f
Cden damp_en 0 5f
Csen step_en 0 5f
Cslp sleep 0 5f

Xctrl VDD 0 clk rst_n decision damp step_en sleep trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 done precharge_n oradet_ctrl_cosim

Xana VDD 0 VDDV VSSV clk trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 damp_en sleep precharge_n decision damp oradet_analog
.ends oradet_system
