testload bench: VREF shift while the test pin reads VREF into 10 pF and 1 Mohm
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Nodes held by off channels
* alone (EN low, the npn dummies) otherwise leave gmin stepping nowhere to land. Not in the
* configuration, because it stops the start-up bench's 1 ms ramp at tt.
.options rshunt=1e12

.param cmeter=10p

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
op
let vref_free = v(vref)
let chain = v(xtop.iptat_o) - v(xtop.vbe2)

* The loaded state is reached in a transient from the free one, as a tester reaches it: the VREF
* gate and the 1 Mohm meter close at 1 us. A fresh operating point of the loaded state failed
* every convergence aid at ff_hot and ran past 10 minutes.
alterparam ton2=1u
alterparam tmeter=1u
reset
tran 0.1u 30u 0 50n
meas tran vref_loaded avg v(vref) from=25u to=30u
meas tran atest_loaded avg v(atest) from=25u to=30u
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
