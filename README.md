# ORADET

ORADET is resonant supply-noise damping IP for a power-gated core in SKY130 at
1.8 V. A delay-line supply sensor watches the gated domain's virtual rails, and
while package-resonance overshoot lasts it switches off seven of the eight
header and footer sleep-transistor segments. The added series resistance
damps the package LC tank, and the segments return one at a time once the
overshoot has stopped, so the core keeps the full array and its small IR drop
the rest of the time. The trip threshold Vsw is set by a start-up calibration
and a 20 mV poly step, not by device matching.

![Virtual rail under a 155 MHz burst, with and without damping](doc/resonance_tt.png)

The plot is from the resonance bench at tt on the schematic (`make sim`).

## Block diagram

```
 vdd --2 nH, 0.05 ohm--+-- VDD (real rail, 100 pF) ---------------------------+
                       |                                                      |
                 oradet_header  8 pfet segments, 1 static              oradet_driver (VDD/VSS)
                       |                                                 ^  hold latch per segment,
 VDDV -----------------+---- 430 pF, 200 ohm load                        |  fast off, slow gate ramp on
   |                                                                     |
   +- vin_vdl - R_VDL (code 7) || 22 pF -- R_step (bypassed in search) --+- 1.4 pF -> VDL +
   |                                                                                      +-> arbiter -> decision --> driver
   +- vin_cdl - R_CDL (4-bit trim) --------------------------------------+- 22 pF -> CDL -+   2 StrongARM, 2 latches, OR
                                                                                           |
 clk 620 MHz ------------------- launches both lines; clocks oradet_ctrl ----------------> oradet_ctrl (SystemVerilog)
 VSSV -----------------+                                                  trim, step_on, arm, release[6:0], done
                 oradet_footer  8 nfet segments, 1 static
 VSS (ground) ---------+
```

Both 12-stage current-starved lines run from their own filtered copy of
VDDV - VSSV. The constant-delay line (CDL) sees a 10 MHz low-pass copy, the
variable-delay line (VDL) a copy that follows the rail above 10 MHz. When
the rail rises more than Vsw above its recent mean, the VDL overtakes the
CDL and a StrongARM sampler sets its latch. `decision` is the OR of the rising-
and falling-edge samplers.

## Results

Figures are from `signoff run signoff/oradet.toml` on the schematic
(transistors with estimated wire loads), run by `.ci/run` in a clean clone
with an empty HOME on 2026-12-25 at commit b01838a, with nothing else running
on the machine. `make test` took 25.4 minutes on eight cores and 193.7
minutes of CPU time, and both configurations ended SIGNOFF OPEN on the
pending items alone. The same `.ci/run` at 6bc41c6, which changed documents
and `signoff/pending` only, and at e916ecb, which added comments to the
offset deck, read every value the same in 25.6 and 25.8 minutes and 191.7
and 194.4 minutes of CPU time. The latest such run, at ad08f1e, which
changed documents and `signoff/pending` only, took 28.5 minutes on eight
cores and 214.5 minutes of CPU time and ended SIGNOFF OPEN on the pending
items alone in both configurations; its figures were not read, because its
report was not kept. The binding limits are the specification's; the other
rows are the project's own. Rows that miss are listed in `signoff/pending`
with their reasons.

In these runs ngspice reads the net gnd inside oradet_analog as ground. The
sensor core and its capacitors therefore sit on VSS, and Rwgnd shunts the
footer array. With that net kept local, as the netlist means it, the damping
reads lower (whole-circuit runs made outside the project's benches and not
recorded in it; `doc/failures.md`, sensor ground read as ngspice's ground).

The drawn core is checked in its own configuration (below) but is not yet
what these benches simulate, so the vsw and latency rows, which name the
extracted sensor, are judged on the schematic. With the drawn core the whole
circuit damps far less than these figures show and draws more sensor
current. At tt, after a long reset, the end of calibration can set DAMP once
on a quiet rail, and the quiet_after_done row then fails. These statements
come from whole-circuit runs with the drawn core that were made outside the
project's benches and are not recorded in it.

Every bench now starts at the operating point (Operation, below). Against
the ramped start of the clean-clone run at 8bfb3f8, every calibrating bench
landed on the same code, 8, with `done` 169.27 to 169.28 cycles after reset
release, at every corner. The figures that moved by more than one step of
their last printed digit are the sleep and wake bench's damping (60.0, 46.5
and 60.6% at 8bfb3f8, whose reference burst came 100 ns after a 5 ns supply
ramp; `doc/failures.md`, hold latches found set at the operating point), the
wake dip at tt (19.0 mV), the planted offset at ff_hot (-24.81 mV) and the
offset spread, whose deck was shortened (means 7.16 and 7.21 mV, sigmas 4.63
and 4.19 mV). The step rows are new: the step-resistor fault now moves them
instead of the trip bench's Vsw.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| damping, main_function_typical | resonance.reduction_pct (%) | at least 20 | 62.8 | 53.1 | 62.9 | met |
| (reference) | resonance.pp_adaptive_mv / pp_forced_mv | | 93.0 / 249.7 | 106.2 / 226.2 | 95.8 / 258.3 | |
| loop_stability | resonance.pulses_after_stop | at most 0 | 0 | 0 | 0 | met |
| vsw | trip.vsw_error_mv | -8 to 8 | 2.21 | 0.99 | -0.33 | met on the schematic, fails on the drawn core at every corner |
| offset_pre | trip.offset_pre_mv | reported | 6.91 | 11.65 | 2.81 | |
| step_size_rise, step_size_fall | offset.step_rise_mv, step_fall_mv at mid code (mV) | 12 to 22.5 | 18.27, 17.03 | 15.19, 15.17 | 18.59, 19.96 | met |
| code_centred_trip | trip.trim_code | 6 to 9 | 8 | 8 | 8 | met |
| code_centred_system | calibration.trim_code | 6 to 9 | 8 | 8 | 8 | met |
| latency, latency_phases | latency.latency_ns, phases 0 to 7 | at most 4 (ss_cold) | | 2.21, 2.69, 2.48, 2.29, 2.17, 2.78, 2.56, 2.37 | | met on the schematic |
| kick_quiet, kick_rebound | kick.pulses_after_kick, rebound_mv | 0, at most 8 mV | 0, 0.22 | 0, 0.05 | 0, 0.53 | met |
| ripple | ripple.damp_pulses | at most 0 | 0 | 0 | 0 | met |
| calibration | calibration.cal_cycles | at most 176 | 169.28 | 169.28 | 169.27 | met |
| sensor_current | calibration.sensor_ma (mA) | at most 1.0 (tt) | 0.40 | 0.32 | 0.50 | met |
| quiet_after_done | calibration.pulses_after_done | at most 0 | 0 | 0 | 0 | met |
| wake_vdd_dip, wake_damping | sleep_wake.vdd_dip_mv, reduction_pct | at most 20 mV, at least 20% | 18.8, 61.7 | 15.9, 48.8 | 18.8, 62.2 | met |
| wake_rail_rise, wake_trim_kept, wake_done_kept, wake_quiet | sleep_wake | at most 20 mV, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | met |
| driver_off | driver.off_ns | at most 0.9 | 0.51 | 0.67 | 0.45 | met |
| off_edge_charge, release_charge | driver.q_off_pc, q_on_pc (pC) | at most 4 | -0.09, 0.60 | -0.13, 0.81 | -0.29, 0.67 | met |
| filter rows | filter.cdl_mhz_code0/8/15, vdl_mhz | 7 to 13 MHz, 420 to 780 MHz | 10.27, 9.36, 10.36, 578 | 8.37, 7.59, 8.41, 440 | 11.98, 10.84, 11.98, 737 | met |
| offset spread | offset.offset_rise_mv, offset_fall_mv, 30 seeds | mean and 3 sigma within 26 mV | mean 7.27, 7.49, sigma 4.59, 4.14 | | | met |
| damping_phase_b, loop_stability_phase_b | resonance.reduction_pct, pulses_after_stop, second phase | at least 20, at most 0 | 62.7, 0 | 57.9, 0 | 62.8, 0 | met |
| step_recovery, step_quiet | step_40ma.segments_on_ns, late_decisions | at most 600 ns, 0 | 508.1, 0 | 517.7, 0 | 503.7, 0 | met |
| planted_offset | planted.planted_offset_mv | -27 to -23 | -25.24 | -24.77 | -24.87 | met |
| vsw_3sigma, model_trip | trim_model, model | | | | | not built, pending |
| logic_bench, logic_reset | logic | | | | | not built, pending |
| flow_setup, flow_hold, flow_drc | flow | | | | | not built, pending |

`make step-check` (doc/records/step-check.md, step-check-trip.md,
step-check-offset.md and step-check-band.md, schematic, commit 205b7e8 with
the operating-point start) ran the calibration, ripple and kick benches at
20 and 10 ps and the trip, offset and band benches at 10 and 5 ps, at tt,
ss_cold and ff_hot. Every run calibrated to code 8, `done` came 169.27 to
169.28 cycles after reset release, no pulse count changed, and no threshold,
step or rebound moved by more than 0.06 mV (the sensor current by at most
1.1 uA). The records' headers read 205b7e8-dirty because the target rewrote
its own tracked record before it read the commit; the Makefile now reads the
commit when make starts.

`make band` (doc/records/band.md and `doc/band_threshold.png`, schematic,
commit 205b7e8) ran the band bench outside CI at every corner, code 8
everywhere. The two samplers' thresholds for a slowly growing rail sine
read 22.4 to 29.3 mV from 20 to 100 MHz, 28.8 to 40.0 mV at 155 MHz (worst
of eight phases, where four samples a period see at most 0.707 of the
amplitude), 26.0 to 41.3 mV at 300 MHz and 39.2 to 107.3 mV at 600 MHz,
across tt, ss_cold and ff_hot. There is no band row (design review, G4).

`make temperature-drift` (doc/records/temperature-drift.md, schematic, tt
process, 1.8 V, commit 2d231a9, the same circuit as 8bfb3f8) calibrated to
code 9 at -40 C with Vsw 21.29 mV and read 18.55 mV at 105 C with that code,
and calibrated to code 8 at 105 C with Vsw 20.52 mV and read 25.59 mV at -40
C, so Vsw stays inside the vsw row's 12 to 28 mV both ways. The calibration
figure comes from the trip bench and the read from the offset bench with the
code pinned; the two benches were not compared at one temperature.

`make crossings` (doc/records/crossings.md, schematic, commit a2a1376, the
same circuit as 8bfb3f8) ran the offset, filter and driver benches at four
crossings of the ranges: ss at -40 C with 1.98 V, ff at 105 C with 1.62 V, ss
with the passives low and ff with the passives high. Every row held: offsets
2.6 to 12.5 mV, CDL corners 8.6 to 11.2 MHz, VDL corners 449 to 718 MHz,
driver off time 0.45 to 0.67 ns and off-edge and release charge within -0.32
to 0.72 pC.

`make mismatch-corners` (doc/records/mismatch-corners.md, schematic, commit
cb7796a, the same circuit as 8bfb3f8) ran the offset bench's 30 seeds at
ss_cold and ff_hot. At ff_hot both polarities hold (mean plus 3 sigma 16.79
and 14.54 mV, means 2.93 and 3.48 mV). At ss_cold the falling wave holds with
25.85 mV, but the rising wave reads 26.43 mV, 0.43 mV outside the 26 mV that
codes 1 to 14 null, because its mean sits at 11.63 mV against 7.16 mV at tt;
this is pending. The seed with the largest rise-to-fall difference is seed
12 at ss_cold (13.78 mV); the latency run at that seed is not built yet.

The drawn core (`signoff run signoff/oradet_core.toml`, in the clean-clone
run at b01838a) has no DRC error in KLayout or Magic, matches its schematic
in netgen, and the planted missing via is caught. Its pre-trim offsets from
the offset bench are below (rising and falling, in mV), the extracted ones
from that run and the schematic ones from `signoff sim
signoff/oradet_core.toml offset --schematic` at each corner, run outside CI
at 205b7e8, whose core and offset deck are those of b01838a. The output trims in `layout/oradet_core.tcl` were set on the
earlier, longer offset deck so that the extracted thresholds matched the
schematic at tt (7.03 and 7.68 mV extracted against 7.06 and 7.68 mV, in the
clean-clone run at aee4e89). On the shortened deck, which starts at the
operating point with reset held, the two read 1.5 mV apart at tt; that is
not traced yet, and it comes with the drawn core in every bench.

| corner | extracted | schematic |
|---|---|---|
| tt | 8.54 / 9.14 | 7.06 / 7.66 |
| ff_hot | -3.21 / -4.21 | 0.45 / 1.10 |
| ss_cold | no value | 12.29 / 11.49 |

At ss_cold the extracted core gives no value. At ss_cold the drawn core's
rising latch is set from power-up, so in the whole circuit the search ends
at code 0 and the seven dynamic segments stay off. The circuit then does not
damp, and seven eighths of the sleep array stay off. On the offset deck,
where the same latch is set from the start, the cause was traced to the
drawn core's split, the stage that turns each VDL output into the sampler's
complementary data pair: it takes 590 ps from the line output to its rising
output against 160 ps on the schematic, because its small devices drive
their wire, while the CDL output clocks the StrongARM directly. That extra
delay is worth over 100 mV of threshold, outside the
offset ramp and the trim range (offset deck cut to 90 ns at ss_cold, run on
the extracted core and on the schematic outside signoff; `doc/failures.md`,
extracted core at ss_cold). This is pending.

At tt and ff_hot, and at ss with 1.98 V and 105 C, the drawn core
calibrates, but its Vsw lies more than 8 mV above 20 mV. Its lines draw
more current than the schematic's, and the step grows with that current.
Its mid-code offsets agree with the schematic. This and the whole-circuit
behaviour at ss_cold above come from whole-circuit runs with the drawn core
that were made outside the project's benches and are not recorded in it
(`doc/failures.md`, drawn core in the whole circuit). This is pending
(`extracted_core` in `signoff/pending`).

## Blocks

| cell | file | contents |
|---|---|---|
| `oradet_line` | `spice/oradet_line.spice` | 12 current-starved inverters and two output buffers |
| `oradet_bias` | `spice/oradet_bias.spice` | poly reference into an nfet diode, mirrored into a pfet diode on the CDL supply |
| `oradet_rfilt` | `spice/oradet_rfilt.spice` | linear-mode pfet resistor with its gates on a diode-referenced divider, about 490 to 940 ohm in 16 equal steps at tt |
| `oradet_rstep` | `spice/oradet_rstep.spice` | 145 ohm res_high_po step with a pfet bypass |
| `oradet_cfilt` | `spice/oradet_cfilt.spice` | cap_mim_m3_1: C_CDL 15.1 pF and four binary sections switched out with the trim (22 pF at mid code), C_VDL 1.4 pF, 21.5 pF across R_VDL |
| `oradet_arbiter` | `spice/oradet_arbiter.spice` | two splits, two StrongARM samplers, two NOR latches behind low-threshold inverters, OR |
| `oradet_driver` | `spice/oradet_driver.spice` | hold latches, tapered gate drivers, and half-size dummy segments that cancel the arrays' gate charge |
| `oradet_header`, `oradet_footer` | `spice/oradet_header.spice`, `spice/oradet_footer.spice` | 8 segments of 1.6 ohm each |
| `oradet_core` | `spice/oradet_core.spice` | lines, filter resistors, precharge switches, step, sinks, bias and its copy on the VDL supply, arbiter; drawn in `layout/oradet_core.tcl` |
| `oradet_analog` | `spice/oradet_analog.spice` | every analog block and the wire loads |
| `oradet_ctrl` | `rtl/oradet_ctrl.sv` | calibration search and release sequencer |

## Ports of oradet_analog

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | real rails, always on |
| VDDV, VSSV | supply | virtual rails of the gated domain |
| clk | input | 620 MHz clock, launches both lines |
| trim0 to trim3 | input | R_CDL code from `oradet_ctrl` |
| step_on | input | high puts R_step in the VDL path |
| arm | input | high lets `decision` set the hold latches |
| release0 to release6 | input | a pulse clears one hold latch |
| damp_en | input | low keeps `decision` from setting the latches (reference mode) |
| sleep | input | high turns every segment off |
| precharge_n | input | low holds both filter nodes at the rail |
| decision | output | VDL ahead of CDL, OR of the two sampler latches |
| damp | output | high while any dynamic segment is held off |

## Operation

Power the supply up and keep reset low until the supply has settled. A
supply that ramps over microseconds leaves the filters settled at reset
release. A ramp of a few nanoseconds rings the 2 nH package against the decap
by a few hundred millivolts, and a search that starts on that ring reads it
as an overshoot, so after such a ramp keep reset low for at least 100 ns
(`doc/failures.md`, package ring at power-up).

The benches start as the circuit starts in use. The supply is at its DC
value from time zero and ngspice finds the operating point from the state
that a power-up leaves (`benches/power_up.spice`, an `.ic` on the operating
point, not `uic`): the MSB section of C_CDL at 0 V behind its two off pfets,
and every hold latch clear with its segment fully on, because reset holds the
release lines high through a power-up. Reset is released after
six clock cycles (9.68 ns). Every
bench that starts this way checks its ngspice log and fails when the
operating point fell back to a transient start. Sleep and wake still
collapse the rail within the run.

After reset release, `oradet_ctrl` holds every segment on and runs a binary
search on the 4-bit R_CDL trim, 40 cycles a step, with the step bypassed. For
the first 16 cycles `precharge_n` holds both filter nodes at the rail, so the
search starts on filters that decay together with equal time constants
rather than charging from 0 V. A higher code makes the CDL slower, and the
search keeps the largest code at which the VDL is not ahead. It then switches
R_step into the VDL path, waits 8 cycles and raises `arm` and `done`, about
169 cycles after reset release. The search runs only while the domain is
awake.

A decision while armed sets the hold latches of all seven dynamic segments at
once. The logic waits for 16 quiet cycles and then releases the segments one
at a time, with tapered gaps of 128, 64, 32, 16, 16 and 16 cycles, about
465 ns from the first pulse to the last. Each segment's gates are pulled
quickly to the array's threshold and then ramped on through a sink sized for
that segment, slowest for the first (about 220 ns), so the rail rises slowly
enough that the sensor does not read a release as an overshoot, even after a
40 mA load step. `arm` is low only while every segment is held off, so a new
decision during the release switches them all off again and restarts the
sequence from the first segment. The driver's `damp` output is synchronised into the logic too, so a
decision pulse too short for the synchroniser still starts the release.

In sleep every segment is off, the filters are precharged and `decision` is
ignored. On wake the static segments ramp on over about 40 ns, the precharge
holds from sleep through at least the first 40 of the 64 wake cycles, and the
dynamic segments follow through the release sequence. While the rail recovers
from sleep the VDL runs ahead of the CDL, so a decision in wake cycles 24 to
40 (after calibration) holds the precharge until 16 cycles after it falls. The trim code and `done` are kept. To read the
pre-trim offset, hold reset: the code returns to 8 with the step bypassed and
the precharge off.

## Testbenches

Benches are plain ngspice decks under `benches/`, configured in
`signoff/oradet.toml`. Every whole-circuit bench runs `oradet_ctrl` through
d_cosim with Icarus from reset, so the logic acts in the run. Waveform
figures are measured by `benches/measure.py`, whose tests run on synthetic
records in `tests/cases/` (written by `tests/make_cases.py`).

| bench | what it runs |
|---|---|
| resonance | calibration, a 20 mA p-p 155 MHz burst for 80 ns at two clock phases with a full release after each, then the same burst with damp_en low |
| calibration | quiet supply, reset to `done`, then 200 cycles |
| trip | core alone, started as the whole circuit: calibration by the logic, a slow ramp of `vin_vdl` through each sampler's threshold, then reset and a ramp through the pre-trim offset at mid code |
| offset | core alone at mid code with the step bypassed: each sampler's pre-trim offset (30 seeds at tt) |
| band | outside CI (`make band`, `sweeps/band.toml`): core alone, calibrated by the logic, the amplitude of a slowly growing sine that sets each sampler, against frequency at every corner |
| filter | core alone, AC: CDL corner at codes 0, 8 and 15, VDL corner with the step in and bypassed |
| planted | core alone: a 25 mV source behind the VDL input must read as a -25 mV offset |
| latency | ss_cold: calibration, then the burst at one of eight phases an eighth of a clock period apart, one run a phase |
| ripple | calibration, then 4 MHz 30 mV p-p on the supply for 200 cycles |
| kick | calibration, then one forced DAMP pulse on a quiet rail |
| sleep_wake | a burst with damping blocked, calibration, 100 ns of sleep, wake, the release, then the burst with damping |
| driver | driver and sleep arrays with the package: off time, on resistance, release and off-edge charge, wake |
| step_40ma | calibration, then a 40 mA load step with 100 ps edges: time until every segment is back on, decisions in the last 200 ns |
| ctrl_rtl | the Icarus bench of `oradet_ctrl` (`make ctrl-bench`) |

Every bench that judges the sensor's decisions takes its transient step
limit from the parameter `tmax` (20 ps whole-circuit, 10 ps core alone), and
`make step-check` reruns them at half of it.

Three planted faults are `[[fault]]` entries with patches in `tests/faults/`:
a search step one block too long (row ctrl_cases), the step resistor
drawn at half its width (row step_size_rise, read at a pinned code on the
offset deck), and a missing via in the drawn core (LVS
of `signoff/oradet_core.toml`).

## Setting up

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus
Verilog, Verilator, Magic, Netgen, KLayout, Python 3, and `signoff`, the
project's sign-off tool. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | whole-circuit resonance at tt and the plot `doc/resonance_tt.png` |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in `signoff/` |
| `make ctrl-bench` | the Icarus bench of the control logic |
| `make layout` | the sensor core's layout into `build/layout/` (`make layout-png` redraws its picture) |
| `make step-check` | the deciding benches at half their step limit, recorded in `doc/records/` |
| `make band` | the band bench at every corner, recorded, and the plot `doc/band_threshold.png` |
| `make mismatch-corners` | the offset bench's 30 seeds at ss_cold and ff_hot, recorded |
| `make crossings` | the shortest block benches at the crossings of the ranges (`sweeps/crossings.toml`), recorded |
| `make temperature-drift` | calibration at one end of the temperature range and Vsw at the other, recorded |

Both `make sim` and `make test` first install the Python packages in
`requirements.txt`.
`.ci/run` installs what it uses, runs `make test` and prints the open items.

## Documents

`doc/design_review.rst` keeps the review findings and what covers each,
and `doc/failures.md` keeps each design failure met so far with its cause
and fix.
