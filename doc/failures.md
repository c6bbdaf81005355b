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
gives about 0.28 s/ns with the same latch decisions in a 150 ns comparison.
The whole-circuit benches use 40 ps. The core-only benches (trip, planted)
keep 5 ps because their figures are thresholds of a few millivolts.

## Charge on the virtual rails at the off edge

Switching seven segments off at once puts about 15 pC on the virtual rails at
tt (11 pC at ss_cold, 19 pC at ff_hot), against the 4 pC budget. The charge
comes from the overlap and channel charge of the sleep arrays, not from the
driver. A compensating capacitor from each header gate to VSSV and each
footer gate to VDDV (about 8 pF in all) would cancel most of it. It is not
built yet and stands in the pending list.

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

To find why the first overshoot is missed, `make hf-threshold` drives the
core alone at ss_cold (code 3, step in) with 30 ns bursts of a 155 MHz sine
on both filter inputs. Neither sampler trips at 30, 40 or 50 mV amplitude,
and both trip at 60 mV (schematic, `benches/hf_threshold.spice`). The
threshold the same core shows to a slow ramp is 23 mV. At 155 MHz the sensor
therefore needs about 2.5 times its DC threshold, and the first overshoot of
the burst (40 mV) stays below it. A scratch deck of the same core, not kept in the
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
