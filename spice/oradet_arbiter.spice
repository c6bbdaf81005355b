* ORADET arbiter

.subckt oradet_arbiter cdl cdlb vdl vdlb decision VDDV VSSV
* rising wave, sampled on the CDL rising edge
* Each sampler takes its clock and its inputs from the same buffer stage of
* the two lines. The VDL output is split into a complementary pair of equal
* delay, so the sampler sees a full differential swing and decides fast.
Xpr vdl vdlp vdln VDDV VSSV oradet_split
Xsr cdl vdlp vdln onr opr VDDV VSSV oradet_strongarm
Xlr onr opr q_rise VDDV VSSV oradet_srlatch
* falling wave, sampled on the CDL falling edge
Xpf vdlb vdlbp vdlbn VDDV VSSV oradet_split
Xsf cdlb vdlbp vdlbn onf opf VDDV VSSV oradet_strongarm
Xlf onf opf q_fall VDDV VSSV oradet_srlatch

* decision, OR of both latches
XMo1 nor1 q_rise VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 nor  q_fall nor1 VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 nor  q_rise VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo4 nor  q_fall VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter drives the driver input and the logic's synchroniser
XMo5 decision nor VDDV VDDV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo6 decision nor VSSV VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy loads, so each line output carries one clock and one split input
* VDL outputs get the clock load of a sampler
XDv1 VSSV vdl  VSSV VSSV sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDv2 VDDV vdl  VDDV VDDV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDv3 VSSV vdlb VSSV VSSV sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDv4 VDDV vdlb VDDV VDDV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CDL outputs get the input load of a split
XDc1 VSSV cdl  VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDc2 VDDV cdl  VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDc3 VSSV cdlb VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDc4 VDDV cdlb VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends oradet_arbiter

.subckt oradet_split in outp outn VDDV VSSV
* complementary copies of one line output, equal delay
XMp1 n1   in VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn1 n1   in VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 outp n1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2 outp n1 VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate held on, stands for the second inverter's delay
XMp3 outn VSSV n1 VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn3 outn VDDV n1 VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends oradet_split

.subckt oradet_strongarm clk inp inn on op VDDV VSSV
* tail and input pair, 1 um for offset well inside the trim range
XMt t   clk VSSV VSSV sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 x1  inp t    VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 x2  inn t    VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pair
XM3 on  op  x1   VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 op  on  x2   VSSV sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 on  op  VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 op  on  VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge while the clock is low
XM7 on  clk VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM8 op  clk VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM9 x1  clk VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM10 x2 clk VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends oradet_strongarm

.subckt oradet_srlatch sn rn q VDDV VSSV
* low-threshold inverters, so only a resolved sampler output reaches the latch
* Both outputs of a StrongARM fall together at the start of a close decision.
* A NAND latch on them directly saw that common dip as set and reset at once
* and kept its old state, which showed as 7 mV of hysteresis at ff_hot.
XMi1p s  sn VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n s  sn VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p r  rn VDDV VDDV sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n r  rn VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR pair, s high sets q, r high clears it
XMa1 na r  VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMa2 q  qb na   VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMa3 q  r  VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa4 q  qb VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1 nb s  VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb2 qb q  nb   VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMb3 qb s  VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4 qb q  VSSV VSSV sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends oradet_srlatch
