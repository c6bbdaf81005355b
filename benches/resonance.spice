* ORADET resonance bench
* One run: calibration, a burst at one clock phase, full release, a burst
* half a sampling interval later, full release, then damp_en low and the
* same burst again as the reference. The co-simulated logic can't be
* restarted within one ngspice session, so the three cases share one run.
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}
.param ta = 300n
.param tb = 571.366n
.param tf = 850n

* supply, clock and pins
Vs vsrc 0 pwl(0 0 5n {vdd})
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Vrst rst_src 0 pwl(0 0 10n 0 10.05n {vdd})
Vden den_src 0 pwl(0 {vdd} 845n {vdd} 845.05n 0)
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

* 20 mA p-p at 155 MHz for 80 ns on the gated domain, three times
Bexc VDDV VSSV I = ((time > ta && time < ta+80n) ? 10m*sin(2*pi*155e6*(time-ta)) : 0)
+ + ((time > tb && time < tb+80n) ? 10m*sin(2*pi*155e6*(time-tb)) : 0)
+ + ((time > tf && time < tf+80n) ? 10m*sin(2*pi*155e6*(time-tf)) : 0)

X1 vsrc VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

* KLU is about a fifth faster than the default solver on this netlist
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDV) v(VSSV) v(decision) v(done) v(damp) v(vdd_ref) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
tran 10p 935n 0 $&tmax
let vrail = v(VDDV) - v(VSSV)
let decision = v(decision)
wrdata adaptive_a.txt vrail decision
wrdata adaptive_b.txt vrail decision
wrdata forced.txt vrail decision
meas tran t_done when v(done)=0.9 rise=1
meas tran trim0 find v(x1.trim0) at=295n
meas tran trim1 find v(x1.trim1) at=295n
meas tran trim2 find v(x1.trim2) at=295n
meas tran trim3 find v(x1.trim3) at=295n
meas tran damp_a_off when v(damp)=0.9 fall=last from=300n to=571n
meas tran damp_b_off when v(damp)=0.9 fall=last from=571n to=845n
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "adaptive_a_start 300e-9" >> marks.txt
echo "adaptive_a_stop 380e-9" >> marks.txt
echo "adaptive_b_start 571.366e-9" >> marks.txt
echo "adaptive_b_stop 651.366e-9" >> marks.txt
echo "forced_start 850e-9" >> marks.txt
echo "forced_stop 930e-9" >> marks.txt
.endc
.end
