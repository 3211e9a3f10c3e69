idd bench: supply current from a transient, enabled, test mode off
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Nodes held by off channels
* alone (EN low, the npn dummies) otherwise leave gmin stepping nowhere to land. Not in the
* configuration, because it stops the start-up bench's 1 ms ramp at tt.
.options rshunt=1e12

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
tran 0.5u 200u
meas tran vdd_current avg i(vsupply) from=100u to=200u
meas tran chain avg v(xtop.iptat_o) from=100u to=200u
meas tran chain_bottom avg v(xtop.vbe2) from=100u to=200u
let chain_v = chain - chain_bottom
let idd = -vdd_current * 1e6
echo "idd_ua = $&idd"
echo "chain_v = $&chain_v"

* disabled: EN low, every block off
alterparam en=0
reset
op
let idd_off = -i(vsupply) * 1e6
echo "idd_off_ua = $&idd_off"
.endc
.end
