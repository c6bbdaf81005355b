* ORADET trip threshold bench
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice

.param tper = {1/620e6}
.param v0 = {vdd - 0.004}

* rails: logic on the real rail, sensor on a quiet virtual rail
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 0.1
Vrail rail 0 {v0}
Rsup rail vsup 0.5
Rc rail vin_cdl 0.5
* VDL input: -60 mV, ramp through the pre-trim offset, back to 0,
* then after calibration a ramp through the threshold
Vv vv 0 pwl(0 {v0-0.06} 60n {v0-0.06} 180n {v0+0.06} 190n {v0} 500n {v0} 570n {v0+0.07})
Rv vv vin_vdl 0.5

* clock and pins
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 200n 0 200.05n {vdd})
Rrst rst_src rst_n 200
Vsen sen_src 0 {vdd}
Rsen sen_src step_en 200
Rslp 0 sleep 200
Rdmp 0 damp 200

Xctrl VDD 0 clk rst_n decision damp step_en sleep trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 done oradet_ctrl_cosim
Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on decision oradet_core
Xcap vcdl vvdl vmid vin_vdl 0 oradet_cfilt
* driver input and wire
Cdec decision 0 8f

* KLU is about a fifth faster than the default solver on this netlist
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(vv) v(rail) v(xcore.xa.q_rise) v(xcore.xa.q_fall) v(done) v(trim0) v(trim1) v(trim2) v(trim3)
tran 5p 575n
let dv = v(vv) - v(rail)
let q_rise = v(xcore.xa.q_rise)
let q_fall = v(xcore.xa.q_fall)
wrdata trip.txt dv q_rise q_fall
wrdata offset.txt dv q_rise q_fall
meas tran t_done when v(done)=0.9 rise=1
meas tran trim0 find v(trim0) at=570n
meas tran trim1 find v(trim1) at=570n
meas tran trim2 find v(trim2) at=570n
meas tran trim3 find v(trim3) at=570n
let vddval = v(vdd_src)[0]
echo "vdd $&vddval" > marks.txt
echo "offset_from 60e-9" >> marks.txt
echo "offset_to 180e-9" >> marks.txt
echo "trip_from 500e-9" >> marks.txt
echo "trip_to 570e-9" >> marks.txt
.endc
.end
