offsets_summer bench: VREF - V_O of the summer and buffer, and I3 of the V-to-I, from ideal inputs
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/cells/bgr_buffer.sp

.options rshunt=1e12

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* summer and buffer: V_BE2 - V_BE3 held at 18 mV, V_O at 1.0 V
isum ib_sum 0 dc 2u
ibuf ib_buf 0 dc 2u
vvbe2 vbe2 0 dc 0.6665
vdv vbe2 vbe3 dc 0.018
vvo v_o 0 dc 1.0
xsummer vdd 0 en vbe2 vbe3 v_o vref_i ib_sum bgr_summer
xbuffer vdd 0 en vref_i vref ib_buf bgr_buffer

* V-to-I from the same V_O, its output held at a V_BE3-like level by the meter
ib ib 0 dc 2u
xvtoi vdd 0 en v_o ib i3_out vc vc bgr_vtoi
vi3 i3_out 0 dc 0.65

.control
optran 1 1 1 50n 100u 20u
op
let summer_offset_mv = (v(vref) - v(v_o)) * 1e3
let i3_ua = i(vi3) * 1e6
print summer_offset_mv
print i3_ua
.endc
.end
