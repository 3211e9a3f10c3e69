startup bench: VDD ramp from 0 V, settling of the core, the bias and VREF
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp
.param ramp=1 tramp=1e-4

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
* final values from the operating point in the working state
op
let vref_final = v(vref)
let core_final = v(xtop.iptat_o) - v(xtop.vbe2)
let bias_final = v(xtop.xbias.rs)
let vdd_final = v(vdd_source)
echo "$&vref_final $&core_final $&bias_final $&vdd_final" > startup_final.txt

* ramp; the longest case ends 1.05 ms after VDD passes 3.0 V on a 1 ms ramp at 3.0 V
tran 0.1u 2.1m 0 0.5u
let core = v(xtop.iptat_o) - v(xtop.vbe2)
let bias = v(xtop.xbias.rs)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd_source) v(vref) core bias v(xtop.vbe2) v(xtop.vbe3) v(xtop.xcore.xloop.a) v(xtop.xcore.xloop.c)
.endc
.end
