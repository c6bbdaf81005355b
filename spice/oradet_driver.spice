* ORADET sleep array driver

.subckt oradet_driver VDD VSS decision arm damp_en sleep release0 release1 release2 release3 release4 release5 release6
+ hgs hg0 hg1 hg2 hg3 hg4 hg5 hg6 fgs fg0 fg1 fg2 fg3 fg4 fg5 fg6 damp VDDV VSSV

* buffer decision
XMd1n decb decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.26 um of gate, 1.8 fF input
XMd1p decb decision VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, late fall stretches a short pulse
XMd2p dec decb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 7 latch inputs and wire, 70 fF
XMd2n dec decb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release edge, not timed

* model decision wire, 100 um of met1 to seven latches
Cdec dec VSS 20f

* combine arm and damp_en
XMe1n enb arm e1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2n e1 damp_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe1p enb arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2p enb damp_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe3p en enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 latch inputs, 45 fF
XMe3n en enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer sleep
XMs1p slpb sleep VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1n slpb sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2p slp slpb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7 latch inputs and the footer gate stage
XMs2n slp slpb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drive static header gate
* The wake edge runs through 17 kohm of poly into 2.3 pF (40 ns) so that the
* drained decap recharges over about 50 ns instead of collapsing VDD.
XMhsp hgsd slpb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ sleep entry within 1 ns, not timed
XMhsn hsx slpb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, the poly sets the ramp
XRhs hgsd hsx VSS sky130_fd_pr__res_high_po_0p35 l=16

* model header gate wire, 300 um of 2.5 um met2
Chs1 hgsd VSS 50f
Rhsw hgsd hgs 15
Chs2 hgs VSS 50f

* drive static footer gate
XMfsn fgsd slp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sleep entry within 1 ns, not timed
XMfsp fsx slp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, the poly sets the ramp
XRfs fsx fgsd VSS sky130_fd_pr__res_high_po_0p35 l=52 $ 57 kohm into 0.7 pF, the same 40 ns as the header

* model footer gate wire, 300 um of 2.5 um met2
Cfs1 fgsd VSS 50f
Rfsw fgsd fgs 15
Cfs2 fgs VSS 50f

* bias the on-ramp sinks
* A poly reference of about 20 uA at tt sets both sink gates. It falls at
* low supply and high poly resistance, which slows the ramps at ss_cold where
* the arrays turn on over a narrower gate range. The sinks are short so that
* the reference charges their gates within about 100 ns of power-up.
XRref VDD vbn VSS sky130_fd_pr__res_high_po_0p35 l=54
XMbr vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbn vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* place dynamic segments
* The sink size sets each segment's on-ramp. Segment 0 is released first and
* lifts the rail most, so its ramp is the slowest.
Xs0 VDD VSS VDDV VSSV dec en slp release0 hg0 fg0 held0 vbn vbp oradet_driver_slice sink=0.7
Xs1 VDD VSS VDDV VSSV dec en slp release1 hg1 fg1 held1 vbn vbp oradet_driver_slice sink=3.2
Xs2 VDD VSS VDDV VSSV dec en slp release2 hg2 fg2 held2 vbn vbp oradet_driver_slice sink=6
Xs3 VDD VSS VDDV VSSV dec en slp release3 hg3 fg3 held3 vbn vbp oradet_driver_slice sink=12
Xs4 VDD VSS VDDV VSSV dec en slp release4 hg4 fg4 held4 vbn vbp oradet_driver_slice sink=20
Xs5 VDD VSS VDDV VSSV dec en slp release5 hg5 fg5 held5 vbn vbp oradet_driver_slice sink=24
Xs6 VDD VSS VDDV VSSV dec en slp release6 hg6 fg6 held6 vbn vbp oradet_driver_slice sink=30

* OR the hold latches into damp
XMo1p o1a held0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo2p o1b held1 o1a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo3p o1c held2 o1b VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo4p n1 held3 o1c VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo1n n1 held0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2n n1 held1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo3n n1 held2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo4n n1 held3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo5p o2a held4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMo6p o2b held5 o2a VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMo7p n2 held6 o2b VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMo5n n2 held4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo6n n2 held5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo7n n2 held6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo8n damp n1 o3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo9n o3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo8p damp n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo9p damp n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends oradet_driver

.subckt oradet_driver_slice VDD VSS VDDV VSSV dec en slp release hg fg held vbn vbp sink=1

* invert release
XMrp relb release VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn relb release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the segment off, held_b = not(dec.en + slp + held.relb)
* Set wins over release because the set branch alone pulls held_b low.
XMn1 held_b dec x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, 25 fF low in 60 ps
XMn2 x1 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, 25 fF low in 60 ps
XMn3 held_b slp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sleep set, not timed
XMn4 held_b held x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
XMn5 x2 relb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
XMp1 y1 dec VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clear path, three deep, must clear held_b within one 1.6 ns release pulse at ss_cold
XMp2 y1 en VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp3 y2 slp y1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp4 held_b held y2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp5 held_b relb y2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMkp held held_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback, kept off the fast path
XMkn held held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the gates, skewed for the off edge
* Each stage has a strong device for the off edge and a small one for the on
* edge. The last stages turn the arrays on slowly, through the ramp devices
* below, so a release does not lift the rail faster than the sensor's
* constant-delay filter can follow.
XMAp hf held_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ 150 fF of next stages, fanout 5
XMAn hf held_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBn hgb hf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 290 fF of header driver gate
XMBp hgb hf VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ on edge, well ahead of the slow final ramp
XMCp hgd hgb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=50 $ 2.6 pF with the dummy, to 90% in 0.3 ns at ss_cold
XMFn fgd hf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=11 $ 1.7 pF with the dummy, to 10% in 0.2 ns at ss_cold

* ramp the header gate on
* A weak puller takes the gate to the array's threshold, and stops when a
* replica of the array starts to conduct. The sink then ramps the gate, and
* a mirror of the replica current adds a pull that grows as the segment
* turns on, so the ramp is slow at first and the gate is driven to VSS at
* the end, above the leakage of the off devices at ff_hot.
XMCn hgd hgb hs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCk hs vbn VSS VSS sky130_fd_pr__nfet_01v8 w={2.5*sink} l=0.5 ad={0.725*sink} as={0.725*sink} pd={5*sink+0.58} ps={5*sink+0.58}
XMCl hx VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the replica to about 70 uA once the segment is on
XMCr hr hgd hx VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCm hr hr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCo hgd hr VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCu vfh hf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, the replica current that stops the puller
XMCt vfh hr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCz vfh hf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCc hgd vfh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp the footer gate on
XMFp fgd hf fs VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFk fs vbp VDD VDD sky130_fd_pr__pfet_01v8 w={3.6*sink} l=0.5 ad={1.044*sink} as={1.044*sink} pd={7.2*sink+0.58} ps={7.2*sink+0.58}
XMFl fx VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFr fr fgd fx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFm fr fr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFo fgd fr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFu vff hgb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFt vff fr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFz vff hgb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFc fgd vff VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* model gate wires, 300 um of 2.5 um met2 each
Chg1 hgd VSS 50f
Rhgw hgd hg 15
Chg2 hg VSS 50f
Cfg1 fgd VSS 50f
Rfgw fgd fg 15
Cfg2 fg VSS 50f

* cancel the arrays' off-edge charge
* Each dummy is half a segment of the other array with drain and source tied
* to its rail. It takes the whole channel and overlap charge that the segment
* splits between its two terminals, so it tracks the array at every corner.
XMkf VSSV hgd VSSV VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ half a footer segment, the rising header gate lifts VSSV
XMkh VDDV fgd VDDV VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=208 $ half a header segment, the falling footer gate pulls VDDV down
.ends oradet_driver_slice
