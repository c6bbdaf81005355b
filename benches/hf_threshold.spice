* ORADET sensor threshold at 155 MHz
* Core alone at a fixed trim code with the step in, both filter inputs
* driven by a 155 MHz sine of 30 to 60 mV amplitude in 30 ns bursts.
* Each figure is the highest level of a sampler latch during one burst.
.include $ROOT/spice/oradet_core.spice

.param v0 = {vdd - 0.004}
.param tper = {1/620e6}

Vc vc 0 {v0}
Bs vin 0 V = v(vc)
+ + ((time>100n && time<130n) ? 0.03*sin(2*pi*155e6*(time-100n)) : 0)
+ + ((time>160n && time<190n) ? 0.04*sin(2*pi*155e6*(time-160n)) : 0)
+ + ((time>220n && time<250n) ? 0.05*sin(2*pi*155e6*(time-220n)) : 0)
+ + ((time>280n && time<310n) ? 0.06*sin(2*pi*155e6*(time-280n)) : 0)
Rc vin vin_cdl 0.5
Rv vin vin_vdl 0.5
Rd vin vsup 0.5

* code 3, the code the whole-circuit search reaches at ss_cold, step in
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vhi hi 0 {vdd}
Rt0 hi trim0 200
Rt1 hi trim1 200
Rt2 0 trim2 200
Rt3 0 trim3 200
Rst hi step_on 200

Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on decision oradet_core
Xcap vcdl vvdl vmid vin_vdl 0 oradet_cfilt
Cdec decision 0 8f

.option klu

.control
set num_threads=1
save v(xcore.xa.q_rise) v(xcore.xa.q_fall)
tran 5p 320n
meas tran rise_30mv max v(xcore.xa.q_rise) from=100n to=130n
meas tran fall_30mv max v(xcore.xa.q_fall) from=100n to=130n
meas tran rise_40mv max v(xcore.xa.q_rise) from=160n to=190n
meas tran fall_40mv max v(xcore.xa.q_fall) from=160n to=190n
meas tran rise_50mv max v(xcore.xa.q_rise) from=220n to=250n
meas tran fall_50mv max v(xcore.xa.q_fall) from=220n to=250n
meas tran rise_60mv max v(xcore.xa.q_rise) from=280n to=310n
meas tran fall_60mv max v(xcore.xa.q_fall) from=280n to=310n
.endc
.end
