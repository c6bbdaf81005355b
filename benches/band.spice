* ORADET sensor band
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice

.param tper = {1/620e6}
.param tmax = 10p
.csparam tmax = {tmax}

* excitation
* At 155 MHz each sampler sees a quarter of the clock, so it samples four
* fixed phases. Eight phases an eighth of a clock period apart run four a
* run (part = 0 or 1), each on a 140 ns ramp from 0 to 50 mV. Any other
* frequency runs one 500 ns ramp, on which the sine drifts through the clock
* phases and comes within 6 degrees of its peak once every 31 clock periods.
* The ramp starts below the lowest threshold expected in its band, so that
* it grows slowly. Frequencies near a small-integer ratio to 620 MHz (310 MHz,
* for example) are sampled at a few fixed phases and need the phase runs.
.param fmhz = 155
.param part = 0
.param locked = {abs(fmhz - 155) < 0.5 ? 1 : 0}
.param afrom = {locked ? 0 : (fmhz < 200 ? 12m : (fmhz < 400 ? 15m : 20m))}
.param ato = {locked ? 50m : (fmhz < 200 ? 40m : (fmhz < 400 ? 75m : 140m))}
.param tramp = {locked ? 140n : 500n}

* burst times
* Reset is released 56 clock periods (90.3226 ns) earlier than on a ramped
* supply, so the bursts keep their phase to the clock.
.param t0 = 300n
.param tslot = {100*tper}
.param tphase = {4*part*tper/8}
.param tk0 = {t0 + tphase}
.param tk1 = {t0 + tslot + tper/8 + tphase}
.param tk2 = {t0 + 2*tslot + 2*tper/8 + tphase}
.param tk3 = {t0 + 3*tslot + 3*tper/8 + tphase}
.param tend = {locked ? t0 + 4*tslot : tk0 + tramp}
.csparam fmhz = {fmhz}
.csparam locked = {locked}
.csparam afrom = {afrom}
.csparam ato = {ato}
.csparam tramp = {tramp}
.csparam tk0 = {tk0}
.csparam tk1 = {tk1}
.csparam tk2 = {tk2}
.csparam tk3 = {tk3}
.csparam tend = {tend}

* supply at its DC value from time zero
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 0.1
Vref vdd_ref 0 {vdd}

* rail with the growing sines
Bs vin 0 V = v(vdd_src) - 0.004
+ + ((time > tk0 && time < tk0 + tramp) ? (afrom + (ato - afrom)*(time - tk0)/tramp)*sin(2*pi*fmhz*1e6*(time - tk0)) : 0)
+ + ((locked > 0 && time > tk1 && time < tk1 + tramp) ? ato*(time - tk1)/tramp*sin(2*pi*fmhz*1e6*(time - tk1)) : 0)
+ + ((locked > 0 && time > tk2 && time < tk2 + tramp) ? ato*(time - tk2)/tramp*sin(2*pi*fmhz*1e6*(time - tk2)) : 0)
+ + ((locked > 0 && time > tk3 && time < tk3 + tramp) ? ato*(time - tk3)/tramp*sin(2*pi*fmhz*1e6*(time - tk3)) : 0)
Rsup vin vsup 0.5
Rc vin vin_cdl 0.5
Rv vin vin_vdl 0.5

* clock and logic pins
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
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

* start the MSB section of C_CDL at 0 V
* A real power-up leaves it there, behind two off pfets at the reset code.
* The logic's pins are low in the operating point and until the first clock
* edge at 2 ns, so the section is connected until then and shares charge with
* vcdl. The precharge after reset release fills it. Use .ic, never uic,
* which would skip the operating point of every other node.
.ic v(xcap.cs3)=0

* Use the default solver. KLU refactors in the pivot order of an earlier
* factorisation, and on the resized line that order took up to ten times
* the Newton iterations. Device bypass stays off, because it moved the 40 mA
* step's recovery at ss_cold from 516 to 585 ns and the latency at phase 4
* from 2.68 to 3.04 ns.

.control
set num_threads=1
save v(xcore.xa.q_rise) v(xcore.xa.q_fall) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(vdd_ref)
echo "band: $&fmhz MHz, ramp from $&afrom to $&ato V over $&tramp s"
tran 5p $&tend 0 $&tmax
let half = v(vdd_ref)[0]/2

* read the calibrated code
meas tran t_done when v(done)=$&half rise=1
meas tran trim0 find v(trim0) at=298n
meas tran trim1 find v(trim1) at=298n
meas tran trim2 find v(trim2) at=298n
meas tran trim3 find v(trim3) at=298n
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half)

* find each latch's first set in each burst
* A latch that never sets reads the end of the ramp plus 1 mV.
let nburst = 1 + 3*locked
let rise_mv = 0
let fall_mv = 0
foreach k 0 1 2 3
  if $k lt nburst
    let tstart = tk$k
    let tstop = tk$k + tramp
    foreach q rise fall
      let high = -1
      meas tran high max v(xcore.xa.q_$q) from=$&tstart to=$&tstop
      let amp = 1000*ato + 1
      if high gt half
        let tset = 0
        meas tran tset when v(xcore.xa.q_$q)=$&half rise=1 from=$&tstart to=$&tstop
        let amp = 1000*(afrom + (ato - afrom)*(tset - tstart)/tramp)
      end
      let worst = {$q}_mv
      let {$q}_mv = amp*(amp gt worst) + worst*(amp le worst)
      echo "burst $k: $q sampler at $&amp mV"
    end
  end
end
let higher_mv = rise_mv*(rise_mv gt fall_mv) + fall_mv*(rise_mv le fall_mv)
let ramp_end_mv = 1000*ato
print trim_code rise_mv fall_mv higher_mv ramp_end_mv
.endc
.end
