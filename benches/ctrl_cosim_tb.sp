bgr_ctrl in d_cosim driving bgr_lvlshift, bgr_dnshift and bgr_testmux
* The vvp is built by: iverilog -g2012 -o $ROOT/build/bgr_ctrl.vvp $ROOT/rtl/bgr_ctrl.sv

.model cosim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/bgr_ctrl.vvp"] delay=1e-10
.model to_logic adc_bridge in_low={0.35*vddl} in_high={0.65*vddl} rise_delay=1e-10 fall_delay=1e-10
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=3e-9 t_fall=3e-9

* supplies, VDDL absent until 3 us and again after 115 us
* VDD ramps up because the shifters are bistable with VDDL absent, and a DC
* operating point at full VDD may pick the state with every select high.
VVDD VDD 0 PWL(0 0 2u {vdd})
VVDDL VDDL 0 PWL(0 0 3u 0 4u {vddl} 115u {vddl} 116u 0)

* logic stimulus at VDDL level, 10 MHz clock with 2 ns edges
VCLK CLK 0 PULSE(0 {vddl} 50n 2n 2n 48n 100n)
VRST RST_N 0 PWL(0 0 6u 0 6.002u {vddl} 114u {vddl} 114.002u 0)
VTM1 TM1 0 PWL(0 0 20.03u 0 20.032u {vddl} 40.03u {vddl} 40.032u 0)
VTM0 TM0 0 PWL(0 0 10.03u 0 10.032u {vddl} 30.03u {vddl} 30.032u 0)

* VOK from the start-up circuit, VDD level through 1 kohm
VVOK VOK_S 0 PWL(0 0 8.03u 0 8.04u {vdd} 112.03u {vdd} 112.04u 0)
RVOK VOK_S VOK 1k
XDN VDD VDDL 0 VOK VOK_L bgr_dnshift

ABIN [CLK RST_N TM1 TM0 VOK_L] [d_clk d_rst_n d_tm1 d_tm0 d_vok] to_logic
ACTRL [d_clk d_rst_n d_tm1 d_tm0 d_vok] [d_ready d_sel2 d_sel1 d_sel0 d_ptest] cosim_ctrl
ABOUT [d_ready d_sel2 d_sel1 d_sel0 d_ptest] [READY SEL2_D SEL1_D SEL0_D PTEST_D] from_logic

* standard-cell drive strength stand-in
RS0 SEL0_D SEL0 1k
RS1 SEL1_D SEL1 1k
RS2 SEL2_D SEL2 1k
RSP PTEST_D PTEST 1k
CREADY READY 0 5f

XLS0 VDDL VDD 0 SEL0 SEL_H0 SEL_HB0 bgr_lvlshift
XLS1 VDDL VDD 0 SEL1 SEL_H1 SEL_HB1 bgr_lvlshift
XLS2 VDDL VDD 0 SEL2 SEL_H2 SEL_HB2 bgr_lvlshift
XLSP VDDL VDD 0 PTEST PTEST_H PTEST_HB bgr_lvlshift

* PTEST switch gates in the core
XPTN 0 PTEST_H 0 0 sg13_hv_nmos w=2u l=0.6u
XPTP VDD PTEST_HB VDD VDD sg13_hv_pmos w=2u l=0.45u

* test nodes and tester load
VVO VO_S 0 1.0
RVO VO_S V_O 75k
VVP VP_S 0 0.056
RVP VP_S VPTAT 13k
VVR VR_S 0 1.05
RVR VR_S VREF 10
XMUX VDD 0 V_O VPTAT VREF ATEST SEL_H0 SEL_H1 SEL_H2 SEL_HB0 SEL_HB1 SEL_HB2 bgr_testmux
RMETER ATEST 0 1meg
CMETER ATEST 0 10p

.option method=gear reltol=1e-4
.save v(sel_h0) v(sel_h1) v(sel_h2) v(sel_hb0) v(sel_hb1) v(sel_hb2) v(ptest_h) v(ptest_hb)
+ v(ready) v(vok) v(vok_l) v(atest) v(vddl) v(sel0) i(vvdd)

.control
tran 2n 120u

* select edges at VDD/2
meas tran t0_rise when v(sel_h0)=1.65 rise=1 td=9u
meas tran t0_fall when v(sel_h0)=1.65 fall=1 td=9u
meas tran t2_rise when v(sel_h2)=1.65 rise=1 td=9u
meas tran t2_fall when v(sel_h2)=1.65 fall=1 td=9u
meas tran t1_rise when v(sel_h1)=1.65 rise=1 td=9u
meas tran t1_fall when v(sel_h1)=1.65 fall=1 td=9u
meas tran tp_rise when v(ptest_h)=1.65 rise=1 td=9u
meas tran tp_fall when v(ptest_h)=1.65 fall=1 td=9u
let gap_vo_to_vref_clocks = (t2_rise - t0_fall) / 100n
let gap_vref_to_vptat_clocks = (t1_rise - t2_fall) / 100n
print gap_vo_to_vref_clocks gap_vref_to_vptat_clocks

* more than one select above VDD/2 at any time
let high_count = (v(sel_h0) gt 1.65) + (v(sel_h1) gt 1.65) + (v(sel_h2) gt 1.65)
meas tran max_selects_high max high_count

* READY after VOK, in clocks
meas tran t_vok when v(vok_l)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_vok_fall when v(vok_l)=0.6 fall=1
meas tran t_ready_fall when v(ready)=0.6 fall=1
let ready_clocks = (t_ready - t_vok) / 100n
let ready_drop_clocks = (t_ready_fall - t_vok_fall) / 100n
print ready_clocks ready_drop_clocks

* shifter levels in each mode
meas tran sel_h0_on find v(sel_h0) at=15u
meas tran sel_hb0_on find v(sel_hb0) at=15u
meas tran sel_h2_on find v(sel_h2) at=25u
meas tran sel_hb2_on find v(sel_hb2) at=25u
meas tran sel_h1_on find v(sel_h1) at=35u
meas tran ptest_h_on find v(ptest_h) at=35u
meas tran atest_vo find v(atest) at=15u
meas tran atest_vref find v(atest) at=25u
meas tran atest_vptat find v(atest) at=35u
meas tran idd_vref_mode avg i(vvdd) from=24u to=26u
meas tran idd_all_off avg i(vvdd) from=50u to=100u

* VDDL absent, at power-up and after 116 us
meas tran sel_max_vddl_absent_start max high_count from=0 to=3u
meas tran sel_h_max_vddl_absent_start max v(sel_h2) from=0 to=3u
meas tran sel_h_max_vddl_absent_end max v(sel_h2) from=117u to=120u
meas tran ptest_h_max_vddl_absent_end max v(ptest_h) from=117u to=120u
.endc
.end
