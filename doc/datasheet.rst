Bandgap reference datasheet
===========================

The reference gives about 1.016 V from a 3.0 to 3.6 V supply on IHP SG13G2. It removes the
curvature of V_BE by V_GO extraction and is trimmed once, at 27 C, by a 6-bit PTAT trim. The
figures on this page come from transistor-level runs in the sign-off run named in the results
table: the drawn core (npn array, Kuijk op-amp and core resistors) as its extracted netlist, and
every other block as its schematic with estimated wire loads.

Operation
---------

A Kuijk core of npn13G2 (QA two unit instances, QB sixteen, R1 of five rppd units) forces
I_PTAT = dV_BE / R1, about 4 uA per leg at 27 C. Its op-amp is a folded cascode with an 800 um2
PMOS input pair in weak inversion and a PMOS output stage from VDD, so the mirror gate PG follows
the supply above the loop bandwidth. A cascoded PMOS mirror drives one I_PTAT through the trim
chain R_O into Q2 (four units), so V_O = V_BE2 + I_PTAT·R_O(k). The V-to-I converter forces V_O
across the rppd resistor R6 with an NMOS-input amplifier and a PMOS pass device, and the pass
device's cascoded twin copies its current I3 into Q3 (four units). Because R1 and R6 are both rppd, their temperature
coefficient cancels in I_PTAT/I3 and the difference V_BE2 − V_BE3 is mainly V_T·ln T. The summer
adds G·(V_BE2 − V_BE3) to V_O with G = 1.1, set by the 11:10 ratio of its two degenerated PMOS
pairs, and this cancels the T·ln T curvature of V_BE2. The unity-gain buffer drives VREF. The core
(npn array, op-amp and core resistors) is drawn, and every whole-circuit figure uses its
extracted netlist.

Why about 1.01 V and not 1.2 V
   The kit's npn13G2 card scales the emission coefficient with temperature (TNF) but keeps its
   nominal value inside IS(T). The extrapolated band gap that the circuit sees is therefore about
   1.01 V, and VREF follows it. VREF_TARGET is 1.0161 V, VREF at 27 C at the nominal code on a
   typical part (tc bench at tt, whose best code is -1, next to the nominal one).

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
k_v = 0.971, the share of a V_O step that reaches VREF. bgr/trim.py computes it and raises an error
that names the reading when a reading is not finite or out of its window, when V_REF − V_O lies
outside +4.5 to +36 mV (swapped or repeated readings; the designed value is +20 mV), or when the
code falls outside −32 to +31. It never clamps. For example, readings of V_O = 1.002 V,
V_PTAT = 56.0 mV and V_REF = 1.022 V at code 0 give an LSB of 1.56 mV and a new code of −4. The
tester reads VPTAT, V_O and then VREF, so that the pin sits near VREF when the VREF gate closes.

Results
-------

The figures of every row at each corner are in the results table of the README, from the CI run
named there, with the drawn core extracted. The plots below were typed out by doc/plots.py from
that run's folders.

.. image:: vref_temperature.png

.. image:: startup.png

VREF settles long before t0 + 100 us on every ramp and overshoots its final value by 1.3% at
most in the runs with a figure (ff_hot, 100 us ramp). The start-up holds the op-amp's first-stage output high until
the sensed core current passes half its working value, and an over-current clamp keeps the
op-amp from winding up while VDD is too low for the core's cascoded legs. VOK rises once the
core current is past 0.6 of its final value. At ss_cold the 100 us and 1 ms ramps stop in the
simulator on a Q3 unit, so they give no figure (open list). VREF does not rise monotonically. On the 10 us ramp at tt
it reaches 0.78 V at 14 us, falls back to 0.42 V at 18 us and then settles by about 25 us, and
the 100 us ramp shows a smaller dip near 65 us (CI run of commit 0cbcfb1). This dip is not traced
yet and is on the open list.

.. image:: layout.png

The drawn core measures about 170,800 um2 (signoff's area figure); it passes the kit's DRC and
matches its schematic in LVS.

Device stress
-------------

Switches, shifters and logic swing rail to rail, so at VDD = 3.6 V their gates see up to 3.6 V,
above the 3.3 V that the process specification allows for hv MOS. The stress bench lists every hv
MOS above 3.3 V in each state (enabled, disabled, each test selection, start-up) in the run's
stress_table.txt, and counts the analog devices whose gate oxide sees more than 3.3 V in a DC
state. That count is 0 at tt and ss_cold. With EN low at 3.6 V (ff_hot) it is 44, the bias
mirrors, cascodes and V-to-I devices with VDD across gate and drain, so this stands on the open
list. The
start-up state shows inner nodes of long stacks near 9 V, which the design notes trace to the
model rather than the circuit.

Open items
----------

Every item of signoff/pending is open. The main ones are the Python model, the flow run of
bgr_ctrl, the analog gate oxide with EN low at 3.6 V, and simulator stops on the Q3 node in
the ss_cold start-up with the 100 us and 1 ms ramps.
