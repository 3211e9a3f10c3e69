# Curvature-corrected bandgap reference for IHP SG13G2

A bandgap voltage reference for a power-management chip on IHP SG13G2, running from 3.0 to 3.6 V.
It gives about 1.01 V and removes the curvature of V_BE by V_GO extraction: a Kuijk core of
npn13G2 sets a PTAT current, a second npn (Q2) takes that current and a third (Q3) takes a
temperature-constant one from a V-to-I converter, and a gm-cell summer adds G·(V_BE2 − V_BE3) to
the core output V_O. One PTAT trim at 27 C then sets VREF. Every block is a hand-written ngspice
subcircuit on the kit's npn13G2, sg13_hv MOS, rppd and cap_cmim devices, and the test decoder is
synthesisable SystemVerilog run inside ngspice through d_cosim under Icarus.

```
 bgr_bias (constant gm) ----------------------------------------------> IB of every block, VBN
 bgr_startup --> STAGE1 pull-up and clamp, STUP kick   VOK --> bgr_dnshift --> bgr_ctrl --> READY
 bgr_core: bgr_kuijk, drawn (bgr_opamp, QA x2, QB x16, R1, R2A, R2B) --> IPTAT_O --> bgr_trim --> V_O
           Q2 x4 at VBE2 (bottom of the trim chain), Q3 x4 at VBE3, MT --> R_T --> VPTAT
 V_O --> bgr_vtoi (amplifier, PMOS pass device into R6, its twin) --> I3 into Q3
 VBE2, VBE3, V_O --> bgr_summer --> VREF_I --> bgr_buffer --> VREF
 V_O, VPTAT, VREF --> bgr_testmux --> ATEST      (selects from bgr_ctrl through bgr_lvlshift)
 EN, TRIM[5:0]: static VDD-level pins
```

The reference is about 1.016 V rather than 1.2 V because the kit's npn13G2 card scales NF with
temperature (TNF) but keeps the nominal NF inside IS(T), which lowers the extrapolated V_GO to
about 1.01 V. VREF_TARGET is VREF at 27 C at the continuous trim setting of least box TC on a
typical part, and the trim chain is centred so that the nominal code lands on it. The core (npn
array, Kuijk op-amp and core resistors) is drawn by layout/bgr_core.py with the kit's PCells, and
every whole-circuit bench simulates its extracted netlist. The datasheet is doc/datasheet.rst.

## Results

The figures below are from the CI run of `.ci/run` on commit 31643c8 (2026-12-25, started 12:03
UTC, fresh clone, empty HOME, 1254 s on 8 cores), which ended SIGNOFF OPEN for bgr.toml (every
row it missed is on the open list, signoff/pending), SIGNOFF PASS for bgr_core.toml and SIGNOFF
OPEN for bgr_summer.toml (the summer is not drawn yet). In every whole-circuit figure
the drawn core (bgr_kuijk with its op-amp) is its extracted netlist and every other block is its
schematic with estimated wire loads; the mismatch rows draw the kit's mismatch on every device,
the extracted core's included. The model rows come from the model bench and the
logic-after-routing rows from the flow bench of the same run. doc/characteristics.rst holds every
row of that run, typed out by doc/characteristics.py. Only a SIGNOFF PASS is signed off.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| VREF at the nominal code, whole circuit with logic (0.95 to 1.10 V tt, 0.90 to 1.15 V corners) | 1.0143 V | 1.0177 V | 1.0106 V | met |
| Box TC after trim, -40 to 125 C in 1 K steps (25 ppm/C) | 1.74 ppm/C | 2.65 ppm/C | 2.21 ppm/C | met |
| Worst box TC over the mismatch run (50 ppm/C) | 22.87 ppm/C, 30 of 30 samples | | | met |
| VREF after trim minus target over the mismatch run (±3 mV) | -0.71 to +0.90 mV, 30 of 30 | | | met |
| VREF before trim minus target over the mismatch run (reported) | -23.8 to +33.5 mV | | | printed |
| PSRR, lowest from DC to 10 kHz (50 dB) | 59.3 dB | 54.1 dB | 59.8 dB | met |
| PSRR at 1 MHz (30 dB, stretch) | 30.0 dB | 29.6 dB | 30.4 dB | printed (ss_cold misses the stretch goal) |
| Trim span down / up at 27 C (40 mV each) | 49.0 / 47.6 mV | 48.3 / 46.9 mV | 49.9 / 48.4 mV | met |
| Largest trim step at 27 C (2.0 mV) | 1.54 mV | 1.52 mV | 1.56 mV | met |
| Start from power-down, EN rising at a steady VDD: core / bias within 1% (100 us) | 10.2 / 1.7 us | no figure: the run stops on an npn unit 7.6 us after EN | 9.2 / 1.5 us | open at ss_cold |
| Start from power-down: VREF error from 100 us (0.5%) / overshoot (10%) / fall-backs (0) / VOK falls (0) | 0% / 0% / 0 / 0 | no figure | 0.00001% / 0.064% / 0 / 0 | open at ss_cold |
| EN-low operating point without a leakage path (converges) / supply current with EN low (reported) | yes / 0.90 uA | yes / 0.66 uA | yes / 1.06 uA | met |
| Start-up on VDD ramps of 10 us to 1 ms with EN tied to VDD: every startup row | 10 us: core 15.1 us, 1 fall-back, 1 VOK fall; 100 us and 1 ms: no figure | 1 ms: settle 0%, overshoot 0.32%, no fall-back, no VOK fall; 10 and 100 us: no figure | 10 us: 1 fall-back, 7.9% overshoot, 1 VOK fall; 100 us: 2.6% overshoot, 1 VOK fall; 1 ms: no figure | open |
| VREF at its code with VDDL, CLK and RST_N absent (0.5%) / READY faults (0) | 0% / 0 | no figure | 0% / 0 | open at ss_cold |
| Level-shifter output with VDDL gone (0.1 V) / V_O minus ATEST after VDDL loss (900 mV) | 0.9 nV / 968.1 mV | 0.01 nV / 981.7 mV | 0.6 uV / 945.1 mV | met |
| VREF shift, test pin reading VREF into 10 pF and 1 Mohm (0.5 mV) | 0.0056 mV | 0.0044 mV | 0.0168 mV | met |
| Test-pin readback error, high-impedance meter (2.0 mV) | 0.014 mV | 0.011 mV | 0.016 mV | met |
| Supply current, 3.3 V, 27 C (80 uA) | 55.4 uA | | | met |
| Phase margin of the core / summer / buffer loops, 2 and 30 pF (45 deg) | 66.3 / 66.1 / 72.8 deg | 66.5 / 68.6 / 74.9 deg | 65.8 / 62.8 / 68.9 deg | met |
| Drawn core alone, extracted: loop phase margin (45 deg, bgr_core.toml, DRC 0, LVS match) | 73.5 deg | 61.9 deg | 70.3 deg | met |
| Analog gate oxide above 3.3 V at 3.6 V, enabled, test selections, two start-ups (0) | 0 | 0 | 0 | met |
| Analog gate oxide above 3.3 V at 3.6 V with EN low (0) | 0 | 0 | 0 | met |
| Core op-amp alone: least first-stage V_SD above V_DSAT (100 mV) / sigma of V_OS1 over 30 samples (reported) | 129 mV / 0.365 mV | 113 mV | 121 mV | met |
| Logic bench failures / unknown outputs after reset (0) | 0 / 0 | | | met (Icarus, RTL) |
| Logic after routing: worst setup / hold slack, slow and fast cell corners with a 5% derate (0 ns) | 9.534 / 0.081 ns | | | met (flow bench) |
| Logic after routing: violations left by the detailed router (0) | 0 | | | met (flow bench) |
| Model box TC minus transistor box TC after the same trim (5 ppm/C) | 0.005 ppm/C | 0.046 ppm/C | 0.018 ppm/C | met |
| Model box TC after trim (10 ppm/C at tt, stretch) | 1.73 ppm/C | | | met |
| VREF noise 0.1 to 10 Hz, estimate from .noise (reported) | 34.4 uV rms | 29.3 uV rms | 41.5 uV rms | printed |

The start rows begin in the power-down state, with EN rising at a steady VDD, and the startup
rows on VDD ramps of 10 us, 100 us and 1 ms with EN tied to VDD. No bench that judges a start has
a leakage path or a step limit; most startup runs stop in the simulator on an npn unit at
near-zero current and give no figure (open list, q3_convergence), and so does the start from
power-down at ss_cold, 7.6 us after EN, as the start-up's detector flips. Where the start runs
through, the core current rings after it starts, up to about 1.45 times its final value and
down to 0.60 (tt) and 0.55 (ff_hot) of it, which the fall-back row does not count (waveforms of
the CI run of commit 8007e01, open list: core_ring_after_start). The faults of that run:
the buffer's swapped inputs fail psrr, the READY timer's uncleared count fails the logic bench,
and the trim chain's LSB unit typed at the wrong length fails the trim step row; the start-up's
first-stage pull removed is not caught, because the core starts without it (open list). The
drawn core's two faults, a QB unit of the npn array wired to A and the op-amp's inputs swapped
in the core's schematic, are both caught (bgr_core.toml).
The project's own rule count on the drawn core (layout/rules.py) finds 0 violations.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

    bash .ci/run            # installs what it needs, then the unit tests, sign-off and the open list
    make main               # the typical-corner whole-circuit run (VREF with the logic acting) and the trim

`make check` is the test command: it builds the control logic and the drawn core (layout, then
its extraction), runs the project's own rule count on the layout (layout/rules.py: LU.b and the
wide-metal spacing rules), the unit tests (pytest), then `signoff run` on every configuration in
signoff/ (bgr.toml, kind models, for the whole reference, and bgr_core.toml, kind analog, for the
drawn core), then prints the list in signoff/pending. `make main` needs the Python packages of
requirements.txt, which .ci/run installs into build/venv. Longer runs are make targets outside CI:
`make startup-mismatch` (start-up over the 30 mismatch samples), `make start-mismatch` (the start from power-down over the 30 samples at tt and ss_cold, not run yet), `make crossings` (the short
benches at the crossings of the ranges), `make model-offsets` (the offsets' mismatch runs),
`make model-yield` (10,000 draws of the offsets and npn areas through the model) and
`make top-variants` (whole-circuit start-up with VDDL 1 ms late, with RST_N held low, and with
both early, each at trim code +8 and CLK at 1 MHz).

`make flow` takes the control logic through the OpenROAD flow scripts at $FLOW_HOME (platform
ihp-sg13g2) up to detailed routing, in about a minute on one core (59 s in the CI run of commit cd05382), and prints what the flow
bench gives to signoff: the worst setup and hold slack over the standard cells' slow and fast
corners, timed by OpenSTA on the routed and extracted wires with a 5% derate, and the number of
violations the detailed router left. Its work goes to build/flow/orfs, where the timing reports
are reports/ihp-sg13g2/bgr_ctrl/base/timing_*.rpt and the flow's own logs lie under logs/.

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and
d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module in the
Python that $PYTHON_EXE names, Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME,
and `signoff`, which judges every bench against the specification's
rows and runs DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending,
which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written subcircuits; bgr_trim.sp is typed out by gen_trim.py |
| layout/ | the drawn core's script (bgr_core.py), the simulated copy of the extraction, with the npn units' self-heating off and the dummies left out (extracted.py), the project's own rule count (rules.py) and the layout picture |
| rtl/ | bgr_ctrl.sv, test decoder and READY timer |
| flow/ | the OpenROAD flow of bgr_ctrl: its configuration, constraints, track and routing settings, run script and post-route timing |
| benches/ | the sign-off benches (plain ngspice decks, the tc, stability and model command benches, their post scripts and the model yield script), the crossings configuration and the block benches used while designing (vtoi_tb, psrr_paths, out_tb, ctrl_cosim_tb, lvlshift_tb) |
| bgr/ | product code: the trim code (trim.py), the model of VREF (model.py), the measurements and the netlist reader |
| tests/ | unit tests, their inputs (cases/), the logic bench (logic/) and planted faults (faults/) |
| signoff/ | the two configurations, the copies of the locked rows and the open list |
| doc/ | datasheet, design notes and the design review table |
