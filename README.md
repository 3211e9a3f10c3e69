# Curvature-corrected bandgap reference for IHP SG13G2

A bandgap voltage reference for a power-management chip on IHP SG13G2, running from 3.0 to 3.6 V.
It gives about 1.01 V and removes the curvature of V_BE by V_GO extraction: a Kuijk core of
npn13G2 sets a PTAT current, a second npn (Q2) takes that current and a third (Q3) takes a
temperature-constant one from a V-to-I converter, and a gm-cell summer adds G·(V_BE2 − V_BE3) to
the core output V_O. One PTAT trim at 27 C then sets VREF. Every block is a hand-written ngspice
subcircuit on the kit's npn13G2, sg13_hv MOS, rppd and cap_cmim devices, and the test decoder is
synthesisable SystemVerilog run inside ngspice through d_cosim under Icarus.

```
 bgr_bias (constant gm) ----------------------------------------------> IB of every block
 bgr_startup --> PG, STUP                       VOK --> bgr_dnshift --> bgr_ctrl --> READY
 bgr_core: bgr_kuijk (bgr_opamp, QA, QB x8, R1, R2A, R2B) --> IPTAT_O --> bgr_trim --> V_O
           Q2 at VBE2 (bottom of the trim chain), Q3 at VBE3, MT --> R_T --> VPTAT
 V_O --> bgr_vtoi --> I3 into Q3
 VBE2, VBE3, V_O --> bgr_summer --> VREF_I --> bgr_buffer --> VREF
 V_O, VPTAT, VREF --> bgr_testmux --> ATEST      (selects from bgr_ctrl through bgr_lvlshift)
 EN, TRIM[5:0]: static VDD-level pins
```

The reference is about 1.01 V rather than 1.2 V because the kit's npn13G2 card scales NF with
temperature (TNF) but keeps the nominal NF inside IS(T), which lowers the extrapolated V_GO to
about 1.01 V. VREF_TARGET is VREF at 27 C at the nominal code on a typical part. The datasheet is
doc/datasheet.rst.

## Results

Every figure below is from the schematic (transistors with estimated wire loads), at the corner
named, from the bench named, in the whole sign-off run recorded in doc/datasheet.rst. Nothing is
extracted yet, so no figure is from a layout, and the model is not built yet.

RESULTS_TABLE

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

    bash .ci/run            # installs what it needs, then the unit tests, sign-off and the open list
    make main               # the typical-corner whole-circuit run (VREF with the logic acting) and the trim

`make check` is the test command: the unit tests (pytest), then `signoff run` on every
configuration in signoff/, then the list in signoff/pending. `make main` needs the Python
packages of requirements.txt, which .ci/run installs into build/venv.

The project needs these tools on the machine: ngspice 45 with its XSPICE code models and
d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, which judges every
bench against the specification's rows. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written subcircuits; bgr_trim.sp is typed out by gen_trim.py |
| rtl/ | bgr_ctrl.sv, test decoder and READY timer |
| benches/ | the sign-off benches (plain ngspice decks, the tc command bench and their post scripts) and the block benches used while designing |
| bgr/ | product code: the trim code (trim.py), the measurements and the netlist reader |
| tests/ | unit tests, their inputs (cases/), the logic bench (logic/) and planted faults (faults/) |
| signoff/ | the configuration, the copy of the locked rows and the open list |
| doc/ | datasheet, design notes and the design review table |
