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
let vos = v(xtop.v_o)
let k_v = (vrefs[63] - vrefs[0]) / (vos[63] - vos[0])
let offset = (vrefs[32] - v(xtop.v_o)[32]) * 1000
let vsd_1a = v(xtop.xsummer.xamp.s1a) - v(xtop.xsummer.xamp.y)
let vsd_1b = v(xtop.xsummer.xamp.s1b) - v(xtop.xsummer.xamp.x)
let vsd_27 = min(vsd_1a[32], vsd_1b[32])
echo "span_down_mv = $&span_down"
echo "span_up_mv = $&span_up"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "vref_nominal_v = $&vref_nominal"
echo "chain_min_v = $&chain_min"
echo "vref_minus_vo_mv = $&offset"
echo "k_v = $&k_v"
echo "summer_vsd_27_v = $&vsd_27"

* Summer pair 1 loses source-drain voltage as V_BE2 and V_BE3 fall, so its smallest V_SD is
* taken at the nominal code in a temperature sweep from 27 to 125 C.
alterparam code=0
reset
dc temp 27 125 7
let vsd_1a = v(xtop.xsummer.xamp.s1a) - v(xtop.xsummer.xamp.y)
let vsd_1b = v(xtop.xsummer.xamp.s1b) - v(xtop.xsummer.xamp.x)
let vsd_min = min(vecmin(vsd_1a), vecmin(vsd_1b))
let vsd_hot = min(vsd_1a[14], vsd_1b[14])
echo "summer_vsd_min_v = $&vsd_min"
echo "summer_vsd_125_v = $&vsd_hot"
.endc
.end
