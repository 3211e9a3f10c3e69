stability bench: loop gain of the core, summer and buffer loops by Tian probes
* The blocks are wired as in bgr_top, with each loop opened by a probe: core at the op-amp
* output (AMP to PG), summer at its feedback input (VREF_I to VFB), buffer at FB (VREF to FB).
* 1 pS from every node to ground, as in the other benches with an operating point; without it
* the operating point at ss_bcs (a crossing) failed on both solvers
.options rshunt=1e12
.param cload=10p code=0
.param vac_core=0 iac_core=0 vac_summer=0 iac_summer=0 vac_buffer=0 iac_buffer=0

* supplies and static pins
vsupply vdd_source 0 {vdd}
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

* blocks as in bgr_top
xbias vdd 0 en stup ib_core ib_vtoi ib_sum ib_buf vbn bgr_bias
xstartup vdd 0 en stup vbn pg stage1 isense vok bgr_startup
xcore vdd 0 en ib_core amp pg stage1 isense iptat_o vbe2 vbe3 vptat ptest_h ptest_hb bgr_kuijk
xtrim vdd 0 iptat_o vbe2 v_o trim0 trim1 trim2 trim3 trim4 trim5 bgr_trim
xvtoi vdd 0 en v_o ib_vtoi vbe3 vtoi_c vtoi_c bgr_vtoi
xsummer vdd 0 en vbe2 vbe3 v_o vref_i vfb ib_sum bgr_summer_amp
xbuffer vdd 0 en vref_i vref fb ib_buf bgr_buffer_amp
xmux vdd 0 v_o vptat vref atest sel_h0 sel_h1 sel_h2 sel_hb0 sel_hb1 sel_hb2 bgr_testmux
xshift0 vddl vdd 0 sel0 sel_h0 sel_hb0 bgr_lvlshift
xshift1 vddl vdd 0 sel1 sel_h1 sel_hb1 bgr_lvlshift
xshift2 vddl vdd 0 sel2 sel_h2 sel_hb2 bgr_lvlshift
xshift3 vddl vdd 0 sel1 ptest_h ptest_hb bgr_lvlshift
xdnshift vdd vddl 0 vok vok_l bgr_dnshift
xw_pg pg 0 cparasitic c=20f
xw_stage1 stage1 0 cparasitic c=10f
xw_vo v_o 0 cparasitic c=30f
xw_vtoi_c vtoi_c 0 cparasitic c=5f
xw_vrefi vref_i 0 cparasitic c=15f
xw_vref vref 0 cparasitic c=40f
cvok vok_l 0 5f

* probes
vprobe_core amp pg dc 0 ac {vac_core}
iprobe_core 0 amp dc 0 ac {iac_core}
vprobe_summer vref_i vfb dc 0 ac {vac_summer}
iprobe_summer 0 vref_i dc 0 ac {iac_summer}
vprobe_buffer vref fb dc 0 ac {vac_buffer}
iprobe_buffer 0 vref dc 0 ac {iac_buffer}

* VREF load and the meter on ATEST
cload vref 0 {cload}
rmeter atest 0 100meg

.control
optran 1 1 1 50n 100u 20u

* core loop
alter @vprobe_core[acmag] = 1
ac dec 40 10 100meg
let vx = v(amp)
let ix = i(vprobe_core)
alter @vprobe_core[acmag] = 0
alter @iprobe_core[acmag] = 1
ac dec 40 10 100meg
let d = 2*(ac1.ix*v(amp) - ac1.vx*i(vprobe_core)) + ac1.vx + i(vprobe_core)
let loop_db = db(-1/(1 - 1/d))
let loop_deg = 180/pi*cph(-1/(1 - 1/d))
meas ac core_fc_hz when loop_db=0 fall=1
meas ac core_phase find loop_deg when loop_db=0 fall=1
let core_pm_deg = 180 + core_phase
echo "core_pm_deg = $&core_pm_deg"
alter @iprobe_core[acmag] = 0

* summer loop
alter @vprobe_summer[acmag] = 1
ac dec 40 10 100meg
let vx = v(vref_i)
let ix = i(vprobe_summer)
alter @vprobe_summer[acmag] = 0
alter @iprobe_summer[acmag] = 1
ac dec 40 10 100meg
let d = 2*(ac3.ix*v(vref_i) - ac3.vx*i(vprobe_summer)) + ac3.vx + i(vprobe_summer)
let loop_db = db(-1/(1 - 1/d))
let loop_deg = 180/pi*cph(-1/(1 - 1/d))
meas ac summer_fc_hz when loop_db=0 fall=1
meas ac summer_phase find loop_deg when loop_db=0 fall=1
let summer_pm_deg = 180 + summer_phase
echo "summer_pm_deg = $&summer_pm_deg"
alter @iprobe_summer[acmag] = 0

* buffer loop
alter @vprobe_buffer[acmag] = 1
ac dec 40 10 100meg
let vx = v(vref)
let ix = i(vprobe_buffer)
alter @vprobe_buffer[acmag] = 0
alter @iprobe_buffer[acmag] = 1
ac dec 40 10 100meg
let d = 2*(ac5.ix*v(vref) - ac5.vx*i(vprobe_buffer)) + ac5.vx + i(vprobe_buffer)
let loop_db = db(-1/(1 - 1/d))
let loop_deg = 180/pi*cph(-1/(1 - 1/d))
meas ac buffer_fc_hz when loop_db=0 fall=1
meas ac buffer_phase find loop_deg when loop_db=0 fall=1
let buffer_pm_deg = 180 + buffer_phase
echo "buffer_pm_deg = $&buffer_pm_deg"
.endc
.end
