* ORADET sensor band
* Core alone, calibrated from reset by the logic, then sines on the rail
* whose amplitude grows slowly from 0 to 50 mV. The envelope at the first set
* of each sampler latch is that sampler's threshold at that frequency. 155 MHz
* is a quarter of the clock, so it is sampled at fixed phases: eight phases an
* eighth of a clock period apart run four a run, part = 0 or 1. The 600 MHz
* sine drifts through every phase in one burst, and runs with part 0.
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice

.param tper = {1/620e6}
.param v0 = {vdd - 0.004}
.param part = 0
.param tmax = 10p
.csparam tmax = {tmax}
.param t0 = 390.3226n
.param tramp = 140n
.param tslot = {100*tper}
.param tphase = {4*part*tper/8}
.param tk0 = {t0 + tphase}
.param tk1 = {t0 + tslot + tper/8 + tphase}
.param tk2 = {t0 + 2*tslot + 2*tper/8 + tphase}
.param tk3 = {t0 + 3*tslot + 3*tper/8 + tphase}
.param tfast = {t0 + 4*tslot}
.param tend = {part == 0 ? tfast + 90n : tfast}
.csparam part = {part}
.csparam tk0 = {tk0}
.csparam tk1 = {tk1}
.csparam tk2 = {tk2}
.csparam tk3 = {tk3}
.csparam tfast = {tfast}
.csparam tend = {tend}
.csparam tramp = {tramp}

* rail from 0 V with the growing sines
Vdd vdd_src 0 pwl(0 0 5n {vdd})
Rdd vdd_src VDD 0.1
Vref vdd_ref 0 {vdd}
Bs vin 0 V = v(vdd_src) - 0.004
+ + ((time > tk0 && time < tk0 + tramp) ? 0.05*(time - tk0)/tramp*sin(2*pi*155e6*(time - tk0)) : 0)
+ + ((time > tk1 && time < tk1 + tramp) ? 0.05*(time - tk1)/tramp*sin(2*pi*155e6*(time - tk1)) : 0)
+ + ((time > tk2 && time < tk2 + tramp) ? 0.05*(time - tk2)/tramp*sin(2*pi*155e6*(time - tk2)) : 0)
+ + ((time > tk3 && time < tk3 + tramp) ? 0.05*(time - tk3)/tramp*sin(2*pi*155e6*(time - tk3)) : 0)
+ + ((time > tfast && time < tfast + 80n) ? 0.05*(time - tfast)/80n*sin(2*pi*600e6*(time - tfast)) : 0)
Rsup vin vsup 0.5
Rc vin vin_cdl 0.5
Rv vin vin_vdl 0.5

* clock and logic pins
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 100n 0 100.05n {vdd})
Rrst rst_src rst_n 200
Vsen sen_src 0 {vdd}
Rsen sen_src step_en 200
Rslp 0 sleep 200
Rdmp 0 damp 200

Xctrl VDD 0 clk rst_n decision damp step_en sleep trim0 trim1 trim2 trim3 step_on arm
+ release0 release1 release2 release3 release4 release5 release6 done precharge_n oradet_ctrl_cosim
Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
Cdec decision 0 8f

* Use the default solver. KLU refactors in the pivot order of an earlier
* factorisation, and on the resized line that order took up to ten times
* the Newton iterations. Device bypass stays off, because it moved the 40 mA
* step's recovery at ss_cold from 516 to 585 ns and the latency at phase 4
* from 2.68 to 3.04 ns.

.control
set num_threads=1
save v(xcore.xa.q_rise) v(xcore.xa.q_fall) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd_ref)
tran 5p $&tend 0 $&tmax
let half = v(vdd_ref)[0]/2

* read the calibrated code
meas tran t_done when v(done)=$&half rise=1
meas tran trim0 find v(trim0) at=388.3226n
meas tran trim1 find v(trim1) at=388.3226n
meas tran trim2 find v(trim2) at=388.3226n
meas tran trim3 find v(trim3) at=388.3226n
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half)

* find each latch's first set in each burst
* A latch that never sets reads the 50 mV end of the ramp plus 1 mV.
let rise_155mhz_mv = 0
let fall_155mhz_mv = 0
foreach k 0 1 2 3
  let tstart = tk$k
  let tstop = tk$k + tramp
  foreach q rise fall
    let high = -1
    meas tran high max v(xcore.xa.q_$q) from=$&tstart to=$&tstop
    let amp = 51
    if high gt half
      let tset = 0
      meas tran tset when v(xcore.xa.q_$q)=$&half rise=1 from=$&tstart to=$&tstop
      let amp = 50*(tset - tstart)/tramp
    end
    let worst = {$q}_155mhz_mv
    let {$q}_155mhz_mv = amp*(amp gt worst) + worst*(amp le worst)
    echo "burst $k: $q sampler at $&amp mV"
  end
end
if part eq 0
  let tstart = tfast
  let tstop = tfast + 80e-9
  foreach q rise fall
    let high = -1
    meas tran high max v(xcore.xa.q_$q) from=$&tstart to=$&tstop
    let amp = 51
    if high gt half
      let tset = 0
      meas tran tset when v(xcore.xa.q_$q)=$&half rise=1 from=$&tstart to=$&tstop
      let amp = 50*(tset - tstart)/80e-9
    end
    let {$q}_600mhz_mv = amp
  end
  print rise_600mhz_mv fall_600mhz_mv
end
let higher_155mhz_mv = rise_155mhz_mv*(rise_155mhz_mv gt fall_155mhz_mv) + fall_155mhz_mv*(rise_155mhz_mv le fall_155mhz_mv)
print trim_code rise_155mhz_mv fall_155mhz_mv higher_155mhz_mv
.endc
.end
