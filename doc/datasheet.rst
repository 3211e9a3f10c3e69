Bandgap reference datasheet
===========================

The reference gives about 1.016 V from a 3.0 to 3.6 V supply on IHP SG13G2. It removes the
curvature of V_BE by V_GO extraction and is trimmed once, at 27 C, by a 6-bit PTAT trim. The
figures on this page come from the CI run of commit 31643c8 (2026-12-25, started 12:03 UTC,
fresh clone, empty HOME, 1254 s on 8 cores). Its transistor-level runs simulate the drawn core (npn
array, Kuijk op-amp and core resistors) as its extracted netlist and every other block as its
schematic with estimated wire loads. Figures from the Python model say so.

Block diagram
-------------

::

    VDD ──┬────────────────────────────────────────────────────────────────┐
          │  bgr_bias (constant gm, R_W) ──> IB of every block             │
          │  bgr_startup ──> STAGE1 pull-up, bias kick ──> VOK             │
          │                                                                │
          │  bgr_core (drawn): op-amp ──> PG ──> M0, MO, MT mirrors        │
          │     QA x2, QB x16, R1, R2A/R2B    MO ──> IPTAT_O ──> bgr_trim ──> V_O
          │     Q2 x4 at VBE2, Q3 x4 at VBE3  MT ──> R_T ──> VPTAT         │
          │                                                                │
          │  V_O ──> bgr_vtoi (amplifier, pass device, R6) ──> I3 into Q3  │
          │  VBE2, VBE3, V_O ──> bgr_summer ──> VREF_I ──> bgr_buffer ──────> VREF
          │  V_O, VPTAT, VREF ──> bgr_testmux ───────────────────────────────> ATEST
          │                                                                │
    VDDL ─┴─ CLK, RST_N, TM[1:0], VOK ──> bgr_ctrl ──> SEL, PTEST (shifted), READY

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
   1.01 V, and VREF follows it. VREF_TARGET is 1.0143 V, VREF at 27 C at the continuous trim
   setting of least box TC on a typical part, and the chain's base resistor is centred so that
   the nominal code lands on it (tc bench at tt: setting -0.023 code, trimmed box TC 1.74 ppm/C).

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
V_PTAT = 56.0 mV and V_REF = 1.022 V at code 0 give an LSB of 1.56 mV and a new code of −5. The
tester reads VPTAT, V_O and then VREF, so that the pin sits near VREF when the VREF gate closes.

Test mode
---------

TM[1:0] selects what bgr_testmux puts on ATEST: 00 leaves the pin open, 01 gives V_O, 10 gives
VPTAT (MT and R_T draw current only then) and 11 gives VREF. bgr_ctrl drops every select for two
clocks before it raises a new one, so two transmission gates are never closed at once. V_O and
VPTAT must be read with a meter of 100 Mohm or more. The meter's current loads V_O through the
tap tree and the chain below the tap (about 100 kohm), so a 100 Mohm meter reads V_O about 1 mV
below its unloaded value (0.92 to 1.19 mV at the three corners in the model bench of the CI
run named above; design notes, V_O reading loaded by the meter). The trim uses V_O only to check V_REF − V_O, so this moves no code. VREF may be read into 10 pF and 1 Mohm, and
VREF itself then moves by less than 0.5 mV. Each new selection moves V_O, and VREF with it,
for some microseconds, as the VPTAT test leg switches on or as the meter's capacitance charges
from V_O: in the top bench of the CI run of commit
628734e, selecting VPTAT took VREF 2.7 to 5.0 % down and 1.4 to 1.7 % up, and selecting V_O after
VPTAT pulled it to 0.70 to 0.76 V, back within 0.5 % 8 to 12 us later (open list). VREF is not
to be used by the chip while a test selection changes.

Electrical characteristics
--------------------------

Typical, slow and fast corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow MOS and the
passives' worst case) and ff_hot (3.6 V, 125 C). VDDL is 1.2 V, 1.08 V and 1.32 V there.

.. include:: characteristics.rst

Untrimmed spread and yield
--------------------------

Before trim, VREF at 27 C lies from -34.4 to +28.5 mV of its target over the 30 fixed-seed mismatch
samples of the tc bench (tt, extracted core with the kit's mismatch), well inside the trim range
of -48 to +46.5 mV. The spread comes mostly from the npn units' area draw (a 10% sigma for each
unit instance in the kit's card) and from the summer and buffer offsets.

Longer records use the model. ``make model-yield`` draws the Kuijk op-amp offset (sigma 0.348 mV),
the summer and buffer offset with the V-to-I spread (sigma 0.893 mV), both from the mismatch runs
of ``make model-offsets``, and the area of every npn unit, 10,000 times with a fixed seed, and
trims each draw with bgr/trim.py. At tt, 7 draws (0.07%) would need a code beyond -32 to +31,
and every other draw meets both limits: the box TC after trim has a median of 7.2 ppm/C, a 99th
percentile of 26.1 ppm/C and a largest value of 39.3 ppm/C, and the trim error lies within -0.81
to +0.86 mV (model, ``make model-yield`` on the work tree of commit 42d5ea5 at tt). Mirror and
resistor mismatch are not drawn in it.

Model
-----

The Python model (bgr/model.py) computes VREF(T) from the signal-flow equations with parameters
fitted to block runs at the same corner: V_BE(I, T) of single npn13G2 units, I_PTAT(T) of the
extracted core, the trim chain's resistances, I3(T) of bgr_vtoi and the summer's gain. It trims
itself with the product code on its own 27 C readings. At every corner the model's box TC lies
within 0.1 ppm/C of the transistors' at the same code, and its VREF within 10 uV of theirs over
the whole range (model bench in that CI run: 0.005, 0.046 and 0.018 ppm/C at tt, ss_cold and ff_hot). The box TC after trim on the model at tt is 1.73 ppm/C
(the specification's stretch goal is 10 ppm/C). The sensitivities of VREF to the Kuijk op-amp's
offset and to the summer and buffer offsets are 6.8 and 1.0 at tt. The VREF noise from 0.1 to
10 Hz is an estimate from .noise of the whole circuit (ngspice has no noise in transient): 35.4 uV rms at tt, 30.1 at ss_cold and 42.8 at ff_hot.
The op-amp's flicker noise, multiplied by R_O/R1, dominates it.

The model also shows what a slip in the trim chain does. With the chain's LSB unit typed at the
wrong length in its generator (the planted fault trim_lsb_length_slip), the model bench at tt on
a patched copy of commit dd4a967 trims to code -20, leaves VREF 19.4 mV under its target and
gives a box TC of 59.67 ppm/C on the model and 59.65 ppm/C on the transistors, against 1.72 ppm/C
without the patch.

.. image:: model_temperature.png

Curves
------

The curves were typed out by doc/plots.py from the folders of the CI run of commit cd05382,
before the power-down scheme, the re-sized op-amp and the re-centred trim target, and were not
typed out again for this revision.

.. image:: vref_temperature.png

.. image:: psrr.png

.. image:: startup.png

The start is judged from the state the chip starts from. With EN low every node is held by a
device at the rail of its own mirror, each path from VDD to VSS is cut by one switch, and the
whole circuit has an operating point with no leakage path at every corner; it draws 0.90 uA at tt and 3.3 V (0.66 uA at ss_cold and 3.0 V, 1.06 uA at ff_hot and 3.6 V), most of it in the level shifters' VDDL sense legs and the op-amp's always-on clamp bias with
EN low (powerdown bench). From there EN rises through 1 kohm in 100 ns at a steady VDD, and the
start bench, with no leakage path and no step limit, finds the core within 1% of its current
10.2 us (tt) and 9.2 us (ff_hot) after EN and VREF within 0.01% from 100 us on, with no fall-back
and no fall of VOK. The core current rings on the way: it overshoots to about 1.45 times its
final value and dips to 0.60 (tt) and 0.55 (ff_hot) of it before settling (waveforms of the CI
run of commit 8007e01, same decks), which is open. At ss_cold the run stops in the simulator 7.6 us after EN, as the start-up's
detector flips, and gives no figure (open list); the CI run of commit eb48061, on the same
circuit and a different solver setting, had the core up 11.6 us after EN there. The start-up
holds the op-amp's first-stage output high until the sensed core current passes half its working
value and engages again only below a quarter, and VOK comes from a latch that EN clears. The core
also starts with the first-stage pull removed, from power-down and on 10 us ramps (the planted
fault startup_pull_removed is not caught), which is on the open list.

On VDD ramps with EN tied to VDD, the startup bench now runs with no leakage path and no step
limit, and most of its runs stop in the simulator on an npn unit at near-zero current (open list,
q3_convergence). The 10 us ramp at tt runs through but falls back: after the start-up lets go the
core rings with the over-current clamp and drops to 0.37 of its current before it settles, which
is open (startup_fall_back), and VOK rises once before the core runs on the 10 us ramps at tt and
ff_hot (startup_vok_drops). The startup curve below is from the CI run of commit cd05382, with
the leakage path of that time, and the chain's swing and VREF's dip before the core carries
current remain open items of the summer.

.. image:: trim.png

.. image:: tc_mismatch.png

.. image:: layout.png

The drawn core measures about 308,200 um2 (signoff's area figure in the CI run named above), larger than before with the
power-down switches, the longer folding sinks and the doubled zero resistor; the picture is from
the earlier drawing. It passes the kit's DRC and matches its schematic in LVS.

Device stress
-------------

Switches, shifters and logic swing rail to rail, above the 3.3 V that the process specification
allows for hv MOS. At VDD = 3.6 V their gates see up to 3.6 V enabled, in each test selection and
at the EN-low operating point, and up to 3.69 V for a moment on the start-ups (the stress bench's
VDD ramp and EN edge at the three corners, the CI run of commit 628734e). As EN
falls, the summer pulls V_O, the trim chain and Q2's and Q3's nodes below VSS, where only junction
leakage returns them (slowly when cold), so the trim tree's gates then see more than VDD. The
rail-to-rail devices are named one by one in benches/stress_rail_to_rail.txt, each with its
reason. Every other hv MOS stays at 3.3 V or less gate-source and gate-drain at 3.6 V at every
corner: enabled, in each test selection, on a 10 us VDD ramp and with EN rising at 3.6 V (stress
bench), and at the EN-low operating point (powerdown bench). No bench lets EN fall in a
transient.

Open items
----------

signoff/pending lists what is open, and CI prints it. The main items are the transients that
stop on an npn unit at near-zero current, now that no start is simulated with a leakage path or
a step limit (the start from power-down at ss_cold among them), the ring after release on the
10 us ramps at tt and ff_hot, VOK rising before the core runs on the fast ramps, the start-up
fault that the start bench does not catch, the spread of V_REF − V_O over the mismatch run, and the chain's swing
before the core starts.
