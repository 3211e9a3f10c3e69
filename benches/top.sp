top bench: whole reference with bgr_ctrl acting, CLK 10 MHz, test pin read after READY
.include $ROOT/cells/bgr_top.sp
.include $ROOT/cells/bgr_core.sp
.include $ROOT/cells/bgr_buffer.sp
.include $ROOT/cells/bgr_summer.sp

.param code=0 tramp=10u tclk=100n
.param ucode='code + 64*(code < 0)'
.param bit0='floor(ucode/1) - 2*floor(ucode/2)' bit1='floor(ucode/2) - 2*floor(ucode/4)'
.param bit2='floor(ucode/4) - 2*floor(ucode/8)' bit3='floor(ucode/8) - 2*floor(ucode/16)'
.param bit4='floor(ucode/16) - 2*floor(ucode/32)' bit5='floor(ucode/32) - 2*floor(ucode/64)'

.model cosim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/bgr_ctrl.vvp"] delay=1e-10
.model to_logic adc_bridge in_low={0.35*vddl} in_high={0.65*vddl} rise_delay=1e-10 fall_delay=1e-10
* CLK's bridge has one threshold, so it never hands the logic an x: a sample between two
* thresholds followed by one above them a step later would be two rising edges to a flop.
.model to_clock adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1e-10 fall_delay=1e-10
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=3e-9 t_fall=3e-9

* supplies: VDD ramps over tramp through 1 ohm, VDDL comes up at 5 us
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vlogic vddl_source 0 pwl(0 0 5u 0 6u {vddl})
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

* logic pins at VDDL level: clock, reset released at 8 us, test mode from 160 us, after READY has
* risen (1024 clocks after VOK) at every corner. The tester reads VPTAT, V_O, then VREF, so the pin
* sits near VREF when the VREF gate closes onto the meter.
* The clock is a smooth function of time, low at 0, rising through VDDL/2 at 25 ns + n*tclk, with
* 4.4 ns edges (10 to 90 %). A pulse source's corners are breakpoints, after each of which ngspice
* cuts its step to a tenth and regrows it at most twofold a point: 26 time points a clock period.
* With no breakpoints the step follows the 20 ns limit of the tran line, which leaves two or more
* points in each 50 ns half period, so the clock's bridge sees every edge, up to 20 ns late (the
* logic is synchronous and its asynchronous inputs pass two flops). CLK drives nothing but its
* bridge. This bench judges no start: the start bench does, from power-down with EN rising and no
* step limit.
bclk clk_source 0 v='{vddl}*(0.5 - 0.5*tanh(8*cos(6.283185307*time/{tclk})))'
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 8u 0 8.002u {vddl})
rrst rst_source rst_n 1k
vtm0 tm0_source 0 pwl(0 0 175.03u 0 175.032u {vddl})
rtm0 tm0_source tm0 1k
vtm1 tm1_source 0 pwl(0 0 160.03u 0 160.032u {vddl} 175.03u {vddl} 175.032u 0 190.03u 0 190.032u {vddl})
rtm1 tm1_source tm1 1k

* control logic in Icarus, outputs through a standard-cell driver stand-in
abridge_clk [clk] [d_clk] to_clock
abridge_in [rst_n tm1 tm0 vok_l] [d_rst_n d_tm1 d_tm0 d_vok] to_logic
actrl [d_clk d_rst_n d_tm1 d_tm0 d_vok] [d_ready d_sel2 d_sel1 d_sel0 d_ptest] cosim_ctrl
abridge_out [d_ready d_sel2 d_sel1 d_sel0 d_ptest] [ready sel2_drive sel1_drive sel0_drive ptest_drive] from_logic
rsel0 sel0_drive sel0 1k
rsel1 sel1_drive sel1 1k
rsel2 sel2_drive sel2 1k
rptest ptest_drive ptest 1k
cready ready 0 5f

xtop vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 ptest vok_l atest vref bgr_top

* loads: VREF's capacitor and a 100 Mohm meter with its 10 pF on ATEST
cload vref 0 10p
rmeter atest 0 100meg
cmeter atest 0 10p

* KLU, and ngspice's usual trtol of 7 in place of the 1 it sets for XSPICE devices (these are only
* bridges and the logic). With SPARSE, trtol 1 and a 5 ns step limit, 100 us of this circuit with
* a pulse clock took 7.8 minutes, and 2.8 with KLU, trtol 7 and a 50 ns limit, and every printed
* figure stayed the same.
.options klu xtrtol=7

.save v(vref) v(atest) v(ready) v(vdd) v(vok_l) v(xtop.v_o) v(xtop.vptat) v(sel0) v(sel1) v(sel2)

.control
tran 5n 205u 0 20n
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(vref) v(atest) v(ready) v(xtop.v_o) v(xtop.vptat)
.endc
.end
