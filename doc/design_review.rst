Design review
=============

The architecture was reviewed once before any design work, by reviewers who had only the
specification and the plan, and a second set of cases was raised later from the plan alone. Each
case below is one the plan had to answer. The last column names the bench or test that covers it,
and says plainly where that bench has not met its figure yet.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The npn13G2 card scales NF with temperature (TNF) but keeps the nominal NF inside IS(T), so
       the zero-TC VREF lies near 1.01 V, not 1.06 V. A chain sized for 1.06 V puts the best code
       about 48 mV below nominal, outside the down range.
     - serious
     - V_GO1 taken as about 1.01 V, R_O/R1 near 5.6, R_BASE centred from a tt temperature sweep so
       that the best code is the nominal one. VREF_TARGET is VREF at 27 C at that code.
     - tc bench at tt, which forces the code over its range and prints best_code and vref_best_v.
   * - 2
     - The trim step follows delta V_BE, 1.04 mV at -40 C and 1.86 mV at 125 C, so no 6-bit step
       meets both span and step over temperature.
     - serious
     - Trim rows are held at 27 C at every process and supply corner. The LSB is 1.5 mV at VREF,
       which gives -48 to +46.5 mV.
     - trim bench at tt, ss_cold and ff_hot, all at 27 C.
   * - 3
     - EN and TRIM passed through a clocked register in the VDDL domain, so a late VDDL, CLK or
       RST_N delayed start-up, and a reset while running moved VREF by several LSB.
     - serious
     - EN is a static VDD-level pin and bgr_ctrl keeps only the test decoder and READY. TRIM became
       a VDD-level pin too (second round, case 2).
     - startup bench at each ramp; sequence bench (VDDL, CLK and RST_N absent, code +8) at every
       corner, and ``make top-variants`` for VDDL 1 ms late, RST_N held low and both early (design
       notes, Start-up in the pin orders).
   * - 4
     - READY rose a fixed number of clocks after EN, long before VREF settled on a slow ramp,
       because the logic cannot see VDD.
     - serious
     - bgr_startup raises VOK once the core current is up, bgr_dnshift brings it to VDDL, and READY
       rises START_CYCLES clocks after the synchronised VOK.
     - logic bench (READY after VOK and the full count); top bench, which runs bgr_ctrl as built,
       with 1024 clocks at 10 MHz, and prints the VREF error at READY's rising edge (0.0000% at
       every corner, READY at 114.7 to 121.3 us, CI run of commit cd05382).
   * - 5
     - The start-up figures as first written could not be measured (VDD never reaching 3.0 V at
       ss_cold behind its source impedance, negative start times on a 1 ms ramp, signed errors).
     - serious
     - t0 = tramp * 3.0 V / VDD from the source waveform, start times as max(0, last exit from the
       1% band - t0), the error as the largest magnitude from t0 + 100 us to t0 + 1 ms.
     - startup bench with every ramp at every corner; tests/test_measure.py for the figures.
   * - 6
     - V_O has a source resistance near 100 kohm, so a 1 Mohm tester load reads it far too low, and
       swapped V_O and V_REF readings passed every range check.
     - serious
     - Each reading names its meter. V_REF - V_O is a designed offset of about +10 mV and is
       checked to lie from +2 to +25 mV. A code outside -32 to +31 raises.
     - tests/test_trim.py with the readings in tests/cases/trim; the tc bench reads V_O and VPTAT
       with 100 Mohm and VREF with 10 pF and 1 Mohm.
   * - 7
     - At VDD = 3.6 V every rail-to-rail gate sees up to 3.6 V, above the 3.3 V of the process
       specification.
     - serious
     - Analog devices stay under 3.0 V. Only switches, shifters and logic swing rail to rail, with
       NMOS L of 0.6 um or more, and the stress bench lists every device above 3.3 V by state.
     - stress bench.
   * - 8
     - 400 um2 input devices give sigma(V_OS1) of 0.32 mV, more than budgeted.
     - minor
     - Input devices of 800 um2 each.
     - tc bench over the 30-sample mismatch run.
   * - 9
     - An uncascoded mirror into Q3 carries the VDD ripple into V_BE3 and costs about 40 dB of PSRR.
     - minor
     - The Q3 mirror is cascoded.
     - psrr bench at every corner.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A circuit that never starts passes the start-up rows, because the final values come from the
       same run: VREF resting at 0.2 V gives a settle error of 0%.
     - serious
     - The final VREF, core current and bias current come from an operating point of the same
       circuit at the same corner and code, and the run fails if that point has no PTAT current.
     - startup bench.
   * - 2
     - A part trimmed to code -20 runs 30 mV high until VDDL arrives, because TRIM read as 0 without
       VDDL. A late VDDL is allowed by the pin table.
     - serious
     - TRIM[5:0] are static VDD-level pins like EN, with no level shifters.
     - sequence bench: VREF at code +8 with VDDL absent against a copy of the circuit that has VDDL
       from the start.
   * - 3
     - Reading VREF into 1 Mohm through a 2 kohm transmission gate reads 2 mV low, so the trim sets
       VREF 2 mV high and the error reaches 3.45 mV.
     - serious
     - The VREF gate of the test mux is sized for 200 ohm or less, and the tc bench reads VREF at
       ATEST into 10 pF and 1 Mohm.
     - tc bench (vref_trim_error over the mismatch run); testload bench prints the gate's drop
       (about 0.07 mV at tt).

Third round
-----------

The first cut was run whole at three corners and over 30 mismatch samples, and its netlists and
start-up waveforms were read. Rows 10 to 14 are faults that this run showed, rows 15 to 22 were
found by a reviewer who read the revised plan with the first-cut cells, and rows 23 and 24 came from
runs of the tc bench with the MOS and passive corners taken apart.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - PSRR was 21 dB at 10 kHz at tt (18 dB at ss_cold) against 71 dB at DC. The op-amp's NMOS
       second stage and its Miller capacitor held PG to a ground-referenced node above the loop
       bandwidth, so the VDD ripple reached V_SG of M0, MO and MT.
     - serious
     - Folded cascode first stage with the same PMOS pair, PMOS second stage from VDD with an NMOS
       sink, Miller capacitor from PG to the first-stage output.
     - Covered. The psrr bench at every corner with the extracted core (met, see README); per-path
       shares in the design notes, from schematic runs before the V-to-I was replaced.
   * - 11
     - The start-up left a zero-current DC point in one mismatch sample, its 3 uA PG pull-down
       barely beat the op-amp's pull-up, the chain overshot six-fold after a 10 us ramp and at
       ss_cold fell back to zero for 45 us, and VOK rose at 20% of the core current.
     - serious
     - The start-up pulls the first-stage output to VDD with three times the opposing current,
       and releases, raising VOK, at half of a threshold current taken from bgr_bias.
     - Covered at the corners, partly over the mismatch run. The startup bench at every corner
       and ramp, with the rows startup_fall_back and startup_overshoot: no run falls back and the
       overshoot is 1.26% at most (CI run of commit cd05382, every ramp at every corner with a
       figure, the bench's 1 pS leakage path on every node). make startup-mismatch's command over
       the 30 samples at the 10 us ramp with the leakage path: 28 met every row, samples 21 and
       24 stopped in the simulator on a Q3 unit (design notes; q3_convergence on the open list).
   * - 12
     - Four of 30 samples were refused by the trim code, because the npn13G2 card draws each
       instance's area with a 10% sigma whatever its Nx, and V_REF - V_O spread by 3.7 mV sigma
       against a designed +8 mV.
     - serious
     - Q2 and Q3 of four unit instances each, V_REF - V_O near +20 mV, and a window that covers the
       corners and 5 sigma of the measured spread.
     - Covered. The tc bench over the mismatch run: all 30 samples give a figure and are
       accepted, V_REF - V_O from 16.1 to 24.8 mV, trim codes -17 to +24 (CI run of commit
       cd05382); tests/test_trim.py at the window's edges. The spread is wider than planned
       (summer_offset on the open list).
   * - 13
     - No figure at some corners: the ff_hot start-up's operating point and the ss_cold trim bench's
       first point did not converge, and the tc and trim benches disagreed by 39 mV at ss_cold.
     - serious
     - Final values that exist at every corner with the working-state check kept, and the
       disagreement traced.
     - Covered. Every bench gives a figure at every corner in the CI run of commit cd05382: the
       trim bench steps its codes in a transient, the start-up bench takes its final values from
       the ramp and gives every node a 1 pS path to ground, and the stress bench's start-up runs
       at a 0.5 us step limit. Cause of the 39 mV gap written in the design notes (the trim
       bench's stalled sweep).
   * - 14
     - CI took 42 minutes on 8 cores before the drawn core, the model and the flow.
     - serious
     - Box TC in 1 K steps, a grid that holds the 5 K one, in one sweep from 125 C with one fresh
       operating point, each bench capped at 10 minutes, the top bench on KLU with a 50 ns step
       limit, and the longest benches started first.
     - Covered. The CI run of commit cd05382, with the drawn core, the model and the flow, took
       993 s (17 minutes) on 8 cores; its longest single bench run stays under the 10 minutes.
   * - 15
     - The input pair's well on VDD couples about a quarter of its 800 um2 gate capacitance into A
       and B, which limits PSRR to 45 to 53 dB at 10 kHz once PG is fixed.
     - serious
     - The pair's well is tied to TAIL.
     - Covered. The psrr bench at every corner (met).
   * - 16
     - With a PMOS second stage, a zero-current state can hold PG at VDD with 15 to 150 uA, which no
       small PG pull-down beats, and the first cut's bias-absent clamp would force that state with
       3.6 V across an analog V_SG.
     - serious
     - The start-up and the clamp pull the first-stage output to VDD, so that the second stage's
       own NMOS sink pulls PG down against only the first stage's current.
     - Partly. The startup bench at every corner. The stress bench with EN low now reaches its
       operating point at every corner (leakage path, design notes), and counts 0 analog devices
       above 3.3 V at tt and ss_cold and 44 at ff_hot, so the row stress_analog_oxide is open.
   * - 17
     - With four-unit Q2 and Q3 the summer's pair 1 kept only about 0.06 V of V_SD at 125 C.
     - serious
     - The summer is resized for 0.2 V or more at ff_hot, printed by the trim bench.
     - Covered. The trim bench prints summer_vsd_min_v at every corner (0.27 V or more).
   * - 18
     - A start-up threshold made by a stack of long NMOS moves from 17 to 130% of its aim across the
       ranges, so the start-up releases too early at one crossing and never at another.
     - serious
     - The threshold current comes from bgr_bias, which tracks I_PTAT.
     - Partly. The startup bench prints vok_core_ratio, 0.61 to 0.77 on every ramp and corner
       with a figure since VOK also waits for a replica of a cascoded core leg (design notes,
       VOK on starved legs). The release ratio at the crossings is not run yet.
   * - 19
     - Swapping A and B at the op-amp to fix the new loop sign would leave the comment wrong and the
       planted fault's patch would no longer apply.
     - minor
     - INP stays on B and the output is taken from M2's folded branch.
     - Covered. The fault kuijk_inputs_swapped, now caught by the drawn core's LVS.
   * - 20
     - A single QA with the 10% area sigma gives about 15 mV sigma at VREF before trim.
     - minor
     - Two QA and sixteen QB unit instances.
     - Covered. The tc bench over the mismatch run prints the untrimmed error (README). The untrimmed
       sigma is 14.7 mV over 19 samples, above the 11 mV planned.
   * - 21
     - A +30 mV offset would stretch the summer's input to 46 mV at 125 C and its ratio error to
       about 0.9 mV.
     - minor
     - +20 mV.
     - Covered. The trim bench prints vref_minus_vo_mv (19.3 to 19.4 mV at tt and ss_cold).
   * - 22
     - The CI budget was cut from a run that lacked the drawn core, the model and the flow.
     - minor
     - The drawn core's checks are timed in the whole run, and each bench is capped at 10 minutes.
     - Covered. The CI run of commit cd05382 took 993 s (17 minutes) on 8 cores with the drawn
       core's DRC, LVS, extraction and loop bench (about 1 minute), the model bench and the flow
       bench.
   * - 23
     - With ss MOS and typical passives the tc bench gave 36 ppm/C after trim, because
       V_SG,p - V_GS,n of the V-to-I's followers sat inside I3 and moved with the MOS corner.
     - serious
     - An amplifier forces V_O across R6 through a pass device.
     - Covered. benches/vtoi_tb.sp at every corner (I3 within 0.02% of V_O/R6) and the tc bench at
       ss_cold (box TC met).
   * - 24
     - A window of the designed offset plus 5 sigma of mismatch alone refuses good parts at process
       corners, which move V_REF - V_O by 10 mV or more.
     - serious
     - The window covers every corner and 5 sigma of mismatch, with its low end above +3 mV.
     - Covered. bgr/trim.py's window (4.5 to 36 mV) from the corners and 5 sigma of the mismatch run;
       tests at its edges.

Fourth round
------------

The revised circuit with the drawn core was run whole and read again, cell by cell, bench by bench
and in its drawn GDS and extraction, and single benches were run to test each suspicion. Rows 25
to 33 and 39 to 42 are answered in this revision; rows 34 to 38 belong to the redrawn core and
row 31's fix and row 40 to the summer's revision, and are marked not yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25
     - Every start-up run ramped VDD from 0 V with every node at 0 V, which turns the PMOS mirrors on
       by itself: with both start-up pulls disabled the start-up rows still passed at tt. The
       start-up circuit was never shown to work.
     - serious
     - The start bench starts from the power-down operating point with EN rising at a steady VDD,
       at every corner, with no leakage path and no step limit. The startup bench (VDD ramps with
       EN tied to VDD) lost its leakage path and step limit. A planted fault removes the
       first-stage pull.
     - Partly. The start bench meets every start row at tt and ff_hot from EN's edge (the CI run of commit 31643c8: core within 1% 10.2 and 9.2 us after EN, VREF settle error 0.00001% at most, overshoot 0.064% at most, no fall-back, no fall of VOK); at ss_cold the run stops in the simulator 7.6 us after EN, as the detector flips, where the CI run of commit eb48061 on the same circuit had the core up 11.6 us after EN (open list: start rows, q3_convergence). Over the 30 mismatch samples 25 at tt and 17 at ss_cold give figures, and all of those meet every start row; the others stop in the simulator (open list: start_mismatch). The startup bench's VDD ramps without aids stop on an npn unit in five of nine runs, and the 10 us ramps at tt and ff_hot fall back (open list: q3_convergence, startup_fall_back). The planted fault is not caught: the core starts without the pull, from power-down and on the 10 us ramps (open list).
   * - 26
     - With EN low at a steady VDD the whole circuit had no operating point without the 1 pS path
       from every node to ground.
     - serious
     - Every node is set with EN low by a device to its own mirror's rail, with one series switch
       in each cut path.
     - Covered. The powerdown bench converges by Newton, gmin and source stepping at every corner with no leakage path (the CI run of commit 31643c8: 0.90, 0.66 and 1.06 uA with EN low at tt, ss_cold and ff_hot at the corner's VDD, 1.22 and 1.37 uA at 3.6 V at tt and ss_cold).
   * - 27
     - With the leakage path, EN rising at a steady VDD stopped at ss_cold 11 us after EN on a Q3
       unit.
     - serious
     - The twin's current into Q3 is limited, the detector has hysteresis, and the run is made
       without the leakage path.
     - Not yet. With no leakage path and no step limit the start at ss_cold ran through in the CI run of commit eb48061 (core within 1% 11.6 us after EN), ran past its 10 minutes in the CI run of commit c33c1e1 on the same circuit, and stops 7.6 us after EN, as the detector flips, in the CI run of commit 31643c8 (pivot threshold 1e-20). The VDD ramps at ss_cold stop on an npn unit too, except the 1 ms ramp (q3_convergence).
   * - 28
     - With EN low at 3.6 V, 38 devices carried the whole supply from gate to drain.
     - serious
     - One series switch per cut path carries VDD, each node clamped to its own rail.
     - Covered. Row powerdown_analog_oxide: 0 at every corner (the CI run of commit 31643c8).
   * - 29
     - In the working state at 3.6 V four devices exceeded 3.3 V, and the stress bench exempted
       devices by net name.
     - serious
     - Test leg off at MT's gate with its drain held by TON, always-on stacks gated a threshold
       from the rail, ISENSE behind a switch that holds the sense node a threshold below VDD, and
       exemptions by the instance list benches/stress_rail_to_rail.txt. The count takes the
       working states, each test selection and two start-ups (a VDD ramp and EN rising at 3.6 V);
       the EN-low state is the powerdown bench's.
     - Covered. Row stress_analog_oxide: 0 at every corner (the CI run of commit 31643c8); the instance list has a reason on every line, and an entry that names no device stops the bench.
   * - 30
     - Core op-amp at ff_hot: the first stage's output cascode kept 15 mV of V_SD and the pair
       0.14 V.
     - moderate
     - Output device 4/4 um (0.69 V of V_SG at ff_hot), wider cascode bias diodes, each V_SD
       printed by the opamp bench.
     - Covered. Row opamp_headroom (129, 113 and 121 mV of least V_SD above V_DSAT at tt, ss_cold and ff_hot, the CI run of commit 31643c8).
   * - 31
     - The summer's pair-2 PMOS at V_O has its well on tail2, so V_O follows tail2.
     - moderate
     - Belongs to the summer's revision.
     - Not yet. Traced with the start bench: the chain voltage IPTAT_O - VBE2 reaches +0.66 V at tt and +1.13 V at ff_hot (the CI run of commit 31643c8; +0.36 V at ss_cold in the CI run of commit eb48061) before the core carries current on the EN edge, and VREF rises and falls back before the core starts (open list).
   * - 32
     - The start-up detector released and re-engaged at one threshold, and VOK dropped after the
       ring at ff_hot.
     - moderate
     - A second threshold sink while the core is down (release near one half, re-engage below a
       quarter) and a ready latch cleared by EN and by the start-up pull.
     - Partly. At the EN edge start_vok_drops is 0 at tt and ff_hot (the CI run of commit 31643c8; ss_cold stops in the simulator). On the 10 us ramps at tt and ff_hot and the 100 us ramp at ff_hot VOK rises once before the core runs, because the kick device's gate on DEAD slows the bias-dead detect (open list: startup_vok_drops). VOK also falls if the core falls below a quarter of its current, which the start-up pull clears, a departure from holding VOK until EN falls.
   * - 33
     - The stops on a Q3 unit coincided with the V-to-I amplifier at its rail.
     - moderate
     - A 1/15 um NMOS in the twin's leg limits its current to 10.3 uA (4.8 times I3, tt).
     - Partly. The limit is shown on bgr_vtoi alone at tt. Without the leakage path and step limit the VDD ramps still stop on Q3 units (q3_convergence).
   * - 34
     - About 311 ohm of wiring in series with R1.
     - serious
     - Belongs to the redrawn core.
     - Not yet.
   * - 35
     - Drawn core area 0.171 mm2, devices 11% of it.
     - serious
     - Belongs to the redrawn core.
     - Not yet. The area is 308,200 um2 with this revision's switches and op-amp.
   * - 36
     - The layout script is a small channel router.
     - moderate
     - Belongs to the redrawn core.
     - Not yet.
   * - 37
     - Op-amp inputs A and B run beside VDD with AMP between them.
     - moderate
     - Belongs to the redrawn core.
     - Not yet.
   * - 38
     - The npn array returns its emitters through one via per row.
     - moderate
     - Belongs to the redrawn core.
     - Not yet.
   * - 39
     - The trim target carried one code of slope: 5.4 ppm/C at the nominal code where the model
       gives 2.2 at the zero-TC VREF.
     - serious
     - VREF_TARGET is VREF at 27 C at the continuous setting of least box TC at tt (1.0143 V), and
       R_BASE is re-centred on it (base extra length 1.9 um).
     - Covered. The tc bench at tt trims to code 0 with a box TC of 1.74 ppm/C (the CI run of commit 31643c8), from 5.47 ppm/C; the setting of least box TC lies at -0.023 code.
   * - 40
     - The curvature is under-corrected.
     - moderate
     - Belongs to the summer's revision.
     - Not yet.
   * - 41
     - The op-amp's offset dominated the mismatch run, with the folding sinks adding about 0.17 mV.
     - moderate
     - 3/60 um folding sinks (0.13 mV against the pair's 0.26 mV); sigma(V_OS1) printed by the
       opamp bench over the 30 samples.
     - Covered. Row opamp_offset_sigma prints 0.365 mV over the 30 samples at tt (the CI run of commit 31643c8); the worst box TC over the mismatch run is 22.87 ppm/C. The model's yield run was not repeated.
   * - 42
     - The model-moving fault's move of the model's box TC was only claimed in its patch.
     - minor
     - A recorded run of the model bench on the patched copy.
     - Covered. The model bench at tt on a copy of commit dd4a967 with the patch applied gives trim code -20 and a box TC of 59.67 ppm/C on the model (59.65 ppm/C on the transistors), against 1.72 ppm/C without it (signoff sim runs on that copy).
   * - 43
     - Datasheet said trim-tree gates see at most VDD; EN falling pulls the trim chain below VSS.
       Trim example printed −4; trim.py gives −5.
     - minor
     - Documents corrected.
     - No bench; none lets EN fall.
