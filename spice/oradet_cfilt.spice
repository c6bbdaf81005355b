* ORADET filter capacitors

.subckt oradet_cfilt vcdl vvdl vmid vin_vdl VSSV
* C_CDL, 16 pF, 10 MHz with R_CDL at mid code
XCc vcdl VSSV sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
* C_VDL, 1 pF, about 700 MHz with the step in
XCv vvdl VSSV sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bypass across R_VDL, so the VDL sees the rail above 10 MHz through the
* step alone while R_VDL still matches the CDL path's DC drop
* The bypass and C_VDL add up to C_CDL, so both filter nodes decay from a
* precharge with the same time constant.
XCb vin_vdl vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
XCb1 vin_vdl vmid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends oradet_cfilt
