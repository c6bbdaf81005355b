* ORADET pre-trim offset
* Core alone at mid code with the step bypassed, started as the whole circuit
* starts. A slow ramp of the VDL input through both samplers' thresholds
* gives the offset of each wave polarity, signed as VDL minus CDL input.
* With code and step set, the same deck reads Vsw at a pinned code.
.include $ROOT/spice/oradet_core.spice

.param v0 = {vdd - 0.004}
.param tper = {1/620e6}
.param code = 8
* Halving this limit moved each offset by under 0.05 mV at every corner
* (signoff sim at 10 and 5 ps; make step-check repeats it)
.param tmax = 10p
.csparam tmax = {tmax}
.param step = 0
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}

* rails from 0 V, then the VDL ramp from -60 mV to +60 mV
Vrail rail 0 pwl(0 0 5n {v0})
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5
Vv vv rail pwl(0 0 80n 0 80.05n -0.06 200n 0.06)
Rv vv vin_vdl 0.5

* pins as the logic drives them after reset release
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vhi hi 0 {vdd}
Vpre pre_src 0 pwl(0 0 36n 0 36.05n {vdd})
Rpre pre_src precharge_n 200
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vst st 0 {step*vdd}
Rt0 t0 trim0 200
Rt1 t1 trim1 200
Rt2 t2 trim2 200
Rt3 t3 trim3 200
Rst st step_on 200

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
save v(vv) v(rail) v(hi) v(xcore.xa.q_rise) v(xcore.xa.q_fall)
tran 5p 202n 0 $&tmax
let half = v(hi)[0]/2
let dv = v(vv) - v(rail)

* check that both latches start low, then find each first set
let rise_start = 0
let fall_start = 0
meas tran rise_start max v(xcore.xa.q_rise) from=88n to=90n
meas tran fall_start max v(xcore.xa.q_fall) from=88n to=90n
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(xcore.xa.q_rise)=$&half rise=1 from=90n to=200n
meas tran t_fall when v(xcore.xa.q_fall)=$&half rise=1 from=90n to=200n
let dv_rise = 0
let dv_fall = 0
meas tran dv_rise find dv at=$&t_rise
meas tran dv_fall find dv at=$&t_fall
let start_high = (rise_start gt half) + (fall_start gt half)
let offset_rise_mv = dv_rise*1000
let offset_fall_mv = dv_fall*1000
print start_high offset_rise_mv offset_fall_mv
.endc
.end
