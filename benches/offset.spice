* ORADET pre-trim offset
* Core alone at mid code with the step bypassed, from the operating point
* with reset held, as a power-up leaves it. A slow ramp of the VDL input
* through both samplers' thresholds gives the offset of each wave polarity,
* signed as VDL minus CDL input. With step set, a second run with R_step in
* reads Vsw at the pinned code and the step size as the difference.
.include $ROOT/spice/oradet_core.spice

.param v0 = {vdd - 0.004}
.param tper = {1/620e6}
.param code = 8
* Halving this limit moved each offset by under 0.05 mV at every corner
* (signoff sim at 10 and 5 ps; make step-check repeats it)
.param tmax = 10p
.csparam tmax = {tmax}
.param step = 0
.csparam step = {step}
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.csparam msb = {b3}

* VDL ramp at 1 mV/ns
* The ramp starts five clock periods after the operating point, from a level
* that the operating point already holds, so nothing has to settle first.
.param ramp_start = 10.05n
.param ramp_from = -0.03
.param ramp_to = 0.03
.param ramp_end = {ramp_start + (ramp_to - ramp_from)*1e-6}
.csparam ramp_start = {ramp_start}
.csparam ramp_end = {ramp_end}
.param step_in = 0

* rail and inputs held from time zero
Vrail rail 0 {v0}
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5
Vv vv rail pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_end} {ramp_to})
Rv vv vin_vdl 0.5

* pins as the logic drives them while reset is held
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vhi hi 0 {vdd}
Rpre hi precharge_n 200
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vst st 0 {step_in*vdd}
Rt0 t0 trim0 200
Rt1 t1 trim1 200
Rt2 t2 trim2 200
Rt3 t3 trim3 200
Rst st step_on 200

Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
Cdec decision 0 8f

* MSB section as power-up leaves it
* With reset held from power-up the precharge never runs, so the section that
* is out at mid code stays at 0 V. Below code 8 the section is in circuit and
* this would pull vcdl down at the operating point, so those codes are refused.
* An ngspice .if around it voided the kit's parameters.
.ic v(xcap.cs3)=0

* Use the default solver. KLU refactors in the pivot order of an earlier
* factorisation, and on the resized line that order took up to ten times
* the Newton iterations. Device bypass stays off, because it moved the 40 mA
* step's recovery at ss_cold from 516 to 585 ns and the latency at phase 4
* from 2.68 to 3.04 ns.

.control
set num_threads=1
if msb < 1
  echo "error: code under 8 puts the MSB section in circuit against its .ic"
  quit 1
end
save v(vv) v(rail) v(hi) v(xcore.xa.q_rise) v(xcore.xa.q_fall)
let stop = ramp_end + 3n
let check_from = ramp_start - 4n

* step bypassed
tran 5p $&stop 0 $&tmax
let half = v(hi)[0]/2
let dv = v(vv) - v(rail)

* check that both latches start low, then find each first set
let rise_start = 0
let fall_start = 0
meas tran rise_start max v(xcore.xa.q_rise) from=$&check_from to=$&ramp_start
meas tran fall_start max v(xcore.xa.q_fall) from=$&check_from to=$&ramp_start
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(xcore.xa.q_rise)=$&half rise=1 from=$&ramp_start to=$&stop
meas tran t_fall when v(xcore.xa.q_fall)=$&half rise=1 from=$&ramp_start to=$&stop
let dv_rise = 0
let dv_fall = 0
meas tran dv_rise find dv at=$&t_rise
meas tran dv_fall find dv at=$&t_fall
let start_high = (rise_start gt half) + (fall_start gt half)
let offset_rise_mv = dv_rise*1000
let offset_fall_mv = dv_fall*1000
print start_high offset_rise_mv offset_fall_mv
set offset_rise = $&offset_rise_mv
set offset_fall = $&offset_fall_mv

* step in, from its own operating point
* The second ramp starts 20 mV higher, about the step, so each threshold is
* crossed about as long after its ramp starts and the filter lag cancels in
* the difference. It runs on to 60 mV, so that a step of twice the design
* value still reads.
if step > 0
  alterparam step_in = 1
  alterparam ramp_from = -0.01
  alterparam ramp_to = 0.06
  reset
  let stop = const.ramp_end + 3n
  let check_from = const.ramp_start - 4n
  tran 5p $&stop 0 $&tmax
  let half = v(hi)[0]/2
  let dv = v(vv) - v(rail)

  let rise_start = 0
  let fall_start = 0
  meas tran rise_start max v(xcore.xa.q_rise) from=$&check_from to=$&const.ramp_start
  meas tran fall_start max v(xcore.xa.q_fall) from=$&check_from to=$&const.ramp_start
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when v(xcore.xa.q_rise)=$&half rise=1 from=$&const.ramp_start to=$&stop
  meas tran t_fall when v(xcore.xa.q_fall)=$&half rise=1 from=$&const.ramp_start to=$&stop
  let dv_rise = 0
  let dv_fall = 0
  meas tran dv_rise find dv at=$&t_rise
  meas tran dv_fall find dv at=$&t_fall
  let step_start_high = (rise_start gt half) + (fall_start gt half)
  let vsw_rise_mv = dv_rise*1000
  let vsw_fall_mv = dv_fall*1000
  let step_rise_mv = vsw_rise_mv - $offset_rise
  let step_fall_mv = vsw_fall_mv - $offset_fall
  print step_start_high vsw_rise_mv vsw_fall_mv step_rise_mv step_fall_mv
end
.endc
.end
