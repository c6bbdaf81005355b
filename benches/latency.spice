* ORADET latency bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}

Vs vsrc 0 pwl(0 0 5n {vdd})
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
Vrst rst_src 0 pwl(0 0 10n 0 10.05n {vdd})
Vsen sen_src 0 {vdd}
Vden den_src 0 {vdd}
Vslp slp_src 0 0

* 20 mA p-p at 155 MHz for 20 ns at eight phases 0.1 ns apart against the
* clock, each after the release sequence of the one before has finished
Bexc VDDV VSSV I = ((time > 300.000n && time < 320.000n) ? 10m*sin(2*pi*155e6*(time-300.000n)) : 0)
+ + ((time > 511.390n && time < 531.390n) ? 10m*sin(2*pi*155e6*(time-511.390n)) : 0)
+ + ((time > 722.781n && time < 742.781n) ? 10m*sin(2*pi*155e6*(time-722.781n)) : 0)
+ + ((time > 934.171n && time < 954.171n) ? 10m*sin(2*pi*155e6*(time-934.171n)) : 0)
+ + ((time > 1145.561n && time < 1165.561n) ? 10m*sin(2*pi*155e6*(time-1145.561n)) : 0)
+ + ((time > 1356.952n && time < 1376.952n) ? 10m*sin(2*pi*155e6*(time-1356.952n)) : 0)
+ + ((time > 1568.342n && time < 1588.342n) ? 10m*sin(2*pi*155e6*(time-1568.342n)) : 0)
+ + ((time > 1779.732n && time < 1799.732n) ? 10m*sin(2*pi*155e6*(time-1779.732n)) : 0)

X1 vsrc VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

* KLU is about a fifth faster than the default solver on this netlist
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDV) v(VSSV) v(done) v(vdd_ref) v(x1.xana.hg0) v(x1.xana.hg1) v(x1.xana.hg2) v(x1.xana.hg3) v(x1.xana.hg4) v(x1.xana.hg5) v(x1.xana.hg6) v(x1.xana.fg0) v(x1.xana.fg1) v(x1.xana.fg2) v(x1.xana.fg3) v(x1.xana.fg4) v(x1.xana.fg5) v(x1.xana.fg6)
tran 10p 1991n 0 40p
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
echo "phases 8" >> marks.txt
echo "0_quiet_from 2.800000e-07" >> marks.txt
echo "0_quiet_to 3.000000e-07" >> marks.txt
echo "0_burst 3.000000e-07" >> marks.txt
echo "1_quiet_from 4.913903e-07" >> marks.txt
echo "1_quiet_to 5.113903e-07" >> marks.txt
echo "1_burst 5.113903e-07" >> marks.txt
echo "2_quiet_from 7.027806e-07" >> marks.txt
echo "2_quiet_to 7.227806e-07" >> marks.txt
echo "2_burst 7.227806e-07" >> marks.txt
echo "3_quiet_from 9.141710e-07" >> marks.txt
echo "3_quiet_to 9.341710e-07" >> marks.txt
echo "3_burst 9.341710e-07" >> marks.txt
echo "4_quiet_from 1.125561e-06" >> marks.txt
echo "4_quiet_to 1.145561e-06" >> marks.txt
echo "4_burst 1.145561e-06" >> marks.txt
echo "5_quiet_from 1.336952e-06" >> marks.txt
echo "5_quiet_to 1.356952e-06" >> marks.txt
echo "5_burst 1.356952e-06" >> marks.txt
echo "6_quiet_from 1.548342e-06" >> marks.txt
echo "6_quiet_to 1.568342e-06" >> marks.txt
echo "6_burst 1.568342e-06" >> marks.txt
echo "7_quiet_from 1.759732e-06" >> marks.txt
echo "7_quiet_to 1.779732e-06" >> marks.txt
echo "7_burst 1.779732e-06" >> marks.txt
.endc
.end
