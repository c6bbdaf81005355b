* ORADET calibration bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}

* quiet supply, settled from time zero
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
save v(x1.rst_n) v(done) v(decision) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) @r.x1.xana.rwsns[i] v(vdd_ref)
tran 10p 609.6774n 0 $&tmax
let rst_n = v(x1.rst_n)
let done = v(done)
let decision = v(decision)
let trim0 = v(x1.trim0)
let trim1 = v(x1.trim1)
let trim2 = v(x1.trim2)
let trim3 = v(x1.trim3)
let isns = @r.x1.xana.rwsns[i]
wrdata calibration.txt rst_n done decision trim0 trim1 trim2 trim3 isns
let vddval = v(vdd_ref)[0]
let tper = 1/620e6
echo "vdd $&vddval" > marks.txt
echo "period $&tper" >> marks.txt
echo "cycles_after 200" >> marks.txt
.endc
.end
