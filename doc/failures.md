# Design failures

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic runs at tt unless the entry says otherwise. Where
an entry names no bench, the figure comes from a scratch deck of the same
cells made while designing and not kept in the project.

## Filter resistor with its pins in the wrong order

The first CDL and VDL supplies sat at 0 V. The linear-mode pfets of
`oradet_rfilt` and the bypass of `oradet_rstep` were written with the pins in
the order drain, source, gate, so every device had its gate on the output
node. The pins now follow the kit's order (drain, gate, source, body).

## Sampler fed from two buffer stages

With each StrongARM fed from a line output and its complement (`out`,
`outb`), the rising-edge latch read "VDL ahead" at every input. The
complement comes one buffer earlier than the output, so the rising sampler
compared a late CDL edge with an early VDL edge, and the two polarities had
offsets about 40 mV apart. Each sampler now takes its clock and its data from
the same buffer stage of the two lines.

## Single-ended sampler against a mid-rail reference

Comparing the VDL output against a resistive mid-rail reference made the
StrongARM slow and one-sided. With the data input at 0 V its input device is
off, the reference side discharges slowly, and a VDL edge arriving up to
about 300 ps after the clock still won. The result behaved like a dead zone
of about 30 mV: a ramp read +1.5 mV, a static input read about -20 mV, and
the search ended at code 1. The VDL output is now split into a complementary
pair of equal delay (an inverter pair against an inverter and a pass gate),
so the sampler sees a full differential swing and decides in about 100 ps. A
ramp up, back down and a static hold now agree, with no memory between them.

## Line slower than its budget

The first line took 1.13 ns at tt. The starving devices were doubled (pfet
4/0.25, nfet 2/0.25) against the same bias, which brought it to 0.76 ns with
1.6 ps/mV of slope. This is still over the 0.5 ns budget at tt and has not been
run at ss_cold, so the latency budget is open.

## Step sized for the plan's current

With R_step at 270 ohm the first calibrated trip read 27.2 mV (code 7),
7.2 mV high. The sinks and the bias give 113 uA, more than the 100 uA the
step was sized for, and the search residue adds up to one LSB. R_step is now
203 ohm, about 18 mV after the bypass is subtracted.

## Co-simulated logic cannot be restarted

The first resonance bench ran three transients with `reset` between them. The
Icarus co-simulation did not come back after the reset (the d_cosim instance
reported 0 inputs and 0 outputs), so the second and third runs had no logic.
The resonance bench is now one transient: calibration, a burst, full release,
a burst at the second phase, full release, then damp_en low and the reference
burst.

## Clearing the hold latches from damp_en

To shorten the latency bench, damp_en low was tried as a clear of the hold
latches. In the reference mode this lets all seven dynamic segments close
together on wake, which is the inrush the wake sequence exists to prevent
(the driver bench showed VDD falling to 1.53 V). The change was taken out,
and the latency bench waits for each release sequence to finish.

## Whole-circuit run time

With a 10 ps step limit a whole-circuit run cost about 0.52 s of one core per
nanosecond, which put the calibration bench over 5 minutes. A 40 ps limit
gave about 0.28 s/ns, but it moved the calibrated code (see "Step limit that
moved the code" below), so the whole-circuit benches now use 20 ps.

The calibration deck at commit 62504e3 (tt, schematic, first 200 ns, run
beside four other simulations) took 13843 time points and 51635 Newton
iterations in 181 s, of which 138 s went to evaluating the devices, about
2.8 ms an iteration for the some 400 transistors of the system. The time
step averaged 14.5 ps and is set by the lines' own edges. Overriding the
trtol of 1 that XSPICE devices impose with 7 gave 174 s, a reltol of 2e-3
gave 179 s, and a 40 ps step limit gave 171 s with 2036 rejected points,
so neither the limit nor the tolerances bound the run. At about 0.9 s of one
core per simulated nanosecond, a whole-circuit bench cannot finish in 5
minutes, because the start that every such bench must take (reset released
100 ns after the supply ramp, then a search of up to 176 cycles) alone lasts
about 384 ns. The benches of signoff/oradet.toml simulate about 22 us of the
whole circuit and 19 us of the core alone over the three corners. The wall
times of the clean-clone run at a6080fa, where eight runs shared eight cores,
add up to about 570 minutes of one core, so `.ci/run` would take well over
120 minutes on two cores.

Gear integration does not help either. The calibration deck of the
clean-clone run at 8bfb3f8 (tt, schematic, KLU, first 120 ns, two copies run
side by side beside that run) took 26227 Newton iterations and 524 rejected
points with the trapezoidal rule against 30881 and 1206 with Gear, in 130
against 164 s. That clean-clone run itself took 107 minutes on eight cores
and 748 minutes of CPU time.

The clean-clone runs at 46e0288 and then, with the levers of design review
case G1, at f5106ea and b01838a, each run alone on the machine with an empty
HOME, took 42.1, 29.2 and 25.4 minutes on 8 cores and 305, 213.8 and 193.7
minutes of CPU time (`.ci/run`'s own figures for `make test`). Every bench
now starts at the operating point with reset released after six cycles, the
step-resistor fault reads the offset deck, the planted and offset decks are
shorter, and the band bench runs outside CI. In the run at b01838a the
benches' runs, timed from their files with the two configurations sharing
the eight cores, add up to 199 minutes: resonance 33.5 (six runs), sleep and
wake 27.2, the 40 mA step 23.7, kick 23.5, latency 21.7 (eight runs), ripple
16.8, driver 14.7, calibration 14.7, offset 8.4 (33 runs), trip 7.5, the
extracted core's offset 3.7, planted 1.9 and the step-resistor fault's
offset runs 1.2; the longest single run is sleep and wake at 9.9 minutes. A
further clean-clone run at 6bc41c6, with documents and `signoff/pending`
changed only, took 25.6 minutes and 191.7 minutes of CPU time, and one at
e916ecb, with comments added to the offset deck, 25.8 and 194.4 minutes.
One at ad08f1e, with documents and `signoff/pending` changed only, took 28.5
minutes and 214.5 minutes of CPU time; its runs' times were not read.

## Device bypass that moved the figures

Device bypass (`.option bypass=1`) had been added to every whole-circuit
bench to save run time. It moved figures that the rows judge. Compared at
commit 124fb60 on the schematic at ss_cold, with the same deck and code, the
40 mA step's recovery read 585.1 ns with bypass and 516.5 ns without it, and
the latency at phase 4 read 3.04 ns with it and 2.68 ns without it. The
behavioural logic pins, the other change of that commit, moved the recovery
by only 4.5 ns (580.6 ns with the earlier cell inverters and bypass). Bypass
saved about a fifth of the latency run (318 s against 402 s, both run at
once), so every bench now runs without it and the run time is pending.

## Charge on the virtual rails at the off edge

Switching the seven dynamic segments off at once put 15.0 pC on the virtual
rails at tt (11.1 pC at ss_cold, 19.3 pC at ff_hot) in the driver bench on the
schematic, against the 4 pC budget. Per segment, 1.64 pC came from the
header's drain-side channel and overlap charge and 0.51 pC from the footer's.
Each driver slice now carries a dummy pfet from the footer gate to VDDV and a
dummy nfet from the header gate to VSSV, each half a segment of the array it
cancels, with drain and source tied. A half-size dummy takes the whole channel
and overlap charge that the segment splits between its two terminals, so it
follows the arrays over process and temperature, which a MIM capacitor of one
size would not (that left about 4 pC at the corner extremes). The same bench
now reads -0.03, -0.11 and -0.09 pC. The gate drivers were enlarged for the
extra load, so the off time grew from 0.46 to 0.49 ns at tt and from 0.61 to
0.64 ns at ss_cold. The header dummies draw their charge from VDD, which now
dips to 1.69 V at tt and 1.53 V at ss_cold for about a nanosecond at the off
edge (1.756 and 1.585 V before), while the rail difference moves only in the
damping direction. With its default step the bench's charge integral was off
by up to 1.2 pC, so its step is now limited to 20 ps.

## Control logic timing at 620 MHz

A quick synthesis and placement of `oradet_ctrl` (not the project's flow)
gave -0.64 ns of setup slack on the slow library at 1.612 ns with a 5%
derate. Flop clock-to-output and setup take most of the period there. The
flow is not built yet, and this stands in the pending list with it.

## Latency at ss_cold, first attempt

The first latency run at ss_cold read 9.45 ns against 4 ns. The first
overshoot of the burst peaks 40 mV above the rail's mean and is not caught.
The segments switch off on the second peak (70 mV), one resonance period
later, about 1 ns after that peak. Two causes were seen: the DC threshold at
ss_cold is 24 mV for the rising sampler and 30 mV for the falling one, so near
threshold only one sampler trips and it samples once per clock period; and
the line averages the rail over its flight time and the filters pass the
155 MHz overshoot with a gain below one, which raises the threshold the burst
meets. The row stays open; lowering the dynamic threshold (a faster line and
equal sampler thresholds) is the next attempt.

## Sampler latch with memory

At ff_hot the trip bench read Vsw = 38.8 mV (+18.8 mV) after the search had
ended at code 3, while the pre-trim offset at mid code read -3.7 mV. A slow
ramp up and back down at 0.25 mV/ns showed about 7 mV of hysteresis in each
sampler. Both StrongARM outputs fall together at the start of a close
decision, and the NAND latch on them saw the common dip as set and reset at
once and kept its old state. The search, whose trials follow one another,
then read a threshold that depended on the trial before. Each latch input now
goes through a low-threshold inverter, so only a resolved output reaches a
NOR latch. The ramp up and the ramp down then agree, with a band of about
10 mV where the decision is high in some cycles and not others.

## Latency at ss_cold, second attempt: the threshold at 155 MHz

To find why the first overshoot is missed, a 155 MHz threshold bench drove the
core alone at ss_cold (code 3, step in) with 30 ns bursts of a 155 MHz sine
on both filter inputs. Neither sampler trips at 30, 40 or 50 mV amplitude,
and both trip at 60 mV (schematic, the 155 MHz threshold bench of that
time). The 23 mV that the core showed to a slow ramp was read at code 7 in
the trip bench, so this compared two codes and does not show that the sensor
needs 2.5 times its DC threshold at 155 MHz. At code 3, the code that the
whole circuit then used at ss_cold, the slow-ramp threshold was itself above
40 mV ("Search on filters still charging" below). A scratch deck of the same core, not kept in the
project, showed the VDL-minus-CDL supply difference following the input with
a gain of about 0.85 (schematic, ss_cold), so most of the loss is in the
lines and samplers, not the filters. The next step is to measure
the line's response to a supply step of a few nanoseconds at ss_cold and to
shorten the flight. The row stays open.

## Co-simulated logic failing at ff_hot

At ff_hot every whole-circuit bench stopped at about 2.1 ns with "time
reversal in Icarus Shim VPI". ngspice had rejected a time step by 1.7 ps
after the logic had already advanced, and the logic's time unit was 1 ps,
so the step back was more than one unit. The logic now uses a 10 ps
precision, which the clocked design does not notice.

## Ramps too short for the ff_hot thresholds

At ff_hot the falling sampler's threshold after calibration lay above the
trip ramp's end (45 mV), and the pre-trim offset (about -20 mV) less the
planted 25 mV lay below the planted ramp's start (-45 mV), so the
measurement found no crossing and the run gave no value. The trip ramp now
reaches +70 mV after calibration and spans -60 to +60 mV before it, and the
planted ramp spans -80 to +40 mV.

## Planted faults that gave no value

Two planted faults first voided their runs instead of failing a row. The
logic fault delays done to about 202 cycles, and the calibration record
ended before done plus 200 cycles, so the record now runs to 720 ns. The
first circuit fault fed R_VDL from the CDL input. The planted-offset row is
a difference of two ramps on the same input, so a circuit slip can only move
it by breaking the ramp, which voids the run. The circuit fault is now a
step resistor drawn at half its width, aimed at the vsw row (Vsw about
41 mV at tt).

## Search on filters still charging

The whole circuit calibrated to codes 6, 3 and 1 at tt, ss_cold and ff_hot,
and the core-alone trip bench to 6, 7 and 3 (signoff run of the first whole
circuit, schematic). At ss_cold the search judged its first bits about 60 ns
after reset release, while C_CDL and the bypass across R_VDL were still
charging from 0 V with time constants of 16 to 25 ns, and the calibration
bench with reset released at 400 ns landed at code 7. The trip bench started
on settled filters, so its Vsw of 23.4 mV judged a code the circuit never
used. The fix is a precharge (pfet switches across R_CDL and R_VDL, driven by
the new `precharge_n` output of `oradet_ctrl`) with equal filter time
constants, and a trip bench that starts as the whole circuit does.

## Package ring at power-up

With the precharge in, the calibration bench at tt still landed at code 7
with reset released at 10 ns and at code 8 with reset released at 400 ns
(scratch runs of the same schematic and code). The bench's 5 ns supply ramp
rings the package tank: VDDV reached 2.36 V at 10 ns and still rang by 10 to
20 mV at 155 MHz at 60 ns, when the first search bit is judged, and the VDL
follows that ring while the CDL does not. The trip bench's ideal rail showed
no ring and landed at 8. Calibration needs a quiet supply, so every bench now
releases reset at 100 ns, 95 ns after the ramp, when the ring has decayed by
more than e^-7, and the datasheet asks the same of the system.

## Step limit that moved the code

At ff_hot the calibration bench landed at code 1 with a 40 ps step limit and
at code 3 with 20 ps and 10 ps (scratch runs of the first precharge version,
schematic), at the same run time for 40 ps and 20 ps. The whole-circuit
benches now use 20 ps, and 10 ps gives the same codes at tt and ff_hot (7 and
6, calibration bench). The core-alone benches keep 5 ps. `make step-check`
reruns the deciding benches at half their step limit.

## Offset read after a restarted co-simulation

The first trip bench of the new start read the pre-trim offset in a second
transient after `reset`, with the pins strapped at mid code. The co-simulated
logic does not survive the reset, and ngspice's warning about its missing
inputs and outputs voided the run in signoff. The bench now asserts the
logic's reset once the calibrated thresholds are read, which puts the code
back at 8 with the step bypassed and the precharge off, and reads the offset
in the same transient.

## Filter corners over code and corner

The filter bench (schematic) puts the CDL corner at 12.7, 9.0 and 7.2 MHz at
codes 0, 8 and 15 at tt, 8.5, 5.9 and 4.6 MHz at ss_cold, and 17.0, 12.1 and
9.8 MHz at ff_hot, against 10 MHz within 30%. The VDL corner with the step in
is 678, 469 and 899 MHz. The trim alone moves R_CDL from 0.71 to 1.27 of its
mid-code value, and the gate-grounded MOS resistor moves by a factor of 1.6
between ss_cold and ff_hot. Holding both needs either capacitor sections
switched with the code and a gate bias that tracks the MOS resistance to a
poly reference, or a larger fixed part, which the 1.62 V headroom does not
allow. Not fixed yet.

## Falling-wave sampler above the rising one

After calibration the falling-wave sampler trips at 30.0 mV against 19.7 mV
for the rising one at tt (22.6 and 17.1 mV at ss_cold, 31.6 and 21.1 mV at
ff_hot, trip bench, schematic). The band bench at tt reads 26.7 and 44.6 mV
for a 155 MHz sine, so at most phases only the rising sampler catches a
40 mV overshoot. The rising sampler takes its clock and data from the line's
second output buffer, the falling one from the first, whose edge is slower
and more heavily loaded, which is the likely cause. Not fixed yet.

## First layout of the core

The first drawn core passed DRC in KLayout and Magic, but LVS refused the
schematic's 5 ohm wire resistor in `oradet_bias`, which is now gone (the
reference resistor lands on the diode node directly). With that change the
extracted core tripped far from the schematic: the arbiter's shared routing
put 47 fF on cdl against 37 fF on vdl, and 62 fF on cdlb against 52 fF on
vdlb, and at about 0.5 ps/mV 10 fF is worth more than 30 mV. The arbiter is
now two exact mirror halves, and the lines match stage by stage within
0.01 fF. Equal track lengths alone still read -13.2 and 29.2 mV at tt,
because the clock tracks into the samplers are longer than the data tracks,
so the data tracks were lengthened (vdl by 49.4 um, vdlb by 7.6 um) until tt
read 4.6 and 13.1 mV against 5.3 and 12.7 mV on the schematic. That trim
holds only at tt: ff_hot reads -12.5 and -20.1 mV against -2.8 and 7.7 mV. A
compact split and StrongARM, whose internal nodes now carry 7 to 15 fF, is
the fix.

At ss_cold the extracted lines stop toggling after about 50 ns. Each stage
output carries about 3.7 fF of wire, because every hop of the interleaved
column spans two rows, and the schematic line with 3.7 fF added per stage
output stalls at ss_cold too, while it runs with 1.8 fF. The line stage has
too little margin at ss_cold, which agrees with review finding C3.

## Second layout of the core

The core was redrawn for the second resized line and the biased MOS filter
resistor of the second filter attempt, in a separate work tree. It had no
DRC error in KLayout or Magic and matched its schematic in netgen (256
devices), with 1554 fF of wiring. With the data tracks lengthened again
(vdl 31.6 um, cdlb 6.5 um), the extracted offsets read 4.07 and 4.61 mV at
tt against 4.10 and 4.55 mV on the schematic, but -9.54 and -15.32 mV at
ff_hot against -0.92 and -0.28 mV, because a track trim holds at one corner
only. Every net that carries the line current was under 4 ohm end to end,
which moves Vsw by under 0.5 mV, so no wire resistance was added to the
schematic.

At ss_cold the extracted lines stalled again. Each stage output still
carries about 3.5 fF, because each hop of the interleaved column spans two
rows, and moving the hops to met3 or spreading the rows did not lower it.
The schematic line with 3.5 fF added on each stage output stalled with 10
or 20 fF on each buffer output and ran with 2 fF and 10 fF. The line is
therefore sized against the wire in its third attempt (below), and the
layout is not merged until the line holds at ss_cold.

## Band bench slowed by the solver

With the second resized line, a band bench at ff_hot took seven times the
Newton iterations of the earlier line (437167 against 59309 in the first
150 ns) and did not finish within its time-out. Scratch copies first seemed
to trace it to any extra gate load on the line's `out` node, but that change
only reordered the matrix. ngspice refactors with KLU in the pivot order of
an earlier factorisation, and on this netlist that order lost accuracy at
the rising sampler's outputs (`onr`, `opr`). In a 30 ns scratch copy at
ff_hot (code 8, logic held at its reset outputs) KLU took 31 iterations a
time point, the default solver 3.0, and KLU with the two line instances
swapped in the netlist, the same circuit, 3.0 as well. The default solver
gave the same code and thresholds within 0.001 mV in the band bench at tt,
and every band run at every corner finished in 7 to 10 minutes with other
runs beside it. The solver change is part of the unmerged line, because the
drawn core, whose extracted netlist has its own order, is a further reason
not to rely on KLU.

## Line and sampler mismatch

The offset bench with 30 seeds at tt (core alone at mid code, step bypassed,
schematic) gave a standard deviation of 21.9 mV for the rising-wave sampler and
18.8 mV for the falling one, with means of +6.7 and +10.0 mV, and two seeds
whose rising offset lay beyond -60 mV. The trim nulls about 26 mV either
side of mid range, and the plan's budget was 7 mV of sigma. The switching
devices of each line stage are minimum size (0.42/0.15) and the line is not
starved at every corner, so their threshold mismatch reaches the delay.
Larger switching and starving devices in the lines, and larger sampler
inputs, are the next attempt.

## Latency at ss_cold, third attempt: the calibrated code

With the precharge, the reset released after the package ring and the
centred filter drops, the whole circuit calibrates to code 8 at ss_cold
(calibration and trip benches) instead of code 3, where Vsw had been above
40 mV. The latency bench then reads 2.17 ns at burst phase 0 and 2.59 ns at
phase 4 (schematic, one run a phase at ss_cold), against 9.61 ns before, so
the first overshoot of the burst is now caught. The shorter line and equal
sampler thresholds that the second attempt proposed were not needed for this
row.

## Release read as an overshoot under a 40 mA step

A 40 mA load step (49 mA in all) with 100 ps edges on the bench package
locked DAMP on at tt: 20 decisions after the step, 5 in the last 200 ns, the
segments never came back and VDL minus CDL peaked 34 mV above its quiet value
(40 mA step bench, schematic, the landed driver and logic). Each release,
one segment to two first, lifted the rail faster than the 10 MHz CDL filter
follows. The release is now tapered in the logic (gaps of 8, 4, 2, 1, 1 and
1 rounds of 16 cycles) and in the driver (each gate pulled to the array's
threshold, then ramped through a sink sized for its segment). The same bench
reads 508.9 ns to the last segment on at tt and 502.7 ns at ff_hot, with no
decision in the last 200 ns.

## Constant-current ramps that stalled or ran out of headroom

A 12 uA sink alone left segment 0's header gate at 0.30 V against leakage at
ff_hot, short of the 10% mark (0.20 V). A mirror of a small replica of the
array now adds pull as the segment turns on. A clamp first biased two pfet
thresholds below VDD ran out of room at 1.62 V, so at ss_cold the gate
stopped 0.3 V short of the array's threshold; the replica now stops the
fast puller instead. Sinks of L = 2 um put about 20 pF on their bias behind
107 kohm, which took about 2 us to settle and gave 714 ns at tt; L = 0.5 um
sinks settle in 50 ns. The replica branches draw 1.0, 0.58 and 1.5 mA at tt,
ss_cold and ff_hot with every segment on, after a 70 uA limiter brought
ff_hot down from 3.6 mA. That standing current is not yet reduced.

## Hold latch that a release pulse could not clear at ss_cold

At ss_cold the segments never came back after the 40 mA step, nor after a
forced pulse in a kick run to 1010 ns (scratch runs, schematic): a one-cycle
release pulse could not pull `held_b` up through three stacked 1 um pfets.
They are now 3 um, which clears the latch in the scratch run and gives
516.2 ns to the last segment on after the step.

## Rebound window that caught the off edge

With the slower release, the kick bench read 8.06 mV of rebound at ff_hot,
but the peak came 3 ns after the forced pulse, from the off edge ringing, and
the rise during the return was 0.59 mV. The rebound is now taken from the
first release pulse on, which is what the row describes.

## Resized line, first attempt

A resized line and tap set was tried in the schematic and not kept: stage
switches 2.5/0.15 (pfet) and 1.5/0.15 (nfet), starving devices 8/0.25 each,
both output buffers 2/0.15 (pfet) and 1.5/0.15 (nfet), bias diode and mirror
1/0.5, the vbp decoupling 10/2, and dummies on cdl and vdl that stand for
the second buffer's input. A mismatch split on a core deck with ideal
supplies (12 seeds, sigma rising/falling) had put the stage switches at
16.6/15.8 mV, the output buffers at 15.3/4.5 mV, the arbiter at 3.1/8.0 mV
and the starving devices at 4.5/5.6 mV, and the bias copy alone at 4.2 mV.
With the new sizes the offset bench over 30 seeds at tt read a sigma of 4.5
and 4.3 mV (means 4.6 and 4.6 mV), and the two polarities sat within 1 mV on
the offset bench and within 2.3 mV after calibration. But each line drew
about 120 uA instead of 34 uA, which lowered the filtered supplies by about
95 mV, raised Vsw to 27.7 mV at tt and 29.1 mV at ff_hot (the vsw row missed
at ff_hot), slowed the line to 0.89 ns at tt and about 1.8 ns at ss_cold, and
at ss_cold a 50 mV VDL deficit put the VDL edge more than half a clock period
late, so the sampler read the previous wave as ahead and the trip bench's
offset ramp gave no value. The band bench read 40.4 and 35.4 mV at tt and
30.9 and 26.7 mV at ss_cold (part 0). At ss_cold the starving pfets sit near
weak inversion with vbp limited to about 0.3 V by the mirror's headroom, so
the next attempt keeps the line current near its old value (fingered
switches of the same area) or biases vbp from a reference that keeps the
pfets in strong inversion, and then re-centres R_step.

## Decision after wake

The sleep and wake bench saw a decision after wake at tt, ss_cold and ff_hot
(schematic). Traced runs of the same code at those corners show that it came
while the rail recovered, with the wake precharge still on (567.7 to 587.1 ns
at tt, 586.9 to 610.55 ns at ss_cold, 556.0 to 573.8 ns at ff_hot). The
precharge pfets are driven by the rail, so on a collapsed rail (about 0.55 V)
they do not hold the CDL node, and the VDL follows the returning rail through
its bypass capacitor up to 326 mV ahead of the CDL at tt. The bench counted
this decision because `precharge_n` rose for one cycle at wake, between
`sleeping` falling and `waking` rising, which opened its window 66 ns early.
At ss_cold the decision cleared only 0.02 ns before the real end of the
precharge.

The logic now holds the precharge through that cycle, and after calibration
a decision in blocks 3 and 4 of the wake wait returns the block ring to block
3, so the precharge ends at least 16 cycles after the decision falls and
`arm` still follows about 40 cycles later. With the same bench, corners and
start, `decision_after_wake` reads 0 at every corner against 1 before, and the
precharge ends at 616.9, 641.2 and 610.4 ns. The other rows of the bench moved
by at most 0.8 points.

## Filter corners, first attempt: poly sections

The CDL corner spread came from three sources. The trim moved R_CDL from 0.71
to 1.27 of mid code against a fixed C_CDL, the gate-grounded pfet moved 1.62
times between ss_cold and ff_hot (1463 against 938 ohm at code 8), and the
MIM capacitor moved 1.27 times the same way. The VDL spread was not R_step.
R_VDL's pfet makes the low-frequency gain follow the rail (+0.3 dB at
ss_cold, -0.5 dB at ff_hot), while above 10 MHz the bypass divider holds it
near -0.8 dB, and that shelf put the measured corner 26% under the pole at
ss_cold.

The first attempt made R_CDL and R_VDL res_high_po sections shorted by wide
pfet switches, took binary C_CDL sections out with the same trim bits, and set
C_VDL to 1.37 pF. The filter bench then read 9.8/9.0/9.9, 7.9/7.2/8.0 and
12.4/11.3/12.4 MHz at codes 0/8/15 and a VDL corner of 566/461/707 MHz at
tt/ss_cold/ff_hot (schematic, filter bench in a separate work tree), and the
trip bench still landed at codes 8/8/7. It was not kept, because the
specification makes each filter a programmable linear-mode MOS resistor, and
the drift argument for the poly step rests on that. With any resistor that
holds over the corners, the mid-code drop follows the line current (the
corner is I/(2 pi C drop)), so it moved to 106.8 mV at ss_cold and 135.7 mV at
ff_hot against 126.5 and 131.7 mV before.

## Filter corners, third attempt: retargeted to the resized line

The second attempt's sizes, with the filter bench's stand-in sinks set to
the resized line's current, read 6.56 MHz for the CDL at ss_cold and 937 MHz
for the VDL at ff_hot, with trim steps of 6.3 to 7.3 mV (scratch filter
bench). The product of the step spread and the corner spread stays roughly
fixed for the CDL, set by the line current's spread over the corners and by
the MIM capacitance, so the divider and the diodes only trade one spread for
the other. For the VDL, R_step and C_VDL set a floor, and R_VDL's gain below
the corner adds a shelf that a lower IR drop shrinks. The mid-code drop was
therefore lowered to about 115 mV at tt, with wider resistor sections
(88, 44, 22 and 11 um), diodes of 250/0.25, C_CDL sections of 0.98 pF a
unit, C_VDL of 1.43 pF and a 21.5 pF bypass. The stand-in sinks of the
filter bench now draw within 1.1% of a running core's current.

The larger C_CDL left vcdl 37 mV under vmid at the end of the first
precharge at ss_cold, and the first decision cleared the MSB. In the trip
bench at ss_cold this gave code 7 and a Vsw error of +10.5 mV with 24 um
precharge switches, +10.0 mV with reset and every ramp 200 ns later, and
code 8 and -3.8 mV with 72 um switches, which the attempt keeps.

On the second resized line (separate work tree, schematic) every filter row
was met with 5 to 8% to spare: the CDL corner read 10.27, 9.36 and 10.36 MHz
at codes 0, 8 and 15 at tt, 8.37, 7.59 and 8.41 MHz at ss_cold and 11.98,
10.84 and 11.98 MHz at ff_hot, and the VDL corner read 578, 440 and 737 MHz.
The trip bench landed at code 8 at every corner with Vsw errors of +1.4,
-3.8 and -0.5 mV, the trim step was 4.4, 4.0 and 5.2 mV, and the calibration
at ss_cold took 169.3 cycles at 0.32 mA. The other benches were not run on
it, and wake now charges about 53 pF of filter capacitance against 35 pF.
It is not merged, because the line under it must change again for the drawn
wire (third line attempt), which raises the current through both filters.

## Step check: the ff_hot code on a boundary

`make step-check` at commit eccade8 (schematic, records in doc/records) ran
the calibration, ripple and kick benches at 20 and 10 ps, the trip bench at
5 and 2.5 ps and the band bench at 10 and 5 ps, at tt, ss_cold and ff_hot.
Codes and figures held within 0.05 mV and 0.003 cycles everywhere except the
band bench at ff_hot, whose calibration landed at code 6 with a 10 ps limit
and at code 7 with 5 ps, which moved its 155 MHz thresholds by 2 to 7 mV. The
calibration bench gives code 6 at 20 and 10 ps and the trip bench code 7 at
5 and 2.5 ps, so at ff_hot the converged code is 7 and the whole-circuit
benches' 20 ps limit lands one code low. The pre-trim offset at ff_hot sits on
a code boundary (review finding D10), where any small error flips the last
bit; either code meets the vsw row. The resized line moves every offset, so
the check is to be repeated on it. Not fixed yet.

## Resized line, second attempt

A mismatch split by device group (schematic, tt, scratch deck) showed that
the line's offset came mostly from the stage nfet switches, whose threshold
spread at minimum size gave 6.7 and 9.5 ps of skew against about 1 ps from the
starving pfets. The nfet switch is now 0.84/0.25, the starving devices are
6/0.25 in two fingers, and the nfet starving device runs at six times the
reference so that the nfet transitions take less of the delay. A smaller
current density in the pfet diode keeps the starving pfets at low overdrive,
which raised the slope from 1.0 to 2.7 ps/mV at tt and divided every timing
mismatch by that much. Most of what remained came from the bias and its copy
on the VDL supply, whose current mismatch reads as offset across R_VDL, so
the mirror is now 1/1. Both output buffers are 1.68/1.2 with a dummy inverter
on `out`, so the two samplers' taps see equal drive and load, and R_step is
shortened to 1.58 um for the larger current of the VDL path (about 165 uA).

Compared like with like (offset bench, 10 seeds at tt, schematic) the sigma
went from 14.5/11.4 to 8.6/7.0 and then 5.4/4.7 mV, and 30 seeds gave 5.34 and
4.98 mV with all seeds valued. The two polarities sit within 1 mV on the
offset bench and within 2 mV after calibration. The trip bench lands at codes
8/8/7 with Vsw errors of -1.2, -4.3 and +5.9 mV at tt, ss_cold and ff_hot. The
band bench (part 0) reads 28.9, 28.5 and 37.6 mV, so ff_hot still misses,
because Vsw there sits near 26 mV and the 155 MHz threshold is about 1.4
times Vsw. The VDL line draws about 88 uA and takes about 0.92 ns at tt and
1.38 ns at ss_cold in a scratch deck with ideal supplies, above the plan's
0.5 and 0.8 ns.

Whole-circuit runs of this line at one corner each (schematic) met the
latency rows at ss_cold (2.14 to 2.82 ns over the eight phases), damping at
tt and ff_hot (63.1 and 63.1%), calibration at ss_cold (code 8, 0.29 mA) and
every sleep and wake row at tt, and the band bench read 26.7 mV at tt in part
1. But the band bench at ff_hot in part 1 did not finish within its 15-minute
limit, twice. A scratch copy of that deck cut to 150 ns took 109 s with 22992
time points, 2135 of them rejected, against 32 s, 16385 and 182 for the same
deck with the earlier line (both at 10 ps, one process each). A 1 fF load on
the dummy inverter's open output did not change it, so the cause is not
traced. The line is not merged until it is, and its netlists wait with the
redrawn core for the next change.

## Filter corners, second attempt: biased MOS resistor

The second attempt kept a linear-mode pfet resistor and the switched C_CDL
sections of the first. The resistor's gates sit on a poly divider below two
diode drops from the filter input, so the overdrive no longer grows with the
supply at ff_hot, and small drivers put each switched half on the same bias.
A switched capacitor section that was out at reset powered up at 0 V and
pulled vcdl down by about 120 mV when the search first brought it back, which
sent the ff_hot search to code 3, so each section also got a precharge pfet.
With the earlier line, the filter bench read 10.4/9.6/10.4,
7.75/7.05/7.63 and 12.8/11.75/12.8 MHz at codes 0/8/15 and a VDL corner of
603, 422 and 776 MHz at tt, ss_cold and ff_hot (schematic, separate work
tree), so every row was met with 0.5 to 1.5% to spare, and the trip bench
landed at codes 8/7/7. The trim step became 4.2 to 5.1 mV. It was not merged,
because the resized line raises the current through both filters by about
half, which scales the drop and the trim step and moves C_VDL's corner with
the shorter R_step, and the margins leave no room for that. A third attempt
retargets the resistor and capacitors to the resized line's current.

## Resized line, third attempt: the drawn wire

The drawn core puts about 3.5 fF of wire on every stage output and 16 to
24 fF on every buffer output, and its extracted lines stall at ss_cold (see
"First layout of the core"). Scratch copies of the offset bench at ss_cold,
stopped at 100 ns, with 4 fF added on each stage output and 25 fF on each
buffer output of the schematic line, showed the mechanism. Each starved
stage rises about 230 ps slower than it falls, so every other stage's high
pulse lasts only about 0.58 ns of the 0.81 ns half period. The wire slows
the starved rising edge until it no longer completes inside that pulse.
The switched wire charge also doubles the line current, from 88 to about
155 uA, which pulls vcdl from 1.54 to 1.44 V through R_CDL and cuts the
switches' overdrive further. With the filtered supplies forced to 1.46 V the
second attempt's line still stalled, so the droop is not the only cause.

Twice the starving current at the same current density, with the mirror
at 2/1 and the pfet diode at 1.8/0.25, and buffer pfets of 3.36/0.15 ran
without pulse loss down to a forced 1.35 V, and eroded stage by stage at
1.30 V. With the present filter, vcdl fell to 1.32 V and the VDL line lost
pulses from 80 ns. With a scratch filter of one and a half times the
resistor width, the same line ran a whole offset bench and a calibration at
ss_cold (code 8, 169.3 cycles, 0.47 mA). At tt it calibrated to code 8 at
0.55 mA, and 10 seeds gave sigmas of 6.6 and 6.4 mV, but the two
polarities moved 4.5 mV apart and the falling spread read 26.3 mV against
26 mV. Each line drew about 182 uA at tt and took 1.46 ns at tt and 2.2 ns
at ss_cold, against 0.92 and 1.38 ns without the wire.

This attempt is not merged. The line must be sized together with a filter
that keeps the filtered supply above about 1.35 V at ss_cold at the higher
current, with R_step retargeted to it, and the polarity split and the
longer delay must be brought back within their budgets.

## Resized line and third filter, merged

The second resized line and the third filter attempt were merged together,
with the default solver in every bench that has a line. Before the merge
their whole-circuit benches were run on the schematic (signoff sim, one run
a bench and corner). Calibration landed on code 8 at tt and ff_hot in 169.3
cycles, with 0.40 and 0.50 mA of sensor current, and the trip bench on code
8 at every corner, which closes review case E2. The latency at ss_cold read
2.22 ns at phase 0 and 2.16 ns at phase 4, and the resonance at ss_cold
53.1% with no pulse after the burst. Sleep and wake met every row, but the
dip of the real rail at wake reads 18.7, 16.2 and 18.8 mV at tt, ss_cold and
ff_hot against 20 mV, because wake now charges about 53 pF of filter
capacitance. The band bench at ff_hot still misses, with 33.0 and 30.65 mV
at the worst phases, 3/8 and 7/8 of the clock period. In the clean-clone run
at aee4e89 the band bench read 35.3 and 33.1 mV at tt and 40.0 and 38.4 mV
at ss_cold, against 26.1 to 29.0 mV for the same line with the second
filter attempt, so the third filter trades the band at tt and ss_cold for
the filter rows. Its lower drop and larger C_CDL were not compared with the
second filter like for like on the band bench, so the cause is open.

The sleep and wake bench ran past its 30-minute time-out at every corner.
Its first 200 ns at tt took the same 50.5k to 52.0k iterations on the
earlier and the merged circuit, and the default solver cost about 15% over
KLU, so the time-out was too short for the 1225 ns run with other runs
beside it. In the clean-clone run at aee4e89 it took 2534 s at tt and the
kick bench 2141 s, so the whole-circuit time-outs now allow about 3 s of
one core per simulated nanosecond.

In the clean-clone run at aee4e89 each whole-circuit run took 19 to 27
minutes with eight runs on eight cores (resonance 1360 to 1599 s,
calibration 1166 to 1453 s, ripple 1334 to 1461 s), about a quarter longer
than in the run at a6080fa, and the whole run was headed well past two
hours. The whole-circuit benches therefore use KLU again. On their first
200 ns at tt it took the same iterations as the default solver on this line
and about 15% less time. The core-alone benches, where the stale pivot
order showed, keep the default solver. In that run the runs started in the
order of the rows that name them, and step_40ma and sleep_wake, the
longest, had not started after 77 minutes, so their rows now come first.
On the first 150 ns of that run's calibration decks KLU took 40808 against
40771 iterations at ff_hot and 30057 against 30026 at ss_cold, in 199
against 266 s and 147 against 170 s. Neither change was in that run.

## Core drawn for the merged circuit

The drawn core was updated to the merged filter resistor (250/0.25 gate
diodes drawn as 20 devices of 12.5 um, a 48.6 um fixed pfet, sections of 88,
44, 22 and 11 um) and the 72 um precharge switches. The wider gate block
first put the sinks over it and the VDL gate block over the CDL row, both
found by DRC, and both blocks are now placed from the devices' own sizes.
The core has no DRC error in KLayout or Magic, matches its schematic in
netgen (271 devices) and carries 2546 fF of wiring. With the output trims
re-derived (25 um on vdl), the extracted offsets read 7.03 and 7.68 mV at tt
against 7.06 and 7.68 mV on the schematic, and -2.99 and -4.13 mV at ff_hot
against 3.56 and 2.99 mV (extracted figures from the clean-clone run at
aee4e89, schematic ones from signoff sim of the same circuit).

At ss_cold the extracted lines now keep toggling, but the rising sampler's
output `onr` swings only to about 0.9 V and the split's pass-gate output to
0.4 to 1.0 V, against 14 to 15 fF and about 7 fF of wire, so the rising
latch is set from the start and the offset bench gives no value. Routing
the samplers' inputs for equal loads by construction, with or without a
supply track between clock and data, moved the tt offsets 10 to 28 mV
further from the schematic, because the wire inside the split and the
StrongARM sets the shift. Stronger precharge and pass-gate devices, or a
more compact split and StrongARM, are the fix still to be tried.

## Step limit of the core-alone benches

The trip bench at 5 ps at ff_hot ran past its 20-minute time-out on the
merged line with other runs beside it. At 10 ps the trip bench held code 8
at every corner and moved Vsw by 0.034, 0.011 and 0.027 mV at tt, ss_cold
and ff_hot against 5 ps, and the offset bench moved each offset by at most
0.029 mV (signoff sim of the merged circuit at each limit, the ff_hot run at
5 ps finished outside signoff without a time-out). Both benches now run at
10 ps, which takes about 0.56 of the time at 5 ps.

## Planted bench past its time-out

In the clean-clone run at aee4e89 the planted bench gave no value at any
corner, because its two 245 ns runs at the natural time step went past the
10-minute time-out with the default solver and nine other runs beside them.
ngspice on the same generated decks, outside signoff, took 651 s at tt and
708 s at ff_hot and read -24.81 and -24.80 mV, within the row. The time-out
is now 25 minutes.

## Extracted core at ss_cold: the split's delay

The earlier reason for the missing ss_cold value on the extracted core (weak
StrongARM precharge against the wire) was not the cause. Compared like with
like (the offset deck of the clean-clone run at 8bfb3f8 cut to 90 ns, ss_cold,
code 8, the same start, once on the extracted core and once on the
schematic, outside signoff), the rising-wave split takes 590 ps from the VDL
line output's rising edge to its rising output `vdlp` on the extracted core
against 160 ps on the schematic, and 430 ps against 150 ps to `vdln`. Its
first inverter alone takes 290 ps against 110 ps, because its 0.42 um nfet
drives the wire of `n1` and, through the held-on pass gate, that of `vdln`.
The CDL output clocks the StrongARM directly, so the extra 430 ps lands on
the data side only. At about 3 ps/mV that is over 100 mV, far outside the
offset ramp of +-60 mV and the trim range, so the rising latch is set from
the start and the bench gives no value. At tt and ff_hot the same wire costs
less, and the output trims re-centred it there.

Attempt: matched clock split. The CDL outputs were given a split of their
own in front of each StrongARM's clock, with dummy gates so that both splits
of a sampler drive equal loads, and the line outputs' dummy loads were
removed (separate work tree, schematic). The offset bench read -39.47 and
-39.02 mV at tt and -32.73 and -33.60 mV at ss_cold (signoff sim, schematic)
against 7.06/7.68 and 12.32/11.51 mV before. The split delay now cancels,
but the StrongARM decides some time after its clock starts to rise, and the
old split on the data side had balanced that, so the threshold moved by
about -45 mV, outside the trim range, and the spread between corners did not
shrink (6.7 mV against 5.3 mV). Not kept. What is left to try: re-centre the
matched splits with a load on the data split's outputs that scales with the
StrongARM's aperture, or a split drawn compact enough that its wire stays
near the schematic's.

## Band at 155 MHz: four samples a period

The band row (the higher of the two samplers at most 30 mV at 155 MHz) has
missed on every line so far: 44.5, 37.7 and 51 mV on the earlier line; 28.9,
28.5 and 37.6 mV on the second resized line with the second filter; 35.3,
40.0 and 33.0 mV (part 0) on the merged line and third filter, at tt,
ss_cold and ff_hot (band bench, schematic; the last from the clean-clone run
at aee4e89). Each sampler decides once per clock period, and 620 MHz is four
times 155 MHz, so at the worst phase its four samples a period sit 45 degrees
either side of the peak and see 0.707 of the amplitude. Even with a response
at 155 MHz equal to the one at DC, the row then needs Vsw below 30 x 0.707 =
21.2 mV at every corner; with Vsw at the specification's 20 mV the bound
alone is 28.3 mV. In that run Vsw was 22.2, 21.0 and 19.7 mV, and the band bench read 1.59,
1.91 and 1.68 times Vsw, so besides the sampling bound of 1.41 the lines and
filters lose a factor of 1.12, 1.35 and 1.19 at 155 MHz against DC, most at
ss_cold, where review case C3 found the slope toward a trip lower at 155 MHz
than for a slow ramp. The row can only be met with Vsw below its 20 mV centre
(a shorter R_step, within the vsw row's -8 mV, with the ripple and kick rows
run again) or with a response at 155 MHz that is flat within 6% at every
corner. Neither was tried. The row came from a wrong bound, and it was
removed (design review, case G4): the latency row's eight phases at ss_cold
hold what it was meant to guard, and the band bench now runs outside CI as
`make band`.

## Fault patch left on the old step

The clean-clone run at 8bfb3f8 met or listed every row, but signoff failed
the faults check, because the step-resistor fault's patch still carried the
earlier step's length (l=2.3) and no longer applied to the merged step
(l=1.58). The merge at aee4e89 changed the step without the patch. The patch
now carries the merged step's lines and the same slip, the width 2.85 um for
5.73 um, which doubles the step from 162 to 323 ohm at tt.

## Offset spread at ss_cold

`make mismatch-corners` (commit cb7796a, the same circuit as 8bfb3f8,
schematic, 30 seeds a corner) read the rising-wave pre-trim offset at
ss_cold at a mean of 11.63 mV and a sigma of 4.93 mV, so mean plus 3 sigma
is 26.43 mV, 0.43 mV over the 26 mV that codes 1 to 14 null. The falling
wave reads 25.85 mV there, and ff_hot holds both (means 2.93 and 3.48 mV,
sigmas 4.62 and 3.69 mV). The spread is close to the 4.63 and 4.19 mV at tt;
what differs is the systematic offset, 11.6 mV at ss_cold against 7.2 mV at
tt on the same bench and seeds. Its cause is not traced: the matched clock
split tried above did not narrow the gap between tt and ss_cold on the
schematic (6.7 against 5.3 mV at mid code, seed-free runs). Not mended yet.

## Hold latches found set at the operating point

The clean-clone run at f5106ea, the first with every whole-circuit bench
started at the operating point, read the sleep and wake bench's damping at
51.8, 30.2 and 62.2% at tt, ss_cold and ff_hot, against 60.0, 46.5 and 60.6%
with the ramped start at 8bfb3f8. The row held, but its reference had moved.
That run's generated deck at ss_cold (code 8), rerun outside signoff with two
more vectors saved, read the reference burst at 163.5 mV p-p from the
operating point and 212.8 mV with the earlier 5 ns ramp and 100 ns wait, and
the burst after wake at 118.1 and 118.2 mV. At the operating point the
logic's outputs are still low, so the release lines are low and each hold
latch may take either state: ngspice found them set, `damp` high. The
logic, in reset, drove the release lines high about 3 ns later, and the
segments then ramped on through their slow sinks (the first over about 220
ns), so the reference burst at 9.7 ns met a partly open array that damped
it. A real power-up holds the release lines high throughout, so every
latch is clear and every segment fully on at reset release. The hold latches
are now cleared by an `.ic` of the operating point, beside the MSB section
of C_CDL, in `benches/power_up.spice`, which every whole-circuit bench
includes. The same bench at ss_cold (signoff sim) then read the reference at
222.8 mV, the burst after wake at 114.0 mV and the damping at 48.8%.

## Drawn core in the whole circuit

Whole-circuit runs with the extracted oradet_core in place of the schematic
one (the specification's bench package, oradet_ctrl through d_cosim from
reset, the benches' operating-point start), made outside the project's
benches and not recorded in it, showed three failures that the core's own
configuration does not see, since it reads only the mid-code offset with the
step bypassed.

At ss_cold the rising sampler's latch is set from power-up, so the search
ends at code 0, `arm` rises at `done` and the seven dynamic segments stay off
for the rest of the run: the circuit does not damp, and seven eighths of the
sleep array stay off, through ripple, sleep and wake too. The offset deck
traces the same latch to the split's delay (extracted core at ss_cold,
above).

At tt and ff_hot, and at ss with 1.98 V and 105 C, the drawn core calibrates,
but its Vsw lies more than 8 mV above 20 mV, while its mid-code offsets agree
with the schematic. Cause, compared at tt and code 8 with the step in and
the 620 MHz clock: the drawn lines draw more current than the schematic's,
and the step (I x R_step) and the trim step grow with that current.

With the drawn core the whole circuit damps far less than the schematic
does, though still inside the damping row at tt and ff_hot in those runs,
and at tt, after a start with the supply settled and a long reset, the
decision is high at `done` on a quiet rail, so the first DAMP event holds
seven segments off through the whole release and the quiet_after_done row
fails.

Not mended yet; the benches still simulate the schematic core
(`extracted_core` in `signoff/pending`).

## Sensor ground read as ngspice's ground

ngspice reads every node named gnd as node 0, inside a subcircuit too (a
three-resistor scratch deck in ngspice 45 put a subcircuit's gnd at 0 V).
oradet_analog names the sensor's local ground gnd: that net joins the VSSV
pins of oradet_core and oradet_cfilt and Cwclk, and Rwgnd ties it to VSSV.
The whole-circuit benches put VSS at node 0, so in every whole-circuit run
the sensor sits on VSS and Rwgnd's 0.2 ohm shunts the footer array, which
the netlist does not mean. Whole-circuit runs with only that net renamed,
made outside the project's benches and not recorded in it, read the damping
lower at tt and ss_cold, still inside the damping row, with no pulse after
the burst. Not mended yet: the fix is a local name for the net, and every
whole-circuit figure then has to be run again.
