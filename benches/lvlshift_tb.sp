lvlshift_tb: bgr_lvlshift alone, power-up without VDDL, switching, and VDDL lost with the input high

* VDD ramps over 10 us with VDDL absent. VDDL comes up at 20 us, the input rises at 30 us, falls at
* 40 us and rises again at 50 us. VDDL then falls in 1 us at 60 us, returns at 80 us, and falls
* over 100 us from 100 us. The input comes from a VDDL gate, so a high input follows VDDL.
vsupply vdd_source 0 pwl(0 0 10u {vdd})
rsupply vdd_source vdd 1
vlogic vddl_source 0 pwl(0 0 20u 0 21u {vddl} 60u {vddl} 61u 0 80u 0 81u {vddl} 100u {vddl} 200u 0)
rlogic vddl_source vddl 10
vstate state 0 pwl(0 0 30u 0 30.002u 1 40u 1 40.002u 0 50u 0 50.002u 1)
bin in_source 0 v='v(vddl) * v(state)'
rin in_source in 1k

xshift vddl vdd 0 in out outb bgr_lvlshift

* the test mux's gates as load
cout out 0 100f
coutb outb 0 60f

.control
tran 2n 220u 0 20n
meas tran powerup_max max v(out) from=0 to=20u
meas tran idd_low avg i(vsupply) from=25u to=29u
meas tran idd_high avg i(vsupply) from=45u to=49u
meas tran idd_absent avg i(vsupply) from=210u to=220u
meas tran rise_at when v(out)='vdd/2' rise=1 from=29u
meas tran fall_at when v(out)='vdd/2' fall=1 from=39u
meas tran release_at when v(out)='vdd/2' fall=1 from=59u
meas tran fast_max max v(out) from=63u to=80u
meas tran back avg v(out) from=90u to=99u
meas tran slow_max max v(out) from=200u to=220u
meas tran slow_at when v(out)='vdd/2' fall=1 from=100u
meas tran trip find v(vddl) at=slow_at
meas tran det_low max v(xshift.det) from=25u to=59u
let idd_ua = -idd_high * 1e6
let idd_low_ua = -idd_low * 1e6
let idd_absent_ua = -idd_absent * 1e6
let rise_ns = (rise_at - 30u) * 1e9
let fall_ns = (fall_at - 40u) * 1e9
let release_ns = (release_at - 60u) * 1e9
echo "powerup_out_v = $&powerup_max"
echo "idd_in_high_ua = $&idd_ua"
echo "idd_in_low_ua = $&idd_low_ua"
echo "idd_vddl_absent_ua = $&idd_absent_ua"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "det_low_v = $&det_low"
echo "fast_loss_out_v = $&fast_max"
echo "release_ns = $&release_ns"
echo "vddl_back_out_v = $&back"
echo "slow_loss_out_v = $&slow_max"
echo "trip_vddl_v = $&trip"
.endc
.end
