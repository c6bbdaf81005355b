* ORADET supply ripple bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}

* 30 mV p-p at 4 MHz on the source once calibration is done
Vs vsrc 0 pwl(0 0 5n {vdd})
Vrip vrip vsrc sin(0 15m 4e6 390.3226n)
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* reset release 95 ns after the supply ramp, once the package ring has died out
Vrst rst_src 0 pwl(0 0 100n 0 100.05n {vdd})
Vden den_src 0 {vdd}
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

X1 vrip VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

* KLU takes about 15% less time than the default solver here, with the same
* iterations. The core-alone benches keep the default solver, because there
* KLU's stale pivot order took up to ten times the iterations. Device bypass
* stays off, because it moved the 40 mA step's recovery at ss_cold from 516
* to 585 ns and the latency at phase 4 from 2.68 to 3.04 ns.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(decision) v(done) v(vdd_ref)
tran 10p 715.3226n 0 $&tmax
let decision = v(decision)
wrdata ripple.txt decision
meas tran t_done when v(done)=0.9 rise=1
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "from 390.3226e-9" >> marks.txt
echo "to 712.9226e-9" >> marks.txt
.endc
.end
