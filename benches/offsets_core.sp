offsets_core bench: offset of the Kuijk op-amp in the closed core, V_B - V_A
.include $ROOT/cells/bgr_core.sp

.options rshunt=1e12

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* core with its bias, start-up and trim chain at code 0; the other blocks' bias outputs sink into
* a V_SG-like level and Q3 takes about I3 from an ideal source
xbias vdd 0 en stup ib_core ib_load ib_load ib_load vbn bgr_bias
xstartup vdd 0 en stup vbn pg stage1 isense vok bgr_startup
xcore vdd 0 en ib_core pg stage1 isense iptat_o vbe2 vbe3 vptat 0 vdd bgr_core
xtrim vdd 0 iptat_o vbe2 v_o 0 0 0 0 0 0 bgr_trim
vib_load ib_load 0 {vdd-1}
iq3 vdd vbe3 dc 2.1u

.control
optran 1 1 1 50n 100u 20u
op
let chain = v(v_o) - v(vbe2)
if chain < 0.2
  echo "offsets_core: no PTAT current at the operating point"
  echo "vos1_mv = nan"
else
  let vos1_mv = (v(xcore.xloop.b) - v(xcore.xloop.a)) * 1e3
  print vos1_mv
end
.endc
.end
