* ORADET sleep and wake bench
* One transient: a reference burst with damping blocked while reset is held,
* calibration, 100 ns of sleep, wake, the release of every segment, then the
* same burst with damping on.
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}
.param tref = 9.6774n
.param trst = 69.6774n
.param tsleep = 349.6774n
.param twake = 449.6774n
.param tburst = 1079.6774n
.param tend = 1134.6774n
.csparam tref = {tref}
.csparam tsleep = {tsleep}
.csparam twake = {twake}
.csparam tburst = {tburst}
.csparam tend = {tend}

* supply, clock and pins
Vs vsrc 0 {vdd}
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Vden den_src 0 pwl(0 0 {trst-5n} 0 {trst-5n+50p} {vdd})
Vsen sen_src 0 {vdd}
Vslp slp_src 0 pwl(0 0 {tsleep} 0 {tsleep+50p} {vdd} {twake} {vdd} {twake+50p} 0)

* 20 mA p-p at 155 MHz for 50 ns, damping blocked, then again after wake
Bexc VDDV VSSV I = ((time > tref && time < tref+50n) ? 10m*sin(2*pi*155e6*(time-tref)) : 0)
+ + ((time > tburst && time < tburst+50n) ? 10m*sin(2*pi*155e6*(time-tburst)) : 0)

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
save v(VDD) v(VDDV) v(VSSV) v(decision) v(done) v(vdd_ref) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.precharge_n)
tran 10p $&tend 0 $&tmax
let vs = v(vdd_ref)[0]
let half = vs/2
let vrail = v(VDDV) - v(VSSV)

* rails through wake
let t1 = twake + 150e-9
let vdd_low = 0
meas tran vdd_low min v(VDD) from=$&twake to=$&t1
let vrail_high = 0
meas tran vrail_high max vrail from=$&twake to=$&t1
let vdd_dip_mv = (vs - vdd_low)*1000
* a rail that never rises above the supply reads 0
let vrail_rise_mv = (vrail_high - vs)*1000*((vrail_high - vs) gt 0)

* decisions from the end of the wake precharge to the burst
* Decisions while the rail is still rising are ignored by the logic and the
* driver, so the window opens when the filters are released.
let t_pre = 0
meas tran t_pre when v(x1.precharge_n)=$&half rise=1 from=$&twake
let dec_high = 0
meas tran dec_high max v(decision) from=$&t_pre to=$&tburst
let decision_after_wake = dec_high gt half

* trim and done kept through sleep
let t0 = tsleep - 2e-9
let t2 = tburst - 2e-9
foreach b 0 1 2 3
  let before$b = 0
  let after$b = 0
  meas tran before$b find v(x1.trim$b) at=$&t0
  meas tran after$b find v(x1.trim$b) at=$&t2
end
let trim_before = (before0 gt half) + 2*(before1 gt half) + 4*(before2 gt half) + 8*(before3 gt half)
let trim_after = (after0 gt half) + 2*(after1 gt half) + 4*(after2 gt half) + 8*(after3 gt half)
let trim_changed = abs(trim_after - trim_before)
let done_low = 0
meas tran done_low min v(done) from=$&t0 to=$&t2
let done_lost = done_low lt half

* reduction of the burst after wake
let r1 = tref + 50e-9
let b1 = tburst + 50e-9
let pp_forced = 0
let pp_adaptive = 0
meas tran pp_forced pp vrail from=$&tref to=$&r1
meas tran pp_adaptive pp vrail from=$&tburst to=$&b1
let pp_forced_mv = pp_forced*1000
let pp_wake_mv = pp_adaptive*1000
let reduction_pct = 100*(1 - pp_adaptive/pp_forced)
print vdd_dip_mv vrail_rise_mv decision_after_wake trim_before trim_changed done_lost pp_forced_mv pp_wake_mv reduction_pct
.endc
.end
