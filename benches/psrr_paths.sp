psrr_paths bench: share of each block's supply pin in the supply rejection at VREF
* The blocks are wired as in bgr_top, but each block's VDD pin hangs from the supply through a
* source of its own, so one AC run puts the ripple on exactly one block while the others stay quiet.
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_summer.sp
.include $ROOT/cells/bgr_buffer.sp
.param ac_core=0 ac_summer=0 ac_buffer=0 ac_bias=0 ac_vtoi=0 ac_startup=0 ac_rest=0 ac_all=0

* supply and static pins
vsupply vdd_source 0 dc {vdd} ac {ac_all}
rsupply vdd_source vdd 1
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10
ren vdd en 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k

* supply pin of each block
vpin_core vdd vdd_core dc 0 ac {ac_core}
vpin_summer vdd vdd_summer dc 0 ac {ac_summer}
vpin_buffer vdd vdd_buffer dc 0 ac {ac_buffer}
vpin_bias vdd vdd_bias dc 0 ac {ac_bias}
vpin_vtoi vdd vdd_vtoi dc 0 ac {ac_vtoi}
vpin_startup vdd vdd_startup dc 0 ac {ac_startup}
vpin_rest vdd vdd_rest dc 0 ac {ac_rest}

* blocks as in bgr_top
xbias vdd_bias 0 en stup ib_core ib_vtoi ib_sum ib_buf vbn bgr_bias
xstartup vdd_startup 0 en stup vbn pg stage1 isense vok bgr_startup
xcore vdd_core 0 en ib_core pg stage1 isense iptat_o vbe2 vbe3 vptat ptest_h ptest_hb bgr_core
xtrim vdd_rest 0 iptat_o vbe2 v_o trim0 trim1 trim2 trim3 trim4 trim5 bgr_trim
xvtoi vdd_vtoi 0 en v_o ib_vtoi vbe3 vtoi_c vtoi_c bgr_vtoi
xsummer vdd_summer 0 en vbe2 vbe3 v_o vref_i ib_sum bgr_summer
xbuffer vdd_buffer 0 en vref_i vref ib_buf bgr_buffer
xmux vdd_rest 0 v_o vptat vref atest sel_h0 sel_h1 sel_h2 sel_hb0 sel_hb1 sel_hb2 bgr_testmux
xshift0 vddl vdd_rest 0 sel0 sel_h0 sel_hb0 bgr_lvlshift
xshift1 vddl vdd_rest 0 sel1 sel_h1 sel_hb1 bgr_lvlshift
xshift2 vddl vdd_rest 0 sel2 sel_h2 sel_hb2 bgr_lvlshift
xshift3 vddl vdd_rest 0 sel1 ptest_h ptest_hb bgr_lvlshift
xdnshift vdd_rest vddl 0 vok vok_l bgr_dnshift

* wire loads as in bgr_top
xw_pg pg 0 cparasitic c=20f
xw_vo v_o 0 cparasitic c=30f
xw_vbe2 vbe2 0 cparasitic c=15f
xw_vbe3 vbe3 0 cparasitic c=15f
xw_iptat iptat_o 0 cparasitic c=15f
xw_vptat vptat 0 cparasitic c=25f
xw_vrefi vref_i 0 cparasitic c=15f
xw_vref vref 0 cparasitic c=40f
xw_atest atest 0 cparasitic c=40f
xw_isense isense 0 cparasitic c=10f
xw_stup stup 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=10f
xw_stage1 stage1 0 cparasitic c=10f
xw_vok vok 0 cparasitic c=10f
xw_ib1 ib_core 0 cparasitic c=20f
xw_ib2 ib_vtoi 0 cparasitic c=20f
xw_ib3 ib_sum 0 cparasitic c=20f
xw_ib4 ib_buf 0 cparasitic c=20f
xw_sel0 sel_h0 0 cparasitic c=15f
xw_sel1 sel_h1 0 cparasitic c=15f
xw_sel2 sel_h2 0 cparasitic c=15f
xw_ptest ptest_h 0 cparasitic c=15f

* loads: VREF's capacitor, the meter on ATEST, the logic input on VOK_L
cload vref 0 10p
rmeter atest 0 100meg
cmeter atest 0 10p
cvok vok_l 0 5f

.control
optran 1 1 1 50n 100u 20u
op
let chain = v(iptat_o) - v(vbe2)
if chain < 0.2
  echo "psrr_paths: no PTAT current at the operating point"
  quit 1
end

* one run a path, the whole supply last
foreach path core summer buffer bias vtoi startup rest all
  alterparam ac_$path = 1
  reset
  ac dec 10 1 10meg
  let rejection = -db(v(vref))
  meas ac rejection_10k find rejection at=10e3
  meas ac rejection_dc find rejection at=1
  meas ac rejection_1meg find rejection at=1e6
  echo "path_$path: psrr_dc_db = $&rejection_dc psrr_10k_db = $&rejection_10k psrr_1meg_db = $&rejection_1meg"
  alterparam ac_$path = 0
end
.endc
.end
