* ORADET 40 mA load step bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}
.param tstep = 299.6774n
.csparam tstep = {tstep}
.param tend = 999.6774n
.csparam tend = {tend}

* supply, clock and pins
Vs vsrc 0 {vdd}
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* release reset after six clock cycles
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
Vden den_src 0 {vdd}
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

* 40 mA load step with 100 ps edges on the gated domain
Istep VDDV VSSV pwl(0 0 {tstep} 0 {tstep+100p} 40m)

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
save v(VDDV) v(VSSV) v(decision) v(damp) v(done) v(vdd_ref) v(x1.release0) v(x1.arm) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
+ v(x1.xana.vvdl) v(x1.xana.vcdl)
+ v(x1.xana.hg0) v(x1.xana.hg1) v(x1.xana.hg2) v(x1.xana.hg3) v(x1.xana.hg4) v(x1.xana.hg5) v(x1.xana.hg6)
+ v(x1.xana.fg0) v(x1.xana.fg1) v(x1.xana.fg2) v(x1.xana.fg3) v(x1.xana.fg4) v(x1.xana.fg5) v(x1.xana.fg6)
tran 10p $&tend 0 $&tmax

* read the calibrated code
let trim_level = v(vdd_ref)[0]/2
foreach b 0 1 2 3
  let trim$b = -1
  meas tran trim$b find v(x1.trim$b) at=281.6774n
end
let trim_code = (trim0 gt trim_level) + 2*(trim1 gt trim_level) + 4*(trim2 gt trim_level) + 8*(trim3 gt trim_level)
print trim_code

* Every measure starts at -999 and counts as failed if it stays there,
* because a failed meas keeps its old value.
let failures = 0
let vs = v(vdd_ref)[0]
let hi = 0.9*vs
let mid = 0.5*vs
let lo = 0.1*vs
let t_step = tstep
let t_stop = tend
let t_late = t_stop - 200n
let sense = v(x1.xana.vvdl) - v(x1.xana.vcdl)

* check calibration before the step
let t_done = -999
meas tran t_done when v(done)=$&mid rise=1
if t_done eq -999
  echo measure t_done failed
  let failures = failures + 1
end
let t_q0 = t_step - 30n
let t_q1 = t_step - 1n
let sense_quiet = -999
meas tran sense_quiet avg sense from=$&t_q0 to=$&t_q1
if sense_quiet eq -999
  echo measure sense_quiet failed
  let failures = failures + 1
end

* count decisions after the step and in the last 200 ns
* Edges are found on a logic copy of decision, so a pulse of any width
* counts once.
let above = v(decision) gt mid
let count = length(above)
let rising = above[1,count-1] gt above[0,count-2]
let t_edge = time[1,count-1]
let after_step = t_edge gt t_step
let in_late = t_edge gt t_late
let step_decisions = mean(rising*after_step)*(count-1)
let late_decisions = mean(rising*in_late)*(count-1)

* find the first release after the step
let t_release = -999
meas tran t_release when v(x1.release0)=$&mid rise=1 from=$&t_step
if t_release eq -999
  echo no release after the step
  let t_release = t_stop
end

* time each gate back in its on state
* A gate that is not on at the end of the run is counted as the whole run.
let t_on = t_step
foreach k 0 1 2 3 4 5 6
  let th$k = -999
  meas tran th$k when v(x1.xana.hg$k)=$&lo fall=last from=$&t_step
  let hend$k = -999
  meas tran hend$k find v(x1.xana.hg$k) at=$&t_stop
  if th$k eq -999
    let th$k = t_step
  end
  if hend$k gt lo
    let th$k = t_stop
  end
  if hend$k eq -999
    echo measure hend$k failed
    let failures = failures + 1
  end
  let tf$k = -999
  meas tran tf$k when v(x1.xana.fg$k)=$&hi rise=last from=$&t_step
  let fend$k = -999
  meas tran fend$k find v(x1.xana.fg$k) at=$&t_stop
  if tf$k eq -999
    let tf$k = t_step
  end
  if fend$k lt hi
    let tf$k = t_stop
  end
  if fend$k eq -999
    echo measure fend$k failed
    let failures = failures + 1
  end
  let t_on = t_on + (th$k - t_on)*(th$k gt t_on)
  let t_on = t_on + (tf$k - t_on)*(tf$k gt t_on)
end

* take the sensor's peak during the release
let t_r1 = t_on + 20n
let t_r1 = t_r1 - (t_r1 - t_stop)*(t_r1 gt t_stop)
let sense_peak = -999
if t_release lt t_r1
  meas tran sense_peak max sense from=$&t_release to=$&t_r1
end
if sense_peak eq -999
  echo measure sense_peak failed
  let failures = failures + 1
  let sense_peak = sense_quiet
end

* print figures
let measure_failures = failures
let done_ns = t_done*1e9
let segments_on_ns = (t_on - t_step)*1e9
let release_start_ns = (t_release - t_step)*1e9
let peak_sense_mv = (sense_peak - sense_quiet)*1000
print measure_failures
print done_ns release_start_ns
print step_decisions
print segments_on_ns
print late_decisions
print peak_sense_mv
.endc
.end
