startup bench: VDD ramp from 0 V, settling of the core, the bias and VREF
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp
.param ramp=1 tramp=1e-4
* No leakage path and no step limit: either could start or hold the circuit. The 0.5 us output
* step is ngspice's only step limit here; at 0.1 us the ss_cold 10 us ramp ran past 10 minutes.
.csparam t_stop={tramp*3.0/vdd + 1.05e-3}

* SPARSE accepts any nonzero pivot: with its default pivtol of 1e-13 the runs that stop on an
* npn unit spent minutes reordering the matrix first (2.5 minutes to the ss_cold 10 us ramp's
* stop at 1.73 us, 8 s with this setting), and the start from power-down at ss_cold ran past
* its 10 minutes. Runs that went through on both gave the same figures within 0.03%
* (design notes, Start-up transients that stop on a Q3 unit). No conductance is added and no
* step is limited.
.options pivtol=1e-20

.control
* Final values are read from the ramp itself 1 ms after t0, so every corner gives them even where
* a DC operating point of the working state does not converge.
tran 0.5u $&t_stop
let core = v(xtop.iptat_o) - v(xtop.vbe2)
let bias = v(xtop.xbias.rs)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd_source) v(vref) core bias v(xtop.vbe2) v(xtop.vbe3) v(xtop.xcore.xloop.a) v(xtop.xcore.xloop.c) v(xtop.pg) v(xtop.stage1) v(xtop.vok) v(vdd) v(xtop.isense)
.endc
.end
