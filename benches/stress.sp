stress bench: largest voltage across every hv MOS, enabled, in each test selection and in two start-ups
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Without it the enabled point
* took the pseudo-transient over 10 minutes at tt. It judges no start and no power-down state:
* the EN-low state is taken without it in the powerdown bench, with the same post script.
.options rshunt=1e12

.param rmeter=1meg

.control
set filetype=ascii

* Gate oxide is judged at the top of the supply range, at every corner's process and temperature.
alterparam vdd=3.6

* working states
* Newton from zero does not find the core loop's point, so these come from a pseudo-transient.
optran 1 1 1 50n 100u 20u
reset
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

* start-up on a 10 us VDD ramp, from every node at 0 V
alterparam ramp=1
alterparam tramp=10u
reset
* 0.2 us step limit: this bench judges no start, and at ss_cold the ramp stopped on a Q3 unit at
* 1.4 us with 0.5 us and with trapezoidal integration, and ran through with 0.2 us (design notes,
* Start-up transients that stop on a Q3 unit)
tran 0.1u 60u 0 0.2u
if length(time) > 1
  write stress_startup.raw all
else
  echo "tran failed: startup"
end

* start from power-down: EN rising at 2 us with VDD at 3.6 V
alterparam ramp=0
alterparam en=0
alterparam ten=2u
reset
tran 0.1u 60u 0 0.2u
if length(time) > 1
  write stress_start_en.raw all
else
  echo "tran failed: start_en"
end
.endc
.end
