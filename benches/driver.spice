* ORADET driver and sleep arrays
.include $ROOT/benches/package.spice

* set event times
* The wake release follows the control logic's gaps of 8, 4, 2, 1, 1 and 1
* rounds of 16 cycles, and the release charge is taken there. The release
* after the decision only clears the latches for the later checks, so its
* pulses are one round apart to keep the run short.
.param tsl=2n tw=150n tp=26n trel=1.6n tedge=100p
.param tround={16/620e6}
.param o1={8*tround} o2={12*tround} o3={14*tround} o4={15*tround} o5={16*tround} o6={17*tround}
.param td0={tw + o6 + 100n}
.param tr1={td0 + tp}
.param tb={tr1 + 6*tp + 30n}
.param ts={tb + 25n}
.param tend={ts + 12n}

* limit the step for the charge integrals
* With the default step the charge integrated over the 0.3 ns off edge was
* off by up to 1.2 pC, so the step is limited to 20 ps.
.tran 0.2n {tend} 0 20p

* feed the supply through the package
Vsup vsrc 0 {vdd}
Xpkg vsrc VDD VDDV VSSV 0 oradet_package

* place the driver and both arrays
Xdrv VDD 0 decision arm damp_en sleep release0 release1 release2 release3 release4 release5 release6
+ hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6 fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6 damp VDDV VSSV oradet_driver
Xhdr VDD VDDV hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6 oradet_header
Xftr VSSV 0 fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6 oradet_footer

* load damp with one logic input
Xdl damp damp_out VDD 0 bench_buffer

* wake from sleep at tsl
Vsl sl_s 0 pwl(0 {vdd} {tsl} {vdd} {tsl+tedge} 0)
Rsl sl_s sl_i 1k
Xsl sl_i sleep VDD 0 bench_buffer

* arm for the decision and for the blocking check
Var ar_s 0 pwl(0 0 {td0-20n} 0 {td0-20n+tedge} {vdd} {td0+5n} {vdd} {td0+5n+tedge} 0
+ {tb-10n} 0 {tb-10n+tedge} {vdd})
Rar ar_s ar_i 1k
Xar ar_i arm VDD 0 bench_buffer

* drop damp_en across the blocking check
Ven en_s 0 pwl(0 0 {td0-20n} 0 {td0-20n+tedge} {vdd} {tb-12n} {vdd} {tb-12n+tedge} 0
+ {tb+15n} 0 {tb+15n+tedge} {vdd})
Ren en_s en_i 1k
Xen en_i damp_en VDD 0 bench_buffer

* drive decision from a small gate on the virtual rails
* Pulses are 1.3 ns armed, 1.3 ns with damp_en low, then 0.5 ns armed.
Vdc dc_s 0 pwl(0 0 {td0} 0 {td0+tedge} {vdd} {td0+1.3n} {vdd} {td0+1.3n+tedge} 0
+ {tb} 0 {tb+tedge} {vdd} {tb+1.3n} {vdd} {tb+1.3n+tedge} 0
+ {ts} 0 {ts+tedge} {vdd} {ts+0.5n} {vdd} {ts+0.5n+tedge} 0)
Rdc dc_s dc_i 1k
Xdc dc_i decision VDDV VSSV bench_buffer

* release the segments after wake and again after the decision
Vr0 r0_s 0 pwl(0 0 {tw} 0 {tw+tedge} {vdd} {tw+trel} {vdd} {tw+trel+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {tr1+trel} {vdd} {tr1+trel+tedge} 0)
Vr1 r1_s 0 pwl(0 0 {tw+o1} 0 {tw+o1+tedge} {vdd} {tw+o1+trel} {vdd} {tw+o1+trel+tedge} 0
+ {tr1+1*tp} 0 {tr1+1*tp+tedge} {vdd} {tr1+1*tp+trel} {vdd} {tr1+1*tp+trel+tedge} 0)
Vr2 r2_s 0 pwl(0 0 {tw+o2} 0 {tw+o2+tedge} {vdd} {tw+o2+trel} {vdd} {tw+o2+trel+tedge} 0
+ {tr1+2*tp} 0 {tr1+2*tp+tedge} {vdd} {tr1+2*tp+trel} {vdd} {tr1+2*tp+trel+tedge} 0)
Vr3 r3_s 0 pwl(0 0 {tw+o3} 0 {tw+o3+tedge} {vdd} {tw+o3+trel} {vdd} {tw+o3+trel+tedge} 0
+ {tr1+3*tp} 0 {tr1+3*tp+tedge} {vdd} {tr1+3*tp+trel} {vdd} {tr1+3*tp+trel+tedge} 0)
Vr4 r4_s 0 pwl(0 0 {tw+o4} 0 {tw+o4+tedge} {vdd} {tw+o4+trel} {vdd} {tw+o4+trel+tedge} 0
+ {tr1+4*tp} 0 {tr1+4*tp+tedge} {vdd} {tr1+4*tp+trel} {vdd} {tr1+4*tp+trel+tedge} 0)
Vr5 r5_s 0 pwl(0 0 {tw+o5} 0 {tw+o5+tedge} {vdd} {tw+o5+trel} {vdd} {tw+o5+trel+tedge} 0
+ {tr1+5*tp} 0 {tr1+5*tp+tedge} {vdd} {tr1+5*tp+trel} {vdd} {tr1+5*tp+trel+tedge} 0)
Vr6 r6_s 0 pwl(0 0 {tw+o6} 0 {tw+o6+tedge} {vdd} {tw+o6+trel} {vdd} {tw+o6+trel+tedge} 0
+ {tr1+6*tp} 0 {tr1+6*tp+tedge} {vdd} {tr1+6*tp+trel} {vdd} {tr1+6*tp+trel+tedge} 0)
Rr0 r0_s r0_i 1k
Rr1 r1_s r1_i 1k
Rr2 r2_s r2_i 1k
Rr3 r3_s r3_i 1k
Rr4 r4_s r4_i 1k
Rr5 r5_s r5_i 1k
Rr6 r6_s r6_i 1k
Xr0 r0_i release0 VDD 0 bench_buffer
Xr1 r1_i release1 VDD 0 bench_buffer
Xr2 r2_i release2 VDD 0 bench_buffer
Xr3 r3_i release3 VDD 0 bench_buffer
Xr4 r4_i release4 VDD 0 bench_buffer
Xr5 r5_i release5 VDD 0 bench_buffer
Xr6 r6_i release6 VDD 0 bench_buffer

* copy the driver and arrays as a charge probe
* Every switch of the copy is held at zero drop, so the current into Vqv and
* Vqs is the charge that the gate edges put on the virtual rails.
Vqd qdd 0 {vdd}
Vqv qvv 0 {vdd}
Vqs qss 0 0
Xdcq dc_i decision_q VDDV VSSV bench_buffer
Xdrvq qdd 0 decision_q arm damp_en sleep release0 release1 release2 release3 release4 release5 release6
+ qhgs qhg0 qhg1 qhg2 qhg3 qhg4 qhg5 qhg6 qfgs qfg0 qfg1 qfg2 qfg3 qfg4 qfg5 qfg6 dampq qvv qss oradet_driver
Xhdrq qdd qvv qhgs qhg0 qhg1 qhg2 qhg3 qhg4 qhg5 qhg6 oradet_header
Xftrq qss 0 qfgs qfg0 qfg1 qfg2 qfg3 qfg4 qfg5 qfg6 oradet_footer
Xdlq dampq dampq_out qdd 0 bench_buffer

* buffer as a small logic gate
.subckt bench_buffer in out VP VN
XM1p mid in VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1n mid in VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2p out mid VP VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2n out mid VN VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_buffer

* KLU is about a fifth faster than the default solver on this netlist. Device
* bypass stays off here, because it moved the integrated release charge from
* about 0.6 pC to 7 pC.
.option klu

.control
set num_threads=1
save v(vsrc) v(VDD) v(VDDV) v(VSSV) v(decision) v(damp) v(arm) v(damp_en) v(hgs) v(fgs)
+ v(release0) v(release1) v(release2) v(release3) v(release4) v(release5) v(release6)
+ v(hg0) v(hg1) v(hg2) v(hg3) v(hg4) v(hg5) v(hg6) v(fg0) v(fg1) v(fg2) v(fg3) v(fg4) v(fg5) v(fg6)
+ i(Vqv) i(Vqs)
run

* Every measure starts at -999 and is counted as failed if it stays there,
* because a failed meas keeps its old value.
let failures = 0
let vs = v(vsrc)[0]
let hi = 0.9*vs
let mid = 0.5*vs
let lo = 0.1*vs
let vdiff = v(VDDV) - v(VSSV)
let vhdrop = v(VDD) - v(VDDV)

* find the events
let t_arm = -999
meas tran t_arm when v(arm)=$&mid rise=1 >> meas.log
let t_dec = -999
meas tran t_dec when v(decision)=$&mid rise=1 td=$&t_arm >> meas.log
let t_rel = -999
meas tran t_rel when v(release0)=$&mid rise=1 td=$&t_dec >> meas.log
let t_last = -999
meas tran t_last when v(release6)=$&mid rise=1 td=$&t_dec >> meas.log
let t_wake = -999
meas tran t_wake when v(release0)=$&mid rise=1 >> meas.log
let t_block = -999
meas tran t_block when v(damp_en)=$&mid fall=1 td=$&t_dec >> meas.log
let t_enable = -999
meas tran t_enable when v(damp_en)=$&mid rise=1 td=$&t_block >> meas.log
let t_short = -999
meas tran t_short when v(decision)=$&mid rise=1 td=$&t_enable >> meas.log
let t_short_end = -999
meas tran t_short_end when v(decision)=$&mid fall=1 td=$&t_short >> meas.log
foreach name t_arm t_dec t_rel t_last t_wake t_block t_enable t_short t_short_end
  if $name eq -999
    echo measure $name failed
    let failures = failures + 1
  end
end

* measure the wake from a drained decap
let vdd_wake = -999
meas tran vdd_wake min v(VDD) from=0 to=$&t_wake >> meas.log
let vdiff_wake = -999
meas tran vdiff_wake max vdiff from=0 to=$&t_wake >> meas.log

* time the last of the 14 gates to 90% of its off swing
let t_off = t_dec
foreach k 0 1 2 3 4 5 6
  let th$k = -999
  meas tran th$k when v(hg$k)=$&hi rise=1 td=$&t_dec >> meas.log
  let tf$k = -999
  meas tran tf$k when v(fg$k)=$&lo fall=1 td=$&t_dec >> meas.log
  if th$k eq -999
    echo measure th$k failed
    let failures = failures + 1
  end
  if tf$k eq -999
    echo measure tf$k failed
    let failures = failures + 1
  end
  let t_off = t_off + (th$k - t_off)*(th$k gt t_off)
  let t_off = t_off + (tf$k - t_off)*(tf$k gt t_off)
end
let t_edge = t_dec + 20n
let vdd_off = -999
meas tran vdd_off min v(VDD) from=$&t_dec to=$&t_edge >> meas.log

* take DC drops at the 9 mA load, all on and one on
let t_a0 = t_dec - 6n
let t_a1 = t_dec - 1n
let t_o0 = t_rel - 6n
let t_o1 = t_rel - 1n
let dh_all = -999
meas tran dh_all avg vhdrop from=$&t_a0 to=$&t_a1 >> meas.log
let ds_all = -999
meas tran ds_all avg v(VSSV) from=$&t_a0 to=$&t_a1 >> meas.log
let dv_all = -999
meas tran dv_all avg vdiff from=$&t_a0 to=$&t_a1 >> meas.log
let dh_one = -999
meas tran dh_one avg vhdrop from=$&t_o0 to=$&t_o1 >> meas.log
let ds_one = -999
meas tran ds_one avg v(VSSV) from=$&t_o0 to=$&t_o1 >> meas.log
let dv_one = -999
meas tran dv_one avg vdiff from=$&t_o0 to=$&t_o1 >> meas.log

* measure the rebound above the final all-on level over the wake release
let t_f0 = t_dec - 6n
let t_f1 = t_dec - 1n
let v_final = -999
meas tran v_final avg vdiff from=$&t_f0 to=$&t_f1 >> meas.log
let v_peak = -999
meas tran v_peak max vdiff from=$&t_wake to=$&t_f1 >> meas.log

* time the turn-on ramp of one segment
let th_on = -999
meas tran th_on when v(hg0)=$&hi fall=1 td=$&t_wake >> meas.log
let tl_on = -999
meas tran tl_on when v(hg0)=$&lo fall=1 td=$&t_wake >> meas.log
let fl_on = -999
meas tran fl_on when v(fg0)=$&lo rise=1 td=$&t_wake >> meas.log
let fh_on = -999
meas tran fh_on when v(fg0)=$&hi rise=1 td=$&t_wake >> meas.log

* integrate the charge on the virtual rails at the off edge and each wake release
let t_q0 = t_dec - 0.5n
let t_q1 = t_dec + 8n
let qv_off = -999
meas tran qv_off integ i(Vqv) from=$&t_q0 to=$&t_q1 >> meas.log
let qs_off = -999
meas tran qs_off integ i(Vqs) from=$&t_q0 to=$&t_q1 >> meas.log
let q_on = 0
let t_next = t_dec
foreach k 6 5 4 3 2 1 0
  let tq$k = -999
  meas tran tq$k when v(release$k)=$&mid rise=1 >> meas.log
  let t_q0 = tq$k - 0.5n
  let t_q1 = t_next - 0.5n
  let t_next = tq$k
  let qv$k = -999
  meas tran qv$k integ i(Vqv) from=$&t_q0 to=$&t_q1 >> meas.log
  let qs$k = -999
  meas tran qs$k integ i(Vqs) from=$&t_q0 to=$&t_q1 >> meas.log
  if tq$k eq -999
    echo measure tq$k failed
    let failures = failures + 1
  end
  let q_k = abs(qv$k - qs$k)
  let q_on = q_on + (q_k - q_on)*(q_k gt q_on)
end

* check that damp_en low blocks the set
let t_b1 = t_block + 25n
let damp_blocked = -999
meas tran damp_blocked max v(damp) from=$&t_block to=$&t_b1 >> meas.log

* check that a 0.5 ns decision sets the latches
let t_s1 = t_short + 6n
let damp_short = -999
meas tran damp_short find v(damp) at=$&t_s1 >> meas.log
let hg_short = -999
meas tran hg_short find v(hg6) at=$&t_s1 >> meas.log
let fg_short = -999
meas tran fg_short find v(fg6) at=$&t_s1 >> meas.log

foreach name vdd_wake vdiff_wake vdd_off dh_all ds_all dv_all dh_one ds_one dv_one v_final v_peak th_on tl_on fl_on fh_on qv_off qs_off damp_blocked damp_short hg_short fg_short
  if $name eq -999
    echo measure $name failed
    let failures = failures + 1
  end
end

* print figures
let measure_failures = failures
let off_ns = (t_off - t_dec)*1e9
let ron_header_all_ohm = dh_all/(dv_all/200)
let ron_footer_all_ohm = ds_all/(dv_all/200)
let ron_header_one_ohm = dh_one/(dv_one/200)
let ron_footer_one_ohm = ds_one/(dv_one/200)
let rebound_mv = (v_peak - v_final)*1000
let vdd_min_off_v = vdd_off
let vdd_min_wake_v = vdd_wake
let vdd_droop_wake_mv = (vs - vdd_wake)*1000
let vdiff_max_wake_v = vdiff_wake
let ramp_header_ns = (tl_on - th_on)*1e9
let ramp_footer_ns = (fh_on - fl_on)*1e9
let q_off_pc = (qv_off - qs_off)*1e12
let q_on_pc = q_on*1e12
let damp_en_blocks = damp_blocked lt lo
let short_pulse_ns = (t_short_end - t_short)*1e9
let short_pulse_sets = (damp_short gt hi) and (hg_short gt hi) and (fg_short lt lo)
print measure_failures
print off_ns
print ron_header_all_ohm ron_footer_all_ohm ron_header_one_ohm ron_footer_one_ohm
print rebound_mv
print vdd_min_off_v vdd_min_wake_v vdd_droop_wake_mv vdiff_max_wake_v
print ramp_header_ns ramp_footer_ns
print q_off_pc q_on_pc
print damp_en_blocks short_pulse_ns short_pulse_sets
.endc
.end
