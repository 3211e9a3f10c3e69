testload bench: VREF shift while the test pin reads VREF into 10 pF and 1 Mohm
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp
.param rmeter=1meg cmeter=10p

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
op
let vref_free = v(vref)
let chain = v(xtop.iptat_o) - v(xtop.vbe2)
alterparam sel2=1
reset
op
let vref_loaded = v(vref)
let atest_loaded = v(atest)
if op1.chain < 0.2
  echo "testload: no PTAT current at the operating point"
  echo "vref_shift_mv = nan"
else
  let shift = abs(op1.vref_free - vref_loaded) * 1000
  let drop = (vref_loaded - atest_loaded) * 1000
  echo "vref_shift_mv = $&shift"
  echo "atest_drop_mv = $&drop"
end
.endc
.end
