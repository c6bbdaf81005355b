* ORADET resonance bench
* One run: calibration, the burst with damp_en low as the reference, then the
* same burst with damping on, at one of two clock phases half a sampling
* interval apart (case 0 or 1). The co-simulated logic can't be restarted
* within one ngspice session, so both bursts share one run.
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}
.param case = 0
.param tf = 285.6774n
.param ta = {300n + 75*tper + case*tper/4}
.param tend = {ta + 220n}
.csparam case = {case}
.csparam ta = {ta}
.csparam tf = {tf}
.csparam tend = {tend}

* supply, clock and pins
Vs vsrc 0 {vdd}
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* release reset after six clock cycles
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
Vden den_src 0 pwl(0 0 405.6774n 0 405.7274n {vdd})
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

* 20 mA p-p at 155 MHz for 80 ns on the gated domain, twice
Bexc VDDV VSSV I = ((time > tf && time < tf+80n) ? 10m*sin(2*pi*155e6*(time-tf)) : 0)
+ + ((time > ta && time < ta+80n) ? 10m*sin(2*pi*155e6*(time-ta)) : 0)

X1 vsrc VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

* start from the state that a power-up leaves
.include $ROOT/benches/power_up.spice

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
save v(VDDV) v(VSSV) v(decision) v(done) v(damp) v(vdd_ref) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
tran 10p $&tend 0 $&tmax

* read the calibrated code
let trim_level = v(vdd_ref)[0]/2
foreach b 0 1 2 3
  let trim$b = -1
  meas tran trim$b find v(x1.trim$b) at=281.6774n
end
let trim_code = (trim0 gt trim_level) + 2*(trim1 gt trim_level) + 4*(trim2 gt trim_level) + 8*(trim3 gt trim_level)
print trim_code
let vrail = v(VDDV) - v(VSSV)
let decision = v(decision)
meas tran t_done when v(done)=0.9 rise=1
let vddval = v(vdd_ref)[0]
let fstop = tf + 80e-9
let astop = ta + 80e-9
echo "vdd $&vddval" > marks.txt
echo "forced_start $&tf" >> marks.txt
echo "forced_stop $&fstop" >> marks.txt
wrdata forced.txt vrail decision
if case eq 0
  wrdata adaptive_a.txt vrail decision
  echo "adaptive_a_start $&ta" >> marks.txt
  echo "adaptive_a_stop $&astop" >> marks.txt
else
  wrdata adaptive_b.txt vrail decision
  echo "adaptive_b_start $&ta" >> marks.txt
  echo "adaptive_b_stop $&astop" >> marks.txt
end
.endc
.end
