Bandgap reference datasheet
===========================

The reference gives about 1.011 V from a 3.0 to 3.6 V supply on IHP SG13G2. It removes the
curvature of V_BE by V_GO extraction and is trimmed once, at 27 C, by a 6-bit PTAT trim. All
figures on this page come from the schematic, that is transistors with estimated wire loads, in
the sign-off run named in the results table. No block is drawn yet, so no figure is from an
extracted layout.

Operation
---------

A Kuijk core of npn13G2 (QA one unit, QB eight unit instances, R1 of five rppd units) forces
I_PTAT = dV_BE / R1, about 4.2 uA per leg at 27 C. A cascoded PMOS mirror drives one I_PTAT through
the trim chain R_O into Q2, so V_O = V_BE2 + I_PTAT·R_O(k). The V-to-I converter copies V_O
through two source followers onto the rppd resistor R6 and drives the resulting current I3 into
Q3. Because R1 and R6 are both rppd, their temperature coefficient cancels in I_PTAT/I3 and the
difference V_BE2 − V_BE3 is mainly V_T·ln T. The summer adds G·(V_BE2 − V_BE3) to V_O with
G = 1.1, set by the 11:10 ratio of its two degenerated PMOS pairs, and this cancels the T·ln T
curvature of V_BE2. The unity-gain buffer drives VREF.

Why about 1.01 V and not 1.2 V
   The kit's npn13G2 card scales the emission coefficient with temperature (TNF) but keeps its
   nominal value inside IS(T). The extrapolated band gap that the circuit sees is therefore about
   1.01 V, and VREF follows it. VREF_TARGET is 1.011 V, VREF at 27 C at the nominal code on a
   typical part (tc bench at tt, which also finds that the nominal code is the one with the lowest
   box TC).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, ground and substrate
   * - VDDL
     - supply
     - 1.2 V logic supply for bgr_ctrl (1.08 to 1.32 V); may be absent or late
   * - EN
     - in
     - VDD-level static enable; low turns every block off and pulls VREF to VSS
   * - TRIM[5:0]
     - in
     - VDD-level static trim code, two's complement offset from the nominal code (-32 to +31)
   * - CLK, RST_N
     - in
     - logic clock (1 to 10 MHz) and asynchronous reset of bgr_ctrl
   * - TM[1:0]
     - in
     - test select: 00 off, 01 V_O, 10 VPTAT, 11 VREF
   * - READY
     - out
     - high START_CYCLES clocks (1024) after the start-up circuit reports the core current up
   * - VREF
     - out
     - reference, 2 to 30 pF load, no DC load
   * - ATEST
     - inout
     - analog test pin; read V_O and VPTAT with 100 Mohm or more, VREF holds into 10 pF and 1 Mohm

TRIM used to pass through VDDL level shifters. It is a VDD-level pin now, because a trimmed part
would otherwise run untrimmed until VDDL arrives.

Trimming
--------

Three test-pin readings are taken at 27 C: V_O and VPTAT with a 100 Mohm meter, VREF into 10 pF
and 1 Mohm. The new code is

    code = code_now + round((VREF_TARGET − V_REF) / LSB),  LSB = V_PTAT · R_LSB/R_T · k_v

with R_LSB/R_T = 0.02868 (one w=1 um, l=1.2 um rppd unit over five w=1 um, l=10 um units) and
k_v = 0.973, the share of a V_O step that reaches VREF. bgr/trim.py computes it and raises an error
that names the reading when a reading is not finite or out of its window, when V_REF − V_O lies
outside +2 to +25 mV (swapped or repeated readings), or when the code falls outside −32 to +31.
It never clamps. For example, readings of V_O = 1.009 V, V_PTAT = 56.0 mV and V_REF = 1.017 V at
code 0 give an LSB of 1.56 mV and a new code of −4.

Results
-------

The figures of every row at each corner are in the results table of README.md, from the CI run
of commit 10ee672. The two plots below come from the runs of the tc and startup benches at tt in
that sign-off (doc/plots.py typed them out from the run folders).

.. image:: vref_temperature.png

At tt the trim readings give code 0, which is also the code with the lowest box TC, and VREF moves
0.22 mV from -40 to 125 C (1.32 ppm/C).

.. image:: startup.png

VREF overshoots to about 1.4 V while the core and the summer come up on the slower ramps, and
settles within the 1% band well before t0 + 100 us at tt. The start-up at ff_hot gave no figure,
because the operating point that sets the final values did not converge there.

Device stress
-------------

Analog devices stay under 3.0 V. Switches, shifters and logic swing rail to rail, so at VDD = 3.6 V
their gates see up to 3.6 V, above the 3.3 V that the process specification allows for hv MOS.
The stress bench lists every hv MOS above 3.3 V in each state (enabled, disabled, each test
selection, start-up).

The stress bench's figures (the largest voltage across any hv MOS in each state, and the count
of devices above 3.3 V) are printed by every sign-off run, with the device list in the run's
stress_table.txt. They are not copied here, because the start-up state shows two internal nodes
near 9 V that are not traced yet (see the open list), so that state's list is not trusted.

Open items
----------

Every item of signoff/pending is open. The main ones are the drawn core, the Python model, the
flow run of bgr_ctrl, and the supply rejection at 10 kHz, which the core op-amp misses because its
Miller capacitor ties the mirror gate to a ground-referenced node above the loop bandwidth.
