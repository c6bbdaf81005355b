* ORADET filter corners
* Core alone with its clock held low and the pins strapped, both filter
* inputs driven from one AC source. The lines draw no current when idle, so
* a poly load on each filtered supply stands in for a running line's average
* current (about 89 uA at tt, 75 uA at ss_cold, 106 uA at ff_hot).
.include $ROOT/spice/oradet_core.spice

.param code = 8
.param step = 1
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}

Vin vin 0 dc {vdd - 0.004} ac 1
Rc vin vin_cdl 0.5
Rv vin vin_vdl 0.5
Vsup vsup 0 {vdd}

* strap the pins
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vst st 0 {step*vdd}
Vhi hi 0 {vdd}
Rt0 t0 trim0 200
Rt1 t1 trim1 200
Rt2 t2 trim2 200
Rt3 t3 trim3 200
Rst st step_on 200
Rpre hi precharge_n 200
Rclk 0 clk 50

Xcore vin_cdl vin_vdl vsup 0 vcdl vvdl vmid clk trim0 trim1 trim2 trim3 step_on precharge_n decision oradet_core
Xcap vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n 0 oradet_cfilt
Cdec decision 0 8f

* stand in for the running lines' average current
XRlc vcdl 0 0 sky130_fd_pr__res_high_po w=0.35 l=18
XRlv vvdl 0 0 sky130_fd_pr__res_high_po w=0.35 l=18

.control
set num_threads=1

* CDL corner at codes 0, 8 and 15
* A measure that fails leaves f at -1, which every row refuses.
foreach c 0 8 15
  alterparam code = $c
  reset
  ac dec 40 100k 10g
  let g = vdb(vcdl)
  let g3 = g[0] - 3
  let f = -1e6
  meas ac f when vdb(vcdl)=$&g3 fall=1
  let fm = f/1e6
  echo "cdl_mhz_code$c = $&fm"
end

* VDL corner with the step in, then bypassed, at mid code
foreach s 1 0
  alterparam code = 8
  alterparam step = $s
  reset
  ac dec 40 100k 10g
  let g = vdb(vvdl)
  let g3 = g[0] - 3
  let f = -1e6
  meas ac f when vdb(vvdl)=$&g3 fall=1
  let fm = f/1e6
  if $s eq 1
    echo "vdl_mhz = $&fm"
  else
    echo "vdl_mhz_bypassed = $&fm"
  end
end
.endc
.end
