VDDL loss bench: the test selects and ATEST let go when the logic supply falls during a reading
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp

* The run starts from the working point with VDDL up. VDDL falls in 1 us at 20 us with V_O
* selected, returns at 60 us, and falls again over 20 us from 85 us with VPTAT selected (SEL1
* and PTEST).
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vlogic vddl_source 0 pwl(0 {vddl} 20u {vddl} 21u 0 60u 0 61u {vddl} 85u {vddl} 105u 0)
rlogic vddl_source vddl 10

* static VDD-level pins at the nominal code
ren vdd_source en 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k

* Logic outputs run on VDDL, so a select that is high follows VDDL down and stays at 0 V while
* VDDL is gone. Each drives its shifter through 1 kohm as in the top bench.
vstate0 state0 0 pwl(0 0 5u 0 5.002u 1 50u 1 50.002u 0)
vstate1 state1 0 pwl(0 0 70u 0 70.002u 1)
bsel0 sel0_source 0 v='v(vddl_source) * v(state0)'
rsel0 sel0_source sel0 1k
bsel1 sel1_source 0 v='v(vddl_source) * v(state1)'
rsel1 sel1_source sel1 1k
rptest sel1_source ptest 1k
rsel2 sel2 0 1k

xtop vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 ptest vok_l atest vref bgr_top

* loads: VREF's capacitor, the 100 Mohm meter with its 10 pF on ATEST, and a 1 Mohm load that
* is switched in 2 us after each loss, so an ATEST left on its node would be pulled off it
cload vref 0 10p
cvok vok_l 0 5f
rmeter atest 0 100meg
cmeter atest 0 10p
sdrain atest drain_load drain_control 0 drain_relay
rdrain drain_load 0 1meg
vdrain drain_control 0 pwl(0 0 23u 0 23.005u 1 60u 1 60.005u 0 107u 0 107.005u 1)
.model drain_relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

* 1 pS from every node to ground, as in the testload bench, for the operating point
.options klu rshunt=1e12
.save v(vref) v(atest) v(vddl) v(xtop.v_o) v(xtop.vptat) v(xtop.iptat_o) v(xtop.vbe2) v(xtop.sel_h0)
+ v(xtop.sel_h1) v(xtop.sel_h2) v(xtop.ptest_h)

.control
* no Newton start from zero for the core loop: the operating point comes from a pseudo-transient
optran 1 1 1 50n 100u 20u
* The step limit is 10 ns, because the tt run stopped with 'timestep too small' on a Q3 unit as
* the shifters let go at 95 us with 50 ns (also with chgtol=1e-12), and ff_hot at 98 us with 20 ns.
tran 5n 145u 0 10n

* the core must carry its PTAT current from the start
meas tran chain find v(xtop.iptat_o) at=1u
meas tran vbe2 find v(xtop.vbe2) at=1u

* readings while each selection is on, with VDDL up
meas tran on_vo avg v(xtop.v_o) from=15u to=20u
meas tran on_atest_vo avg v(atest) from=15u to=20u
meas tran on_vptat avg v(xtop.vptat) from=80u to=85u
meas tran on_atest_vptat avg v(atest) from=80u to=85u

* shifter outputs while VDDL is gone, from 2 us after it reaches 0 V
meas tran high_a0 max v(xtop.sel_h0) from=23u to=60u
meas tran high_a1 max v(xtop.sel_h1) from=23u to=60u
meas tran high_a2 max v(xtop.sel_h2) from=23u to=60u
meas tran high_a3 max v(xtop.ptest_h) from=23u to=60u
meas tran high_b0 max v(xtop.sel_h0) from=107u to=145u
meas tran high_b1 max v(xtop.sel_h1) from=107u to=145u
meas tran high_b2 max v(xtop.sel_h2) from=107u to=145u
meas tran high_b3 max v(xtop.ptest_h) from=107u to=145u

* ATEST, the node that was selected and the PTAT leg's output at the end of each loss
meas tran end_vo find v(xtop.v_o) at=59u
meas tran end_atest_a find v(atest) at=59u
meas tran end_vptat find v(xtop.vptat) at=144u
meas tran end_atest_b find v(atest) at=144u
meas tran end_vref find v(vref) at=144u
meas tran start_vref avg v(vref) from=0 to=5u

let high = high_a0
if high_a1 > high
  let high = high_a1
end
if high_a2 > high
  let high = high_a2
end
if high_a3 > high
  let high = high_a3
end
if high_b0 > high
  let high = high_b0
end
if high_b1 > high
  let high = high_b1
end
if high_b2 > high
  let high = high_b2
end
if high_b3 > high
  let high = high_b3
end
let left = end_atest_a
if end_atest_b > left
  let left = end_atest_b
end
if chain - vbe2 < 0.2
  echo "vddl_loss: no PTAT current at the operating point"
  echo "shifter_high_v = nan"
else
  let on_vo_mv = abs(on_vo - on_atest_vo) * 1000
  let on_vptat_mv = abs(on_vptat - on_atest_vptat) * 1000
  let gap_vo_mv = (end_vo - end_atest_a) * 1000
  let vptat_left_mv = end_vptat * 1000
  let left_mv = left * 1000
  let vref_shift_mv = abs(end_vref - start_vref) * 1000
  echo "readback_vo_mv = $&on_vo_mv"
  echo "readback_vptat_mv = $&on_vptat_mv"
  echo "shifter_high_v = $&high"
  echo "atest_gap_vo_mv = $&gap_vo_mv"
  echo "vptat_left_mv = $&vptat_left_mv"
  echo "atest_left_mv = $&left_mv"
  echo "vref_shift_mv = $&vref_shift_mv"
end

set wr_singlescale
set wr_vecnames
wrdata vddl_loss_wave.txt v(vddl) v(atest) v(vref) v(xtop.v_o) v(xtop.vptat) v(xtop.sel_h0) v(xtop.sel_h1) v(xtop.ptest_h)
.endc
.end
