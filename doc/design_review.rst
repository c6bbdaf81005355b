Design review
=============

The plan was reviewed by reading and hand calculation before the circuits
were designed, and reviewed again before the first whole-circuit run. Each
row keeps the failing case, its severity, the fix taken (or the reason for
none) and the test or run that covers it. A row whose test is not built yet
says so, and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rising and falling waves use different halves of the line devices,
       so the two samplers have independent offsets. With one shared latch the
       search nulled one polarity while DAMP followed both.
     - blocker
     - Each StrongARM has its own latch and ``decision`` is their OR for the
       driver and the search. Each sampler takes its clock and its data from
       the same buffer stage of the two lines, the data split into a
       complementary pair of equal delay.
     - trip bench: ``vsw_rise_mv`` and ``vsw_fall_mv``. The 30-seed run on
       both polarities (trim_model) and the ripple rerun on the worst seed are
       not built yet.
   * - R2
     - Releasing every segment at once draws about 45 pC of gate charge from
       the tank, and the 63 mV rebound restarts DAMP.
     - blocker
     - Turn-off stays fast for all seven. Turn-on is one segment at a time
       from ``oradet_ctrl``, each gate on a 5 to 10 ns ramp from long-channel
       devices.
     - kick bench (``pulses_after_kick``, ``rebound_mv``) and the driver block
       bench (rows ``release_charge`` and ``off_edge_charge``, see C5).
   * - R3
     - Each DAMP edge moves the rail by the load current times 2.8 ohm, and
       the loop locks into a 155 MHz oscillation above about 19 mA of load.
     - blocker
     - Per-segment hold latches and a release sequence of 16 quiet cycles,
       then one segment every 16 cycles.
     - resonance bench: ``pulses_after_stop``; 40 mA step bench (rows
       ``step_recovery``, ``step_quiet``). The model's load sweep is not built
       yet.
   * - R4
     - The step bypass switch dumped charge onto the CDL node in the cycle
       that DAMP was armed, so DAMP fired on a quiet supply.
     - serious
     - The step is in the VDL path, and ``arm`` rises 8 cycles after
       ``step_on``.
     - calibration bench: ``pulses_after_done`` (row ``quiet_after_done``).
   * - R5
     - Leaving sleep closed all segments at once into a drained decap, which
       pulled VDD to about 0.4 V.
     - blocker
     - Static gates ramp on through poly (about 40 ns), the dynamic segments
       wait 64 cycles and then follow the release sequence, trim and ``done``
       are kept.
     - driver block bench (wake from sleep), the Icarus bench of
       ``oradet_ctrl`` and the sleep and wake bench (rows ``wake_*``).
   * - R6
     - With the step on the CDL side, the 20 mV became a difference of two MOS
       resistors fixed at the calibration temperature.
     - serious
     - The res_high_po step is in the VDL path, bypassed during the search.
     - ``make temperature-drift`` (doc/records).
   * - R7
     - A rising overshoot cannot measure a pre-trim offset below -20 mV, and
       whole-circuit runs per seed cost too much CPU time.
     - serious
     - The core brings out ``vin_cdl`` and ``vin_vdl``. Thresholds come from a
       slow ramp of ``vin_vdl`` on the core alone, signed and per polarity.
     - planted bench: a -25 mV offset reads -25 mV within 2 mV (row
       ``planted_offset``).
   * - R8
     - The Vsw error stack did not close (search residue, slow CDL settling,
       I x R_step over supply and temperature).
     - serious
     - The step is sized for a centred error, and the poly temperature
       coefficient is carried in the budget.
     - trip bench at every corner; ``make crossings`` (doc/records).
   * - R9
     - Each VDL wave draws charge from the small VDL capacitor, and the droop
       it leaves is a corner-dependent systematic offset.
     - serious
     - R_VDL carries a 20 pF bypass to the rail, so at wave frequencies the
       VDL supply sees only the step resistor and a 1 pF capacitor. Both
       filtered supplies carry matched poly sinks, so most of I is set by
       poly.
     - trip bench: ``offset_pre_mv`` at every corner. The end-code flag of
       trim_model is not built yet.
   * - R10
     - The trim spanned R_CDL by a factor of three, so the CDL corner moved
       from 9 to 28 MHz with the code.
     - serious
     - R_CDL has a fixed part, and the trim sections change it from about
       800 to 1400 ohm into 16 pF.
     - filter bench, rows ``filter_cdl_code0``, ``filter_cdl_code8``,
       ``filter_cdl_code15`` and ``filter_vdl``.
   * - R11
     - The model ran its own search, so a code boundary moved its Vsw by a
       whole LSB against the transistors.
     - serious
     - The model will be compared at the transistors' trim code.
     - model bench, not built yet.
   * - R12
     - 620 MHz is four times 155 MHz, so excitation phases reduce to two
       sampling phases.
     - minor
     - Resonance runs at two phases half a sampling interval apart, latency at
       eight phases 0.1 ns apart. The worse is reported.
     - resonance and latency benches.
   * - R13
     - The latency chain left out the VDL filter lag and the path skew.
     - minor
     - Both terms are in the budget.
     - latency bench at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A second burst during the release finds ``arm`` low, so the returned
       segments stay on until the last release, which the burst itself
       blocks.
     - blocker
     - ``arm`` drops on a decision only while every segment is held off and
       returns with the first release pulse. The hold latches are
       set-dominant, so a decision during the release switches all seven off
       again and restarts the quiet wait.
     - Icarus bench of ``oradet_ctrl`` (decision in mid-release, arm high
       during the release), row ``ctrl_cases``.
   * - S2
     - A search during sleep reads the forced-low decision as "not ahead" and
       stores code 15, which leaves the domain damped after wake.
     - blocker
     - The search runs only while awake and after the wake wait. Sleep before
       ``done`` discards the search, which restarts after wake.
     - Icarus bench (reset released in sleep, sleep during the search), row
       ``ctrl_cases``.
   * - S3
     - A decision pulse shorter than a clock period can set the hold latches
       without the synchroniser seeing it, so the segments are never
       released.
     - serious
     - ``damp`` goes to ``oradet_ctrl`` through its own synchroniser and
       starts the quiet wait and release sequence whenever it is high.
     - Icarus bench (short damp pulse with no decision seen), row
       ``ctrl_cases``. The driver bench shows a 0.5 ns decision sets the
       latches.
   * - S4
     - With unequal rise and fall thresholds, a small overshoot trips one
       sampler only, which samples once per clock period. The budget becomes
       4.4 ns against 4 ns, and eight phases 0.1 ns apart cover less than half
       the period.
     - serious
     - Still open. A latency sweep over the whole clock period with a 3-sigma
       rise/fall offset applied is not built yet.
     - listed in ``signoff/pending`` as ``latency_full_period``.

Review of the first whole circuit
---------------------------------

The first whole circuit on the schematic was rerun at its corners, with
core-alone decks beside it. Each case below was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The whole circuit calibrated to codes 6, 3 and 1 at tt, ss_cold and
       ff_hot, the core-alone trip bench to 6, 7 and 3. At ss_cold the search
       judged its first bits on filters still charging from 0 V (reset 5 ns
       after the supply ramp, time constants of 16 to 25 ns), and at ff_hot
       the 40 ps step limit of the whole-circuit benches moved the code by
       two.
     - blocker
     - ``oradet_ctrl`` drives a new output ``precharge_n`` into two pfet
       switches across R_CDL and R_VDL. Both filter nodes sit at the rail for
       the first 16 cycles of the search, in sleep and for the first 40 cycles
       of the wake wait. C_VDL and the bypass add up to C_CDL and R_VDL is
       strapped one code under mid, so the two nodes decay from the precharge
       with equal time constants. The trip bench starts as the whole circuit
       does, and every bench's step limit is a parameter, so halving it is a
       single option.
     - trip and calibration benches print their codes (rows
       ``code_centred_trip``, ``code_centred_system``); ``make step-check``
       reruns the deciding benches at half the step limit.
   * - C2
     - A 40 mA load step locked DAMP on at tt and ff_hot, because each release
       lifted the rail by up to 40 mV in a few nanoseconds, which the sensor
       read as an overshoot.
     - blocker
     - The release is tapered. After the 16 quiet cycles the logic releases
       the segments with gaps of 128, 64, 32, 16, 16 and 16 cycles, and each
       driver slice pulls its gates quickly to the array's threshold, then
       ramps them through a sink sized for that segment, slowest for the
       first. Turn-off is unchanged.
     - 40 mA step bench, rows ``step_recovery`` and ``step_quiet``.
   * - C3
     - At ss_cold the starving pfets sit about 1.2 V below the line supply and
       outdrive the switches, so the line responds less toward a trip than
       away from it, and 155 MHz bursts need more than the DC threshold.
     - serious
     - Partly fixed. The band bench measures each sampler's threshold for a
       155 MHz sine at eight phases over the clock period, and 600 MHz. The
       second resized line (merged) keeps the starving pfets at low overdrive
       and raised the slope from 1.0 to 2.7 ps/mV at tt. The band row still
       misses (35.3, 40.0 and 33.0 mV at tt, ss_cold and ff_hot in the
       clean-clone run at aee4e89), because each sampler sees 0.707 of the
       amplitude at the worst phase of its four samples a period and the
       lines and filters lose a further 12 to 35% at 155 MHz, most at
       ss_cold (``doc/failures.md``, band at 155 MHz).
     - band bench, row ``band_155mhz`` (pending).
   * - C4
     - The whole circuit landed at code 1 at ff_hot, with no room for
       mismatch.
     - serious
     - A copy of the bias loads the VDL supply, so both filtered supplies
       carry the same current at every corner, and R_VDL with the step's
       bypass matches R_CDL at mid code.
     - rows ``code_centred_trip`` and ``code_centred_system`` (codes 6 to 9);
       offset bench with 30 seeds (rows ``offset_rise_spread``,
       ``offset_fall_spread``).
   * - C5
     - The off edge put 11 to 19 pC on the virtual rails.
     - serious
     - Each driver slice carries a dummy pfet from the footer gate to VDDV and
       a dummy nfet from the header gate to VSSV, each half a segment, which
       cancel the arrays' gate charge across process and temperature.
     - driver bench, row ``off_edge_charge``.
   * - C6
     - The latency bench took 12 minutes of one core and covered 0.7 ns of the
       1.61 ns period.
     - minor
     - One run per burst phase, eight phases an eighth of a clock period
       apart, each stopping once the segments are off.
     - rows ``latency`` (phase 0) and ``latency_phases``.
   * - C7
     - ``make sim`` stopped on a fresh machine at ``import matplotlib``.
     - minor
     - ``requirements.txt`` lists the Python packages, and both ``make sim``
       and ``make test`` install it first.
     - ``make sim`` and ``.ci/run`` in a clean clone.

Review of the start-up and release changes
------------------------------------------

The fixes of C1 and C2 were given, with the specification, to a reviewer who
had no part in them. Its findings were worked with hand models and are
entered here with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The bypass alone (20 pF) exceeded C_CDL (16 pF), so equal time
       constants would need R_VDL at 0.8 of R_CDL, a 22 mV systematic offset.
     - serious
     - The bypass is now 15.4 pF, so it and C_VDL add up to C_CDL, and R_VDL
       is strapped at code 7, which with the step's bypass equals R_CDL at
       code 8.
     - offset and trip benches at every corner.
   * - D2
     - Overlapping linear gate ramps still lift the rail at about 0.7 mV/ns at
       49 mA, and a release at 0.5 mV/ns without overlap takes about 630 ns.
     - serious
     - Gates driven quickly to threshold by a puller that a replica of the
       array stops, then ramped by a sink sized for each segment, with
       tapered gaps between the release pulses.
     - 40 mA step bench.
   * - D3
     - A burst during the release must restart it from the first segment.
     - serious
     - None needed: the release slot returns to the first segment on any
       decision while releasing.
     - Icarus bench, decision in mid-release (row ``ctrl_cases``).
   * - D4
     - A search in sleep, or reset released in sleep, would store an end code.
     - serious
     - None needed: the search runs only while awake, is discarded by sleep
       and restarts after wake.
     - Icarus bench, row ``ctrl_cases``.
   * - D5
     - On wake, ``arm`` came 16 cycles after the precharge opened, when the
       filter decays at an end code still differ by 14 to 21 mV.
     - serious
     - The wake precharge ends after 40 of the 64 wake cycles, 40 cycles
       before ``arm`` returns (about 2 mV left at code 0). It also covers
       the cycle between sleep and wake, and after calibration a decision
       late in the wake wait holds it until 16 cycles after the decision
       falls, because the VDL runs ahead while the rail recovers.
     - sleep and wake bench (``decision_after_wake``); Icarus bench checks
       the precharge timing.
   * - D6
     - The trim spans R_CDL from 0.71 to 1.25 of mid code, so the CDL corner
       moves by -20% to +41% with the code alone, on top of the MOS
       resistor's spread over the corners.
     - serious
     - Not fixed yet. Two attempts are recorded in ``doc/failures.md``:
       poly sections met the rows against the specification's MOS
       resistor, and a biased MOS resistor with switched capacitor sections
       met them on the earlier line with little margin.
     - filter bench, rows ``filter_cdl_code0``, ``filter_cdl_code8``,
       ``filter_cdl_code15`` and ``filter_vdl``.
   * - D7
     - Hold latches power up in a random state.
     - minor
     - None needed: every release line is held high from reset until the end
       of calibration.
     - Icarus bench, reset values.
   * - D8
     - A late decision can meet a release pulse at a latch.
     - minor
     - None needed: the hold latch is set-dominant.
     - driver bench.
   * - D9
     - The bench's 5 ns supply ramp rings the package tank, and the
       precharge samples the ring when it opens.
     - minor
     - The start-up precharge lasts 16 cycles, so the ring has decayed for
       about 36 ns when it opens. Reset release was at 100 ns in every
       whole-circuit bench, after the ring had died out; since G1 the
       benches start at the operating point with no supply ramp, and the
       README's operation section asks for reset to be held 100 ns after a
       ramp of a few nanoseconds.
     - trip and calibration codes at every corner.
   * - D10
     - Exactly equal codes in two benches are fragile near a code boundary.
     - minor
     - Both codes are printed and held to codes 6 to 9. Where they differ by
       one, the trip bench's threshold is the nearer estimate of the
       system's.
     - rows ``code_centred_trip``, ``code_centred_system``.

Cases found while closing the corners
-------------------------------------

These cases were seen in runs of the design while the corners were worked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - After sleep, the VDL ran up to 326 mV ahead of the CDL while the rail
       recovered, because the precharge pfets barely conduct on a collapsed
       rail, and ``precharge_n`` rose for one cycle between sleep and wake.
     - serious
     - The precharge covers that cycle, and after calibration a decision
       late in the wake wait holds it until 16 cycles after the decision
       falls.
     - sleep and wake bench, row ``wake_quiet``; Icarus bench wake cases.
   * - E2
     - At ff_hot the pre-trim offset sits on a code boundary, and the band
       bench calibrates to code 6 with a 10 ps step limit and to code 7
       with 5 ps.
     - serious
     - The resized line with the third filter attempt puts the ff_hot
       offset near 3 mV, inside code 8. The calibration bench (20 ps) and
       the trip bench (10 and 5 ps) both land on code 8 at tt and ff_hot,
       and the trip bench at ss_cold too.
     - rows ``code_centred_trip`` and ``code_centred_system``; ``make
       step-check`` (doc/records), to be repeated on this line.
   * - E3
     - A switched C_CDL section that is out at reset powers up at 0 V and
       pulls vcdl down when the search first brings it back.
     - serious
     - Each section gets a precharge pfet.
     - trip bench at ff_hot (row ``code_centred_trip``).
   * - E4
     - The second resized line runs the band bench at ff_hot more than three
       times slower, with many rejected time points, so the run does not
       finish within its limit.
     - serious
     - KLU refactors in an old pivot order, which lost accuracy at the
       rising sampler's outputs. The default solver gives the same figures
       and every band run finished. The core-alone benches use it; the
       whole-circuit benches, where KLU took the same iterations at tt, keep
       KLU for its speed.
     - band bench at every corner, parts 0 and 1.

Review of the corners landing
-----------------------------

These cases were seen in a clean clone of 46e0288 run with an empty HOME
(``.ci/run``, then scratch copies of its generated decks). G2, G3, G6 and G7
belong to the drawn core in every bench and come in with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The sign-off's cost. ``.ci/run`` took 42 min 7 s on 8 cores and 305
       minutes of CPU, its runs adding up to 322 minutes of one core, and
       the drawn core costs 4.2 times the schematic core on the core-alone
       decks, so the remaining content would not fit CI's time.
     - blocker
     - Every bench whose rows do not judge the power-up starts at the
       operating point with the supply at its DC value, the MSB section of
       C_CDL at its power-up value of 0 V and every hold latch clear as an
       ``.ic`` (``benches/power_up.spice``), and reset released
       after six clock cycles instead of a 5 ns ramp and a 95 ns wait; every
       run that starts so checks its ngspice log for a failed operating
       point. The step-resistor fault reads the step size at a pinned code
       on the offset deck instead of rerunning the trip bench. The planted
       and offset decks start at the operating point with reset held and
       ramp over narrower ranges. The band bench leaves CI (G4). The 30
       mismatch seeds run once a CI run, on the shortened offset deck, in
       ``signoff/oradet.toml``, where the core is the schematic one and has
       no layout key: mismatch belongs to the devices, and the systematic
       offset of the extracted core is judged by the sampler issue's 12 mV
       row. The clean-clone run at b01838a took 25.4 minutes on 8 cores and
       193.7 minutes of CPU, its longest run 9.9 minutes (sleep and wake),
       with every row that was met still met at every corner and every
       calibrating bench on code 8 with ``done`` 169.27 to 169.28 cycles after
       reset release, as with the ramped start.
     - ``.ci/run`` prints the wall and CPU minutes of ``make test``; a
       ``run_time`` line in ``signoff/pending`` whenever the 30-minute aim
       is missed (met at b01838a, so there is none).
   * - G4
     - The row ``band_155mhz`` bounded the higher sampler's threshold at the
       worst of eight phases at 155 MHz by 30 mV. Each sampler takes four
       samples a period, so at the worst phase it sees at most 0.707 of the
       amplitude: with Vsw at its 20 mV centre that alone is 28.3 mV, and
       the lines and filters lose a further 12 to 35% at 155 MHz. The row
       came from a wrong bound.
     - serious
     - The row and its pending line are removed. What it was meant to
       guard, that the first 40 mV overshoot of a 155 MHz burst is caught at
       every phase, is held by the latency row's eight phases on the whole
       circuit at ss_cold, and by the model's full-period latency row with
       one sampler raised by 12 mV (pending, ``latency_full_period``). The
       band bench runs outside CI as ``make band`` at every corner, and its
       record draws the threshold against frequency. At 205b7e8
       (schematic, code 8 everywhere) it read 22.4 to 29.3 mV from 20 to
       100 MHz, 28.8 to 40.0 mV at 155 MHz (worst of eight phases), and
       26.0 to 41.3 mV at 300 MHz.
     - rows ``latency_phases`` and ``latency_full_period``; ``make band``
       (``doc/records/band.md``, ``doc/band_threshold.png``).
   * - G5
     - The step check of the ripple, kick and band benches ran only on the
       earlier line with device bypass on.
     - minor
     - ``make step-check`` ran on the present line and start at 205b7e8
       (schematic). At every corner the calibration, ripple and kick benches
       at 20 and 10 ps, the trip and offset benches at 10 and 5 ps and the
       band bench's 155 MHz parts at 10 and 5 ps held code 8, the
       calibration held 169.27 to 169.28 cycles, no pulse count changed, and
       no figure moved by more than 0.06 mV or 1.1 uA of sensor current, so
       the ``step_check`` pending line is removed. The check ran before the
       hold latches were given their power-up state (b01838a); the
       clean-clone run at b01838a read the same codes and ``done`` cycles,
       and its kick rebound and sensor current within 0.013 mV and 0.1 uA
       of the check's 20 ps runs.
     - ``make step-check`` (``doc/records/step-check*.md``).
