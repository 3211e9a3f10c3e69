start bench: EN rising at a steady VDD from power-down, or EN tied to VDD on a VDD ramp from 0 V
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* tvdd=0: VDD steady, EN rising at 2 us through its 1 kohm driver over 100 ns.
* tvdd>0: VDD ramps from 0 V over tvdd with EN following it.
.param tvdd=0
.param ramp={tvdd > 0} tramp={max(tvdd, 1u)} en={tvdd > 0} ten=2u tedge=100n
.csparam tvdd={tvdd}
.csparam t_stop={(tvdd > 0 ? tvdd*3.0/vdd : 2u) + 200.2u}

* SPARSE accepts any nonzero pivot: with its default pivtol of 1e-13 the runs that stop on an
* npn unit spent minutes reordering the matrix first (2.5 minutes to the ss_cold 10 us ramp's
* stop at 1.73 us, 8 s with this setting), and the start from power-down at ss_cold ran past
* its 10 minutes. Runs that went through on both gave the same figures within 0.03%
* (design notes, Start-up transients that stop on a Q3 unit). No conductance is added and no
* step is limited.
.options pivtol=1e-20

* No leakage path and no step limit: either could start or hold the circuit.
.control
set wr_singlescale
set wr_vecnames

* The run's first point is the power-down state with EN low, and the run stops there if it has
* no operating point. Final values from the end of the run, 200 us after EN's edge or VDD passing
* 3.0 V. The 0.5 us step is ngspice's only step limit here; at 0.1 us the ss_cold run took over
* 10 minutes.
tran 0.5u $&t_stop
* The core's own current as I_PTAT R1 across R1: the chain voltage swings before the output
* leg carries current, pushed by the summer through V_O, so it does not tell whether the core runs.
let core = v(xtop.xcore.xloop.b) - v(xtop.xcore.xloop.c)
let chain = v(xtop.iptat_o) - v(xtop.vbe2)
let bias = v(xtop.xbias.rs)
let idd = -i(vsupply)
wrdata start_wave.txt idd v(vdd_source) v(en) v(vref) core bias v(xtop.vbe2) v(xtop.vbe3) v(xtop.xcore.xloop.a) v(xtop.xcore.xloop.c) v(xtop.pg) v(xtop.stage1) v(xtop.vok) v(vdd) v(xtop.isense) v(xtop.v_o) v(xtop.iptat_o) v(xtop.vref_i) v(xtop.stup) chain
.endc
.end
