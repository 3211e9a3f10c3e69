trim bench: VREF at 27 C over every code
.include $ROOT/cells/bgr_top.sp
.include $ROOT/benches/include/harness.sp

.control
let vrefs = vector(64)
let chains = vector(64)
let k = 0
while k < 64
  let code = k - 32
  alterparam code = $&code
  reset
  op
  let vrefs[k] = v(vref)
  let chains[k] = v(xtop.iptat_o) - v(xtop.vbe2)
  let k = k + 1
end

* every code must leave the core running
if vecmin(chains) < 0.2
  echo "trim: a code left the core without PTAT current"
  echo "span_down_mv = nan"
  echo "span_up_mv = nan"
  echo "step_max_mv = nan"
else
  let span_down = (vrefs[32] - vrefs[0]) * 1000
  let span_up = (vrefs[63] - vrefs[32]) * 1000
  let steps = (vrefs[1,63] - vrefs[0,62]) * 1000
  let step_max = vecmax(abs(steps))
  let step_min = vecmin(steps)
  echo "span_down_mv = $&span_down"
  echo "span_up_mv = $&span_up"
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  let vref_nominal = vrefs[32]
  echo "vref_nominal_v = $&vref_nominal"
end
.endc
.end
