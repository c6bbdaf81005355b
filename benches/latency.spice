* ORADET latency bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}
.param phase = 0
.param tb = {300n + phase*tper/8}
.csparam phase = {phase}

Vs vsrc 0 {vdd}
Vref vdd_ref 0 {vdd}
Vtb tb_ref 0 {tb}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* release reset after six clock cycles
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
Vsen sen_src 0 {vdd}
Vden den_src 0 {vdd}
Vslp slp_src 0 0

* 20 mA p-p at 155 MHz from tb, one of eight phases an eighth of a clock
* period apart, set by the bench parameter phase
Bexc VDDV VSSV I = (time > tb ? 10m*sin(2*pi*155e6*(time-tb)) : 0)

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
save v(VDDV) v(VSSV) v(done) v(vdd_ref) v(tb_ref) v(x1.xana.hg0) v(x1.xana.hg1) v(x1.xana.hg2) v(x1.xana.hg3) v(x1.xana.hg4) v(x1.xana.hg5) v(x1.xana.hg6) v(x1.xana.fg0) v(x1.xana.fg1) v(x1.xana.fg2) v(x1.xana.fg3) v(x1.xana.fg4) v(x1.xana.fg5) v(x1.xana.fg6) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
tran 10p 335n 0 $&tmax

* read the calibrated code
let trim_level = v(vdd_ref)[0]/2
foreach b 0 1 2 3
  let trim$b = -1
  meas tran trim$b find v(x1.trim$b) at=281.6774n
end
let trim_code = (trim0 gt trim_level) + 2*(trim1 gt trim_level) + 4*(trim2 gt trim_level) + 8*(trim3 gt trim_level)
print trim_code
let vrail = v(VDDV) - v(VSSV)
let hg0 = v(x1.xana.hg0)
let hg1 = v(x1.xana.hg1)
let hg2 = v(x1.xana.hg2)
let hg3 = v(x1.xana.hg3)
let hg4 = v(x1.xana.hg4)
let hg5 = v(x1.xana.hg5)
let hg6 = v(x1.xana.hg6)
let fg0 = v(x1.xana.fg0)
let fg1 = v(x1.xana.fg1)
let fg2 = v(x1.xana.fg2)
let fg3 = v(x1.xana.fg3)
let fg4 = v(x1.xana.fg4)
let fg5 = v(x1.xana.fg5)
let fg6 = v(x1.xana.fg6)
wrdata latency.txt vrail hg0 hg1 hg2 hg3 hg4 hg5 hg6 fg0 fg1 fg2 fg3 fg4 fg5 fg6
meas tran t_done when v(done)=0.9 rise=1
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "phases 1" >> marks.txt
echo "phase $&phase" >> marks.txt
let tbval = v(tb_ref)[0]
let tq = tbval - 20e-9
echo "0_quiet_from $&tq" >> marks.txt
echo "0_quiet_to $&tbval" >> marks.txt
echo "0_burst $&tbval" >> marks.txt
.endc
.end
