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
   +- vin_vdl - R_VDL (code 5) || 20 pF -- R_step (bypassed in search) --+- 1 pF -> VDL --+
   |                                                                                      +-> arbiter -> decision --> driver
   +- vin_cdl - R_CDL (4-bit trim) --------------------------------------+- 16 pF -> CDL -+   2 StrongARM, 2 latches, OR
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
(transistors, with estimated wire loads; no block is drawn yet), run on
2026-12-23. The limits are the specification's. Rows that miss are listed in
`signoff/pending` with their reasons.

RESULTS_TABLE

## Blocks

| cell | file | contents |
|---|---|---|
| `oradet_line` | `spice/oradet_line.spice` | 12 current-starved inverters and two output buffers |
| `oradet_bias` | `spice/oradet_bias.spice` | poly reference into an nfet diode, mirrored into a pfet diode on the CDL supply |
| `oradet_rfilt` | `spice/oradet_rfilt.spice` | linear-mode pfet resistor, about 800 to 1400 ohm in 16 equal steps |
| `oradet_rstep` | `spice/oradet_rstep.spice` | 203 ohm res_high_po step with a pfet bypass |
| `oradet_cfilt` | `spice/oradet_cfilt.spice` | cap_mim_m3_1: C_CDL 16 pF, C_VDL 1 pF, 20 pF across R_VDL |
| `oradet_arbiter` | `spice/oradet_arbiter.spice` | two StrongARM samplers, NAND latches, OR |
| `oradet_driver` | `spice/oradet_driver.spice` | hold latches and tapered gate drivers |
| `oradet_header`, `oradet_footer` | `spice/oradet_header.spice`, `spice/oradet_footer.spice` | 8 segments of 1.6 ohm each |
| `oradet_core` | `spice/oradet_core.spice` | lines, filter resistors, step, sinks, bias, arbiter |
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
| decision | output | VDL ahead of CDL, OR of the two sampler latches |
| damp | output | high while any dynamic segment is held off |

## Operation

After reset release, `oradet_ctrl` holds every segment on and runs a binary
search on the 4-bit R_CDL trim, 40 cycles a step, with the step bypassed. A
higher code makes the CDL slower, and the search keeps the largest code at
which the VDL is not ahead. It then switches R_step into the VDL path, waits 8
cycles and raises `arm` and `done`, 170 cycles after reset. The search runs
only while the domain is awake.

A decision while armed sets the hold latches of all seven dynamic segments at
once. The logic waits for 16 quiet cycles and then pulses one release line
every 16 cycles. `arm` is low only while every segment is held off, so a new
decision during the release switches them all off again and restarts the
wait. The driver's `damp` output is synchronised into the logic too, so a
decision pulse too short for the synchroniser still starts the release.

In sleep every segment is off and `decision` is ignored. On wake the static
segments ramp on over about 40 ns, and the dynamic ones follow through the
release sequence after 64 cycles. The trim code and `done` are kept.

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
| trip | core alone: offset ramp at mid code before calibration, then calibration and a slow ramp of `vin_vdl` through each sampler's threshold |
| planted | core alone: a 25 mV source behind the VDL input must read as a -25 mV offset |
| latency | ss_cold: calibration, then the burst at eight phases 0.1 ns apart |
| ripple | calibration, then 4 MHz 30 mV p-p on the supply for 200 cycles |
| kick | calibration, then one forced DAMP pulse on a quiet rail |
| ctrl_rtl | the Icarus bench of `oradet_ctrl` (`make ctrl-bench`) |

Two planted faults are `[[fault]]` entries with patches in `tests/faults/`:
a search step one block too long (calibration row) and R_VDL fed from the
CDL input (planted-offset row).

## Setting up

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus
Verilog, Verilator, Python 3 with numpy and pytest, and `signoff`, the
project's sign-off tool. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | whole-circuit resonance at tt and the plot `doc/resonance_tt.png` (needs matplotlib) |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in `signoff/` |
| `make ctrl-bench` | the Icarus bench of the control logic |

`.ci/run` installs what it uses, runs `make test` and prints the open items.

## Documents

`doc/design_review.rst` keeps the review findings and what covers each,
and `doc/failures.md` keeps each design failure met so far with its cause
and fix.
