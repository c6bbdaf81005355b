* ORADET release kick bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}

Vs vsrc 0 {vdd}
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* release reset after six clock cycles
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
Vden den_src 0 {vdd}
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

X1 vsrc VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

* start from the state that a power-up leaves
.include $ROOT/benches/power_up.spice

* one forced DAMP pulse: a probe pfet overdrives the decision net for 2 ns
Vkick kick_g 0 pwl(0 {vdd} 320n {vdd} 320.05n 0 322n 0 322.05n {vdd})
XMk decision kick_g vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
save v(VDDV) v(VSSV) v(decision) v(done) v(damp) v(vdd_ref) v(x1.release0) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
tran 10p 919.6774n 0 $&tmax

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
wrdata kick.txt vrail decision
meas tran t_done when v(done)=0.9 rise=1
meas tran damp_on when v(damp)=0.9 rise=1 from=320n
meas tran damp_off when v(damp)=0.9 fall=1 from=322n
meas tran t_return when v(x1.release0)=0.9 rise=1 from=322n
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "quiet_from 300e-9" >> marks.txt
echo "quiet_to 319e-9" >> marks.txt
echo "kick 323e-9" >> marks.txt
echo "return_from $&t_return" >> marks.txt
echo "to 919.6774e-9" >> marks.txt
.endc
.end
