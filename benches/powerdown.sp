powerdown bench: operating point with EN low at a steady VDD, with no leakage path
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

.control
set filetype=ascii

* Newton, gmin and source stepping only. ngspice otherwise falls back to a pseudo-transient,
* whose end point is not an operating point, and reports success.
optran 1 1 1 0 0 0

* at the corner's supply
alterparam en=0
reset
op
if length(v(vdd)) > 0
  let idd_off = -i(vsupply) * 1e6
  let vref_off = v(vref) * 1e3
  echo "op_converged = 1"
  echo "idd_off_ua = $&idd_off"
  echo "vref_off_mv = $&vref_off"
else
  echo "op_converged = 0"
end

* at 3.6 V, for the stress post script
alterparam vdd=3.6
reset
op
if length(v(vdd)) > 0
  write stress_disabled.raw all
  let idd_off_top = -i(vsupply) * 1e6
  echo "idd_off_3v6_ua = $&idd_off_top"
else
  echo "op failed: disabled at 3.6 V"
end
.endc
.end
