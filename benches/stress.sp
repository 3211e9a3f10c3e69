stress bench: largest voltage across every hv MOS in each state
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

.param rmeter=1meg

.control
set filetype=ascii

* Gate oxide is judged at the top of the supply range, at every corner's process and temperature.
alterparam vdd=3.6

* working states
* Newton from zero does not find the core loop's point, so these come from a pseudo-transient.
optran 1 1 1 50n 100u 20u
op
if length(v(vdd)) > 0
  write stress_enabled.raw all
else
  echo "op failed: enabled"
end
alterparam sel0=1
reset
op
if length(v(vdd)) > 0
  write stress_select_v_o.raw all
else
  echo "op failed: select_v_o"
end
alterparam sel0=0
alterparam sel1=1
reset
op
if length(v(vdd)) > 0
  write stress_select_vptat.raw all
else
  echo "op failed: select_vptat"
end
alterparam sel1=0
alterparam sel2=1
reset
op
if length(v(vdd)) > 0
  write stress_select_vref.raw all
else
  echo "op failed: select_vref"
end
alterparam sel2=0

* power-down state, a true operating point: no pseudo-transient to fall back on
optran 1 1 1 0 0 0
alterparam en=0
reset
op
if length(v(vdd)) > 0
  write stress_disabled.raw all
else
  echo "op failed: disabled"
end
alterparam en=1

* start-up on a 10 us VDD ramp, from every node at 0 V
alterparam ramp=1
alterparam tramp=10u
reset
tran 0.1u 60u
if length(time) > 1
  write stress_startup.raw all
else
  echo "tran failed: startup"
end
.endc
.end
