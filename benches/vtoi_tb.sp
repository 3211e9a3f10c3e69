vtoi_tb: bgr_vtoi alone, I3 against V_O/R6 over temperature, its loop gain and supply rejection
.include $ROOT/cells/bgr_summer.sp
.param vo=0.995 acvdd=0 vac=0 iac=0

* supply and enable
vsupply vdd_source 0 dc {vdd} ac {acvdd}
rsupply vdd_source vdd 1
ren vdd en 1k

* bias sinks as bgr_bias gives them
ib_vtoi ib_vtoi 0 dc 2u
ib_sum ib_sum 0 dc 2u

* V_O from a source of the R_O tap's resistance
vvo vo_source 0 dc {vo}
rvo vo_source v_o 100k
xw_vo v_o 0 cparasitic c=30f

* block on its own supply meter, its loop opened by a Tian probe between the pass device's drain
* (R6) and the amplifier input
vidd vdd vdd_vtoi dc 0
xvtoi vdd_vtoi 0 en v_o ib_vtoi i3_out vc vfb bgr_vtoi
vprobe vc vfb dc 0 ac {vac}
iprobe 0 vc dc 0 ac {iac}
xw_vc vc 0 cparasitic c=5f

* Q3 of four units with its wiring, read through a 0 V meter
vi3 i3_out vbe3 dc 0
xw_vbe3 vbe3 0 cparasitic c=15f
xq3_1 vbe3 vbe3 0 0 npn13G2 Nx=1 selft=0
xq3_2 vbe3 vbe3 0 0 npn13G2 Nx=1 selft=0
xq3_3 vbe3 vbe3 0 0 npn13G2 Nx=1 selft=0
xq3_4 vbe3 vbe3 0 0 npn13G2 Nx=1 selft=0

* the summer loads V_BE3 with its pair-1 gate; Q2 from a 4 uA leg as in the core
iq2 vdd vbe2 dc 4u
xw_vbe2 vbe2 0 cparasitic c=15f
xq2_1 vbe2 vbe2 0 0 npn13G2 Nx=1 selft=0
xq2_2 vbe2 vbe2 0 0 npn13G2 Nx=1 selft=0
xq2_3 vbe2 vbe2 0 0 npn13G2 Nx=1 selft=0
xq2_4 vbe2 vbe2 0 0 npn13G2 Nx=1 selft=0
xsummer vdd 0 en vbe2 vbe3 v_o vref_i ib_sum bgr_summer
xw_vrefi vref_i 0 cparasitic c=15f

* replica of R6 for V_O/R6 at each temperature
vr6 r6_top 0 dc 1
xrr_1 r6_top rr_1 0 rppd w=1u l=50u b=0
xrr_2 rr_1 rr_2 0 rppd w=1u l=50u b=0
xrr_3 rr_2 rr_3 0 rppd w=1u l=50u b=0
xrr_4 rr_3 rr_4 0 rppd w=1u l=50u b=0
xrr_5 rr_4 rr_5 0 rppd w=1u l=50u b=0
xrr_6 rr_5 rr_6 0 rppd w=1u l=50u b=0
xrr_7 rr_6 rr_7 0 rppd w=1u l=50u b=0
xrr_8 rr_7 rr_8 0 rppd w=1u l=50u b=0
xrr_9 rr_8 rr_9 0 rppd w=1u l=50u b=0
xrr_10 rr_9 rr_10 0 rppd w=1u l=50u b=0
xrr_11 rr_10 rr_11 0 rppd w=1u l=50u b=0
xrr_12 rr_11 rr_12 0 rppd w=1u l=50u b=0
xrr_13 rr_12 rr_13 0 rppd w=1u l=50u b=0
xrr_14 rr_13 rr_14 0 rppd w=1u l=50u b=0
xrr_15 rr_14 rr_15 0 rppd w=1u l=50u b=0
xrr_16 rr_15 rr_16 0 rppd w=1u l=50u b=0
xrr_17 rr_16 rr_17 0 rppd w=1u l=50u b=0
xrr_18 rr_17 rr_18 0 rppd w=1u l=50u b=0
xrr_19 rr_18 rr_19 0 rppd w=1u l=50u b=0
xrr_20 rr_19 rr_20 0 rppd w=1u l=50u b=0
xrr_21 rr_20 rr_21 0 rppd w=1u l=50u b=0
xrr_22 rr_21 rr_22 0 rppd w=1u l=50u b=0
xrr_23 rr_22 rr_23 0 rppd w=1u l=50u b=0
xrr_24 rr_23 rr_24 0 rppd w=1u l=50u b=0
xrr_25 rr_24 rr_25 0 rppd w=1u l=50u b=0
xrr_26 rr_25 rr_26 0 rppd w=1u l=50u b=0
xrr_27 rr_26 rr_27 0 rppd w=1u l=50u b=0
xrr_28 rr_27 rr_28 0 rppd w=1u l=50u b=0
xrr_29 rr_28 rr_29 0 rppd w=1u l=50u b=0
xrr_30 rr_29 rr_30 0 rppd w=1u l=50u b=0
xrr_31 rr_30 rr_31 0 rppd w=1u l=50u b=0
xrr_32 rr_31 rr_32 0 rppd w=1u l=50u b=0
xrr_33 rr_32 rr_33 0 rppd w=1u l=50u b=0
xrr_34 rr_33 rr_34 0 rppd w=1u l=50u b=0
xrr_35 rr_34 rr_35 0 rppd w=1u l=50u b=0
xrr_36 rr_35 0 0 rppd w=1u l=50u b=0

.control
* operating point at the corner's temperature, for the headroom figures
op
let vds_tail = v(xvtoi.tail)
let vds_pair = v(xvtoi.c2) - v(xvtoi.tail)
let vsd_load = v(vdd) - v(xvtoi.g)
let vsd_pass = v(vdd) - v(xvtoi.xp)
let vsd_pass_cascode = v(xvtoi.xp) - v(vc)
let vsd_out = v(vdd) - v(xvtoi.xo)
let vsd_out_cascode = v(xvtoi.xo) - v(vbe3)
echo "vtoi_vds_tail_v = $&vds_tail"
echo "vtoi_vds_pair_v = $&vds_pair"
echo "vtoi_vsd_load_v = $&vsd_load"
echo "vtoi_vsd_pass_v = $&vsd_pass"
echo "vtoi_vsd_pass_cascode_v = $&vsd_pass_cascode"
echo "vtoi_vsd_out_v = $&vsd_out"
echo "vtoi_vsd_out_cascode_v = $&vsd_out_cascode"
let idd_vtoi = i(vidd) * 1e6
echo "vtoi_idd_ua = $&idd_vtoi"

* loop gain by the Tian probe
alterparam vac=1
reset
ac dec 40 10 1g
let vx = v(vc)
let ix = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let d = 2*(ac1.ix*v(vc) - ac1.vx*i(vprobe)) + ac1.vx + i(vprobe)
let loop_db = db(-1/(1 - 1/d))
let loop_deg = 180/pi*cph(-1/(1 - 1/d))
meas ac vtoi_fc_hz when loop_db=0 fall=1
meas ac vtoi_phase find loop_deg when loop_db=0 fall=1
let vtoi_pm = 180 + vtoi_phase
let loop_dc = loop_db[0]
echo "vtoi_pm_deg = $&vtoi_pm"
echo "vtoi_loop_dc_db = $&loop_dc"
alterparam iac=0

* supply rejection of this path at VREF: G times the V_BE3 ripple, G = 1.1
alterparam acvdd=1
reset
ac dec 10 10 100k
let vbe3_ripple = mag(v(vbe3)) * 1.1
meas ac vbe3_10k find vbe3_ripple at=10k
meas ac vbe3_100 find vbe3_ripple at=100
let vtoi_psrr_10k = -db(vbe3_10k)
let vtoi_psrr_dc = -db(vbe3_100)
echo "vtoi_psrr_10k_db = $&vtoi_psrr_10k"
echo "vtoi_psrr_dc_db = $&vtoi_psrr_dc"
alterparam acvdd=0
reset

* I3 against V_O/R6 at -40, 27 and 125 C, each from its own operating point, because a
* 1 K sweep stalls in Q3 near -38 C at ss_cold
option temp=-40
op
let i3_m40 = i(vi3) * 1e6
let error_m40 = (i3_m40 * 1e-6 / (v(v_o) * (-i(vr6))) - 1) * 100
echo "i3_m40_ua = $&i3_m40"
echo "i3_error_m40_pct = $&error_m40"
set saved_m40 = $&error_m40
let vsd_m40 = min(v(xsummer.xamp.s1a) - v(xsummer.xamp.y), v(xsummer.xamp.s1b) - v(xsummer.xamp.x))
echo "summer_vsd_m40_v = $&vsd_m40"
option temp=27
op
let i3_27 = i(vi3) * 1e6
let error_27 = (i3_27 * 1e-6 / (v(v_o) * (-i(vr6))) - 1) * 100
echo "i3_27_ua = $&i3_27"
echo "i3_error_27_pct = $&error_27"
set saved_27 = $&error_27
let vsd_27 = min(v(xsummer.xamp.s1a) - v(xsummer.xamp.y), v(xsummer.xamp.s1b) - v(xsummer.xamp.x))
echo "summer_vsd_27_v = $&vsd_27"
let summer_error_27 = (v(vref_i) - v(v_o) - 1.1 * (v(vbe2) - v(vbe3))) * 1000
echo "summer_error_27_mv = $&summer_error_27"
option temp=125
op
let i3_125 = i(vi3) * 1e6
let error_125 = (i3_125 * 1e-6 / (v(v_o) * (-i(vr6))) - 1) * 100
echo "i3_125_ua = $&i3_125"
echo "i3_error_125_pct = $&error_125"
set saved_125 = $&error_125
let vsd_125 = min(v(xsummer.xamp.s1a) - v(xsummer.xamp.y), v(xsummer.xamp.s1b) - v(xsummer.xamp.x))
echo "summer_vsd_125_v = $&vsd_125"
* each operating point leaves its vectors in its own plot, so the three errors come back as variables
let cold = abs($saved_m40)
let room = abs($saved_27)
let hot = abs($saved_125)
let larger = (cold + room + abs(cold - room)) / 2
let i3_error_max = (larger + hot + abs(larger - hot)) / 2
echo "i3_error_max_pct = $&i3_error_max"
.endc
.end
