testload bench: VREF shift while the test pin reads VREF into 10 pF and 1 Mohm
.include $ROOT/cells/bgr_top.sp
.include $ROOT/benches/include/harness.sp
.param rmeter=1meg cmeter=10p

.control
op
let vref_free = v(vref)
let chain = v(xtop.iptat_o) - v(xtop.vbe2)
alterparam sel2=1
reset
op
let vref_loaded = v(vref)
let atest_loaded = v(atest)
if chain < 0.2
  echo "testload: no PTAT current at the operating point"
  echo "vref_shift_mv = nan"
else
  let shift = abs(vref_free - vref_loaded) * 1000
  let drop = (vref_loaded - atest_loaded) * 1000
  echo "vref_shift_mv = $&shift"
  echo "atest_drop_mv = $&drop"
end
.endc
.end
