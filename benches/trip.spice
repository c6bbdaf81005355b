* ORADET trip threshold bench
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice

.param tper = {1/620e6}
.param v0 = {vdd - 0.004}
* Halving this limit moved Vsw by under 0.05 mV at every corner and kept
* the code (signoff sim at 10 and 5 ps; make step-check repeats it)
.param tmax = 10p
.csparam tmax = {tmax}

* rails settled from time zero and reset released after six clock cycles,
* as the whole circuit starts
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 0.1
Vref vdd_ref 0 {vdd}
Vrail rail 0 {v0}
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5

* VDL input: quiet through calibration, a ramp through both calibrated
* thresholds, then from -60 mV to +60 mV through the pre-trim offset
Vv vv rail pwl(0 0 300n 0 370n 0.07 375n -0.06 460n -0.06 580n 0.06)
Rv vv vin_vdl 0.5

* clock and logic pins
* Reset returns after the ramp, which puts the logic back at mid code with the
* step bypassed and precharge off, for the pre-trim offset.
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd} 380n {vdd} 380.05n 0)
Rrst rst_src rst_n 200
Vsen sen_src 0 {vdd}
Rsen sen_src step_en 200
Rslp 0 sleep 200
Rdmp 0 damp 200

Xctrl VDD 0 clk rst_n decision damp step_en sleep trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 done precharge_n oradet_ctrl_cosim
Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
* driver input and wire
Cdec decision 0 8f

* start the MSB section of C_CDL empty, as a power-up leaves it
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
save v(vv) v(rail) v(xcore.xa.q_rise) v(xcore.xa.q_fall) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd_ref)
tran 5p 585n 0 $&tmax
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata trip.txt dv q_rise q_fall
wrdata offset.txt dv q_rise q_fall
meas tran t_done when v(done)=0.9 rise=1
meas tran trim0 find v(trim0) at=298n
meas tran trim1 find v(trim1) at=298n
meas tran trim2 find v(trim2) at=298n
meas tran trim3 find v(trim3) at=298n
let trim_code = (trim0 gt 0.9) + 2*(trim1 gt 0.9) + 4*(trim2 gt 0.9) + 8*(trim3 gt 0.9)
print trim_code
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "trip_from 300e-9" >> marks.txt
echo "trip_to 370e-9" >> marks.txt
echo "offset_from 465e-9" >> marks.txt
echo "offset_to 580e-9" >> marks.txt
.endc
.end
