trim bench: VREF at 27 C over every code
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Nodes held by off channels
* alone (EN low, the npn dummies) otherwise leave gmin stepping nowhere to land. Not in the
* configuration, because it stops the start-up bench's 1 ms ramp at tt.
.options rshunt=1e12
* A charge tolerance 100 times the default: with 1e-14 the walk stopped with 'timestep too small'
* on a Q3 unit at its first code step at ff_hot, and the spans and steps at ss_cold moved by
* 0.01 mV or less with it.
.options chgtol=1e-12

.param code=0

.save v(vref) v(xtop.v_o) v(xtop.iptat_o) v(xtop.vbe2) v(codestep)
+ v(xtop.xsummer.xamp.s1a) v(xtop.xsummer.xamp.s1b) v(xtop.xsummer.xamp.x) v(xtop.xsummer.xamp.y)

.control
* The codes are stepped in time, 6 us each after 20 us at code 0, in two runs that start at code 0
* and walk down to -32 and up to +31 one code at a time. A DC sweep over the codes needed gmin
* stepping at every step at ss_cold and stopped part way, a fresh operating point at code -32 did
* not converge there, and a jump of 63 codes in one step stopped the transient. The buffer needs
* about 6 us to settle a step within 0.02 mV.
optran 1 1 1 50n 100u 20u
let start = 20u
let hold = 6u
foreach direction -1 1
  let sign = $direction
  if sign < 0
    let last = 32
  else
    let last = 31
  end
  let points = vector(4 * (last + 1))
  let k = 0
  while k <= last
    let points[4 * k] = start + (k - 1) * hold + 10n
    let points[4 * k + 1] = sign * k
    let points[4 * k + 2] = start + k * hold
    let points[4 * k + 3] = sign * k
    let k = k + 1
  end
  let points[0] = 0
  alter @vcodestep[pwl] = points
  let stop = start + last * hold + 1u
  tran 10n $&stop 0 100n
  set wr_singlescale
  set wr_vecnames
  if sign < 0
    wrdata trim_down.txt v(codestep) v(vref) v(xtop.v_o) v(xtop.iptat_o) v(xtop.vbe2)
  else
    wrdata trim_up.txt v(codestep) v(vref) v(xtop.v_o) v(xtop.iptat_o) v(xtop.vbe2)
  end
end

* Summer pair 1 loses source-drain voltage as V_BE2 and V_BE3 fall, so its smallest V_SD is
* taken at the nominal code in a temperature sweep from 27 to 125 C.
alterparam code=0
reset
dc temp 27 125 7
let vsd_1a = v(xtop.xsummer.xamp.s1a) - v(xtop.xsummer.xamp.y)
let vsd_1b = v(xtop.xsummer.xamp.s1b) - v(xtop.xsummer.xamp.x)
let vsd_27 = min(vsd_1a[0], vsd_1b[0])
let vsd_min = min(vecmin(vsd_1a), vecmin(vsd_1b))
let vsd_hot = min(vsd_1a[14], vsd_1b[14])
echo "summer_vsd_27_v = $&vsd_27"
echo "summer_vsd_min_v = $&vsd_min"
echo "summer_vsd_125_v = $&vsd_hot"
.endc
.end
