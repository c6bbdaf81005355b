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

* place dynamic segments
Xs0 VDD VSS VDDV VSSV dec en slp release0 hg0 fg0 held0 oradet_driver_slice
Xs1 VDD VSS VDDV VSSV dec en slp release1 hg1 fg1 held1 oradet_driver_slice
Xs2 VDD VSS VDDV VSSV dec en slp release2 hg2 fg2 held2 oradet_driver_slice
Xs3 VDD VSS VDDV VSSV dec en slp release3 hg3 fg3 held3 oradet_driver_slice
Xs4 VDD VSS VDDV VSSV dec en slp release4 hg4 fg4 held4 oradet_driver_slice
Xs5 VDD VSS VDDV VSSV dec en slp release5 hg5 fg5 held5 oradet_driver_slice
Xs6 VDD VSS VDDV VSSV dec en slp release6 hg6 fg6 held6 oradet_driver_slice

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

.subckt oradet_driver_slice VDD VSS VDDV VSSV dec en slp release hg fg held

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
XMp1 y1 dec VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear path, not timed
XMp2 y1 en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 y2 slp y1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 held_b held y2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp5 held_b relb y2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkp held held_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback, kept off the fast path
XMkn held held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the gates, skewed for the off edge
* Each stage has a strong device for the off edge and a small one for the on
* edge. The last stages end in long-channel devices that ramp the gates over
* 5 to 10 ns, so a release draws its gate charge gently from the rails.
XMAp hf held_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ 150 fF of next stages, fanout 5
XMAn hf held_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBn hgb hf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 290 fF of header driver gate
XMBp hgb hf VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ on edge, well ahead of the slow final ramp
XMCp hgd hgb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=50 $ 2.6 pF with the dummy, to 90% in 0.3 ns at ss_cold
XMCn hgd hgb VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ about 0.55 mA, 2.6 pF ramps in 6 ns
XMFn fgd hf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=11 $ 1.7 pF with the dummy, to 10% in 0.2 ns at ss_cold
XMFp fgd hf VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=2 $ about 0.35 mA, 1.7 pF ramps in 9 ns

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
