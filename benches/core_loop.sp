core loop bench: loop gain of the drawn Kuijk core alone, opened by a Tian probe from AMP to PG
* The bias of the op-amp and the cascodes is drawn from IBIAS by a resistor to VSS, about 2 uA at
* tt, in place of bgr_bias. The loads stand in for the trim chain, the V-to-I converter and the
* sense input of bgr_startup.
.param vac=0 iac=0

* supplies and static pins
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
ren vdd en 1k
rptest ptest_h 0 1k
rptestb vdd ptest_hb 1k

* bias sink into the op-amp's bias diode
rbias ibias 0 1.1meg

* loads of the outputs
rtrim iptat_o vbe2 75k
rvtoi vdd vbe3 600k
rsense isense 0 10meg
xw_pg pg 0 cparasitic c=20f

xdut vdd 0 en ibias amp pg stage1 isense iptat_o vbe2 vbe3 vptat ptest_h ptest_hb bgr_kuijk

* probe
vprobe amp pg dc 0 ac {vac}
iprobe 0 amp dc 0 ac {iac}

* kick
* The core also has a zero-current solution, which the pseudo-transient operating point found at
* ss_cold. As in bgr_startup, the first-stage output STAGE1 is pulled up while the sensed current
* is low, and the pull is off once the core runs, so it does not load the loop.
xsense_p down isense vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xsense_n down isense 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xok_p vok down vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xok_n vok down 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xpull stage1 vok vdd vdd sg13_hv_pmos w=1u l=2u ng=1

.control
* Straight to the pseudo-transient operating point: at ss_cold gmin and source stepping fail on
* the drawn core at each of the three operating points and took the run past 10 minutes. A reset
* drops the setting, so it is given again before each AC run.
optran 1 0 0 50n 100u 20u
op
let iptat_ua = (v(iptat_o) - v(vbe2)) / 75k * 1e6
echo "iptat_ua = $&iptat_ua"
if iptat_ua < 1
  echo "core carries no PTAT current"
  quit 1
end
if v(down) > 0.5
  echo "the kick is still pulling PG"
  quit 1
end

alterparam vac=1
reset
optran 1 0 0 50n 100u 20u
ac dec 40 10 100meg
let vx = v(amp)
let ix = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
optran 1 0 0 50n 100u 20u
ac dec 40 10 100meg
let d = 2*(ac1.ix*v(amp) - ac1.vx*i(vprobe)) + ac1.vx + i(vprobe)
let loop_db = db(-1/(1 - 1/d))
let loop_deg = 180/pi*cph(-1/(1 - 1/d))
meas ac loop_fc_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg when loop_db=0 fall=1
let loop_pm_deg = 180 + loop_phase
echo "loop_fc_hz = $&loop_fc_hz"
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
