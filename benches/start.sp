start bench: EN rising at a steady VDD, from the power-down operating point
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp
.param en=0 ten=2u tedge=100n

.control
* power-down state; the run stops here if it has no operating point
op
let core = v(xtop.iptat_o) - v(xtop.vbe2)
let bias = v(xtop.xbias.rs)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata start_op.txt core bias idd v(xtop.pg) v(xtop.stup) v(xtop.vok) v(vref)

* EN edge at 2 us; final values from the end of the run, 200 us after it
tran 0.1u 202.1u
let core = v(xtop.iptat_o) - v(xtop.vbe2)
let bias = v(xtop.xbias.rs)
wrdata start_wave.txt v(en) v(vref) core bias v(xtop.vbe2) v(xtop.vbe3) v(xtop.xcore.xloop.a) v(xtop.xcore.xloop.c) v(xtop.pg) v(xtop.stage1) v(xtop.vok) v(vdd) v(xtop.isense) v(xtop.v_o) v(xtop.iptat_o) v(xtop.vref_i)
.endc
.end
