* ORADET threshold step

.subckt oradet_rstep a b step_on VSSV
* poly step, 145 ohm less the bypass leaves about 100 ohm, 16 mV at the
* 165 uA of the VDL path, so the search residue of 0 to 1 LSB centres Vsw
* near 20 mV
XRs a b VSSV sky130_fd_pr__res_high_po w=5.73 l=1.58
* bypass, about 58 ohm, on during calibration
XMs b step_on a a sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends oradet_rstep
