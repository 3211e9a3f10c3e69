stress bench: largest voltage across every hv MOS in each state
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Nodes held by off channels
* alone (EN low, the npn dummies) otherwise leave gmin stepping nowhere to land. Not in the
* configuration, because the sequence bench at ff_hot stops on a Q3 unit with it.
.options rshunt=1e12

.param rmeter=1meg

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
set filetype=ascii
op
write stress_enabled.raw all
alterparam en=0
reset
op
write stress_disabled.raw all
alterparam en=1
alterparam sel0=1
reset
op
write stress_select_v_o.raw all
alterparam sel0=0
alterparam sel1=1
reset
op
write stress_select_vptat.raw all
alterparam sel1=0
alterparam sel2=1
reset
op
write stress_select_vref.raw all
alterparam sel2=0
alterparam ramp=1
alterparam tramp=10u
reset
* 0.5 us step limit, as in the startup bench: with 0.2 us the ss_cold run stopped on a Q3 unit
* at 7.3 us, with 0.1 and 0.5 us it ran through (design notes, Start-up transients that stop on
* a Q3 unit)
tran 0.1u 60u 0 0.5u
write stress_startup.raw all
.endc
.end
