trim bench: VREF at 27 C over every code
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp
.param code=-32

.control
* The core loop has no Newton start from zero, so the first point comes from a pseudo-transient
* and the sweep continues from it, one code a step.
optran 1 1 1 50n 100u 20u
dc vcodestep 0 63 1
let chain = v(xtop.iptat_o) - v(xtop.vbe2)
let vrefs = v(vref)
let span_down = (vrefs[32] - vrefs[0]) * 1000
let span_up = (vrefs[63] - vrefs[32]) * 1000
let steps = (vrefs[1,63] - vrefs[0,62]) * 1000
let step_max = vecmax(abs(steps))
let step_min = vecmin(steps)
let vref_nominal = vrefs[32]
let chain_min = vecmin(chain)
echo "span_down_mv = $&span_down"
echo "span_up_mv = $&span_up"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "vref_nominal_v = $&vref_nominal"
echo "chain_min_v = $&chain_min"
.endc
.end
