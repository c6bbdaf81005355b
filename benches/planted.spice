* ORADET planted offset bench
* The VDL input is raised by 25 mV behind the ramp, which the threshold
* must read as an offset of -25 mV against the clean run.

.include $ROOT/spice/oradet_core.spice

.param v0 = {vdd - 0.004}
.param plant = 0
.param tper = {1/620e6}

Vrail rail 0 {v0}
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5
Vv vv 0 pwl(0 {v0-0.08} 60n {v0-0.08} 240n {v0+0.04})
Vplant vin_vdl_p vv {plant}
Rv vin_vdl_p vin_vdl 0.5

* mid code, step bypassed, from pins driven as the logic would
* precharge for 20 ns, as the logic does after reset release
Vpre pre_src 0 pwl(0 0 20n 0 20.05n {vdd})
Rpre pre_src precharge_n 200

Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vhi hi 0 {vdd}
Rt3 hi trim3 200
Rt2 0 trim2 200
Rt1 0 trim1 200
Rt0 0 trim0 200
Rst 0 step_on 200

Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
Cdec decision 0 8f

* Use the default solver. KLU refactors in the pivot order of an earlier
* factorisation, and on the resized line that order took up to ten times
* the Newton iterations. Device bypass stays off, because it moved the 40 mA
* step's recovery at ss_cold from 516 to 585 ns and the latency at phase 4
* from 2.68 to 3.04 ns.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vv) v(rail) v(xcore.xa.q_rise) v(xcore.xa.q_fall) v(hi)
alterparam plant = 0
reset
tran 5p 245n
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata clean.txt dv q_rise q_fall
let vddval = v(hi)[0]
echo "vdd $&vddval" > marks.txt
echo "from 60e-9" >> marks.txt
echo "to 240e-9" >> marks.txt

alterparam plant = 0.025
reset
tran 5p 245n
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata planted.txt dv q_rise q_fall
.endc
.end
