psrr bench: supply rejection at VREF, test mode off
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/benches/include/harness.sp

* 1 pS from every node to ground, about a node's junction leakage. Nodes held by off channels
* alone (EN low, the npn dummies) otherwise leave gmin stepping nowhere to land. Not in the
* configuration, because it stops the start-up bench's 1 ms ramp at tt.
.options rshunt=1e12

.param acvdd=1

.control
* no Newton start from zero for the core loop: operating points come from a pseudo-transient
optran 1 1 1 50n 100u 20u
op
let chain = v(xtop.iptat_o) - v(xtop.vbe2)
if chain < 0.2
  echo "psrr: no PTAT current at the operating point"
  echo "psrr_10k_db = nan"
  echo "psrr_1meg_db = nan"
else
  ac dec 20 1 10meg
  let rejection = -db(v(vref))
  meas ac psrr_10k_db min rejection from=1 to=10e3
  meas ac psrr_dc_db find rejection at=1
  meas ac psrr_1meg_db find rejection at=1e6
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_curve.txt rejection
end
.endc
.end
