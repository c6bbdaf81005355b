* ORADET filter capacitors

.subckt oradet_cfilt vcdl vvdl vmid vin_vdl trim0 trim1 trim2 trim3 precharge_n VSSV
* C_CDL base, in circuit at every code
XCc vcdl VSSV sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=9
XCc1 vcdl VSSV sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 15.1 pF with XCc, C_CDL at code 15

* C_CDL sections, each switched out while its trim bit is high
* A higher code lengthens R_CDL, so taking capacitance out in binary steps
* holds R x C within about 11% over the codes, highest at mid code. Each switch
* is on the top plate, so a section that is out keeps the voltage it had.
* The precharge also closes every section, so a section that is out at reset
* (the MSB at code 8) starts at the rail instead of at 0 V. Without it the
* first return of that section pulled vcdl down by about 120 mV during the
* search at ff_hot, and the search ended at code 3.
XS0 cs0 trim0 vcdl vcdl sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ R_on x C under 0.2 ns at ss_cold
XP0 cs0 precharge_n vcdl vcdl sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ each about 3 ns into its section at ss_cold, against a 26 ns precharge
XC0 cs0 VSSV sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF, the LSB
XS1 cs1 trim1 vcdl vcdl sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58
XP1 cs1 precharge_n vcdl vcdl sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XC1 cs1 VSSV sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
XS2 cs2 trim2 vcdl vcdl sky130_fd_pr__pfet_01v8 w=108 l=0.15 ad=31.32 as=31.32 pd=216.58 ps=216.58
XP2 cs2 precharge_n vcdl vcdl sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98
XC2 cs2 VSSV sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4
XS3 cs3 trim3 vcdl vcdl sky130_fd_pr__pfet_01v8 w=216 l=0.15 ad=62.64 as=62.64 pd=432.58 ps=432.58
XP3 cs3 precharge_n vcdl vcdl sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 ad=4.18 as=4.18 pd=29.38 ps=29.38
XC3 cs3 VSSV sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=8

* C_VDL
XCv vvdl VSSV sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6 $ 1.43 pF, centred between the ss_cold and ff_hot corners

* bypass across R_VDL, so the VDL sees the rail above 10 MHz through the
* step alone while R_VDL still matches the CDL path's DC drop
* The bypass and C_VDL are sized against R_VDL at code 7, so vmid decays from
* a precharge with the time constant of vcdl at mid code.
XCb vin_vdl vmid sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=13
XCb1 vin_vdl vmid sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 21.5 pF with XCb
.ends oradet_cfilt
