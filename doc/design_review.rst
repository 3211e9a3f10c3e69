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
     - startup bench at each ramp. The whole-circuit runs with VDDL absent and with RST_N held
       are not built yet and stand on the open list.
   * - 4
     - READY rose a fixed number of clocks after EN, long before VREF settled on a slow ramp,
       because the logic cannot see VDD.
     - serious
     - bgr_startup raises VOK once the core current is up, bgr_dnshift brings it to VDDL, and READY
       rises START_CYCLES clocks after the synchronised VOK.
     - logic bench (READY after VOK and the full count); top bench, which prints the VREF error at
       READY's rising edge but counts 64 clocks instead of 1024 to keep its run short, so the
       full-count whole-circuit run is still open.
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
     - not covered yet: the whole-circuit start-up at code +8 with VDDL absent is on the open list.
   * - 3
     - Reading VREF into 1 Mohm through a 2 kohm transmission gate reads 2 mV low, so the trim sets
       VREF 2 mV high and the error reaches 3.45 mV.
     - serious
     - The VREF gate of the test mux is sized for 200 ohm or less, and the tc bench reads VREF at
       ATEST into 10 pF and 1 Mohm.
     - tc bench (vref_trim_error over the mismatch run); testload bench prints the gate's drop
       (about 0.07 mV at tt).
