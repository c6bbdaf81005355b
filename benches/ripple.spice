* ORADET supply ripple bench
.include $ROOT/benches/package.spice
.include $ROOT/benches/oradet_ctrl_cosim.spice
.include $ROOT/spice/oradet_core.spice
.include $ROOT/spice/oradet_analog.spice
.include $ROOT/benches/system.spice

.param tper = {1/620e6}
.param tmax = 20p
.csparam tmax = {tmax}

* 30 mV p-p at 4 MHz on the source once calibration is done
Vs vsrc 0 {vdd}
Vrip vrip vsrc sin(0 15m 4e6 300n)
Vref vdd_ref 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
* release reset after six clock cycles
Vrst rst_src 0 pwl(0 0 9.6774n 0 9.7274n {vdd})
Vden den_src 0 {vdd}
Vsen sen_src 0 {vdd}
Vslp slp_src 0 0

X1 vrip VDD VDDV VSSV clk_src rst_src den_src sen_src slp_src decision damp done oradet_system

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
save v(decision) v(done) v(vdd_ref) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3)
tran 10p 625n 0 $&tmax

* read the calibrated code
let trim_level = v(vdd_ref)[0]/2
foreach b 0 1 2 3
  let trim$b = -1
  meas tran trim$b find v(x1.trim$b) at=281.6774n
end
let trim_code = (trim0 gt trim_level) + 2*(trim1 gt trim_level) + 4*(trim2 gt trim_level) + 8*(trim3 gt trim_level)
print trim_code
let decision = v(decision)
wrdata ripple.txt decision
meas tran t_done when v(done)=0.9 rise=1
let vddval = v(vdd_ref)[0]
echo "vdd $&vddval" > marks.txt
echo "from 300e-9" >> marks.txt
echo "to 622.6e-9" >> marks.txt
.endc
.end
