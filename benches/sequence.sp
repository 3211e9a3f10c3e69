sequence bench: start-up with the logic pins in the orders the pins allow, at a trim code
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp

* Pin orders, chosen by the parameter order:
*   0  VDDL absent for the whole run (so are CLK and RST_N, which come from VDDL)
*   1  VDDL 1 ms late, RST_N released 10 us after it
*   2  VDDL at 5 us, RST_N held low
*   3  VDDL at 5 us, RST_N released at 8 us
* A time of 1 s lies past every run, so that pin stays low. CLK starts 1 us after VDDL.
.param order=0 code=8 tramp=10u tclk=1u
.param vddl_on='order == 0 ? 1 : (order == 1 ? 1m : 5u)'
.param rst_on='order == 1 ? 1.01m : (order == 3 ? 8u : 1)'
.param tstop='order == 0 ? 150u : (order == 1 ? 2.1m : 1.1m)'
.param ucode='code + 64*(code < 0)'
.param bit0='floor(ucode/1) - 2*floor(ucode/2)' bit1='floor(ucode/2) - 2*floor(ucode/4)'
.param bit2='floor(ucode/4) - 2*floor(ucode/8)' bit3='floor(ucode/8) - 2*floor(ucode/16)'
.param bit4='floor(ucode/16) - 2*floor(ucode/32)' bit5='floor(ucode/32) - 2*floor(ucode/64)'

.model cosim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/bgr_ctrl.vvp"] delay=1e-10
.model to_logic adc_bridge in_low={0.35*vddl} in_high={0.65*vddl} rise_delay=1e-10 fall_delay=1e-10
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=3e-9 t_fall=3e-9

* supplies: VDD ramps over tramp through 1 ohm
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vlogic vddl_source 0 pwl(0 0 {vddl_on} 0 {vddl_on+1u} {vddl})
rlogic vddl_source vddl 10

* static VDD-level pins follow the supply through 1 kohm
een en_source 0 vdd_source 0 1
ren en_source en 1k
etrim0 trim0_source 0 vdd_source 0 {bit0}
rtrim0 trim0_source trim0 1k
etrim1 trim1_source 0 vdd_source 0 {bit1}
rtrim1 trim1_source trim1 1k
etrim2 trim2_source 0 vdd_source 0 {bit2}
rtrim2 trim2_source trim2 1k
etrim3 trim3_source 0 vdd_source 0 {bit3}
rtrim3 trim3_source trim3 1k
etrim4 trim4_source 0 vdd_source 0 {bit4}
rtrim4 trim4_source trim4 1k
etrim5 trim5_source 0 vdd_source 0 {bit5}
rtrim5 trim5_source trim5 1k

* logic pins at VDDL level, test mode off
vclk clk_source 0 pulse(0 {vddl} {vddl_on+1u+50n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {rst_on} 0 {rst_on+2n} {vddl})
rrst rst_source rst_n 1k
rtm0 tm0 0 1k
rtm1 tm1 0 1k

* Control logic in Icarus, outputs through a standard-cell driver stand-in. The output bridges
* drive {vddl} whatever VDDL does, which is safe here because RST_N is low while VDDL is absent.
abridge_in [clk rst_n tm1 tm0 vok_l] [d_clk d_rst_n d_tm1 d_tm0 d_vok] to_logic
actrl [d_clk d_rst_n d_tm1 d_tm0 d_vok] [d_ready d_sel2 d_sel1 d_sel0 d_ptest] cosim_ctrl
abridge_out [d_ready d_sel2 d_sel1 d_sel0 d_ptest] [ready sel2_drive sel1_drive sel0_drive ptest_drive] from_logic
rsel0 sel0_drive sel0 1k
rsel1 sel1_drive sel1 1k
rsel2 sel2_drive sel2 1k
rptest ptest_drive ptest 1k
cready ready 0 5f

xtop vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 ptest vok_l atest vref bgr_top
cload vref 0 10p
rmeter atest 0 100meg
cmeter atest 0 10p

* Reference copy: the same code from the start, VDDL up at 5 us and the logic held in reset, so
* its selects stay low. Its VREF is the code's value for this corner.
rsupply_ref vdd_source vdd_ref 1
vlogic_ref vddl_ref 0 pwl(0 0 5u 0 6u {vddl})
ren_ref en_source en_ref 1k
rtrim0_ref trim0_source trim0_ref 1k
rtrim1_ref trim1_source trim1_ref 1k
rtrim2_ref trim2_source trim2_ref 1k
rtrim3_ref trim3_source trim3_ref 1k
rtrim4_ref trim4_source trim4_ref 1k
rtrim5_ref trim5_source trim5_ref 1k
rsel0_ref sel0_ref 0 1k
rsel1_ref sel1_ref 0 1k
rsel2_ref sel2_ref 0 1k
rptest_ref ptest_ref 0 1k
xref vdd_ref 0 vddl_ref en_ref trim0_ref trim1_ref trim2_ref trim3_ref trim4_ref trim5_ref sel0_ref sel1_ref
+ sel2_ref ptest_ref vok_ref atest_ref vref_ref bgr_top
cvok_ref vok_ref 0 5f
cload_ref vref_ref 0 10p
rmeter_ref atest_ref 0 100meg
cmeter_ref atest_ref 0 10p

* KLU and ngspice's usual trtol of 7 for the bridges and the logic, as in the top bench
.options klu xtrtol=7

.save v(vdd_source) v(vref) v(vref_ref) v(ready) v(vok_l) v(rst_n) v(clk) v(vddl)
.tran 5n {tstop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
wrdata sequence_wave.txt v(vdd_source) v(vref) v(vref_ref) v(ready) v(vok_l) v(rst_n) v(clk) v(vddl)
.endc
.end
