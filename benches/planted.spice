* ORADET planted offset bench
* The VDL input is raised by 25 mV behind the ramp, which the threshold
* must read as an offset of -25 mV against the clean run.

.include $ROOT/spice/oradet_core.spice

.param v0 = {vdd - 0.004}
.param plant = 0
.param tper = {1/620e6}
* The natural step (5 ps here) read the planted offset 0.03 mV higher at tt
* at nearly twice the run time
.param tmax = 10p
.csparam tmax = {tmax}

* VDL ramp at 2/3 mV/ns
* A sampling interval is then 1.1 mV of ramp, well inside the row's 2 mV.
* The ramp starts over 20 mV under the lowest planted threshold (about
* -22 mV at ff_hot), so the VDL filter's lag has built up in both runs by
* the time the latches set.
.param ramp_start = 12.5n
.param ramp_from = -0.045
.param ramp_to = 0.02
.param ramp_end = {ramp_start + (ramp_to - ramp_from)*1.5e-6}
.csparam ramp_start = {ramp_start}
.csparam ramp_end = {ramp_end}

* rail and inputs held from time zero
Vrail rail 0 {v0}
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5
Vv vv rail pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_end} {ramp_to})
Vplant vin_vdl_p vv {plant}
Rv vin_vdl_p vin_vdl 0.5

* pins as the logic drives them while reset is held
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vhi hi 0 {vdd}
Rpre hi precharge_n 200
Rt3 hi trim3 200
Rt2 0 trim2 200
Rt1 0 trim1 200
Rt0 0 trim0 200
Rst 0 step_on 200

Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
Cdec decision 0 8f

* MSB section as power-up leaves it
* With reset held from power-up the precharge never runs, so the section that
* is out at mid code stays at 0 V.
.ic v(xcap.cs3)=0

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
let stop = ramp_end + 3n

* clean run
alterparam plant = 0
reset
tran 5p $&stop 0 $&tmax
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata clean.txt dv q_rise q_fall
let vddval = v(hi)[0]
echo "vdd $&vddval" > marks.txt
echo "from $&const.ramp_start" >> marks.txt
echo "to $&const.ramp_end" >> marks.txt

* planted run
alterparam plant = 0.025
reset
tran 5p $&stop 0 $&tmax
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata planted.txt dv q_rise q_fall
.endc
.end
