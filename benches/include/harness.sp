* Bench surroundings of bgr_top: supplies through their source impedance, static pins, loads
.param acvdd=0 ramp=0 tramp=1e-4 code=0 sel0=0 sel1=0 sel2=0 en=1 rmeter=100meg cmeter=10p cload=10p
.param ucode='code + 64*(code < 0)'
.param bit0='floor(ucode/1) - 2*floor(ucode/2)' bit1='floor(ucode/2) - 2*floor(ucode/4)'
.param bit2='floor(ucode/4) - 2*floor(ucode/8)' bit3='floor(ucode/8) - 2*floor(ucode/16)'
.param bit4='floor(ucode/16) - 2*floor(ucode/32)' bit5='floor(ucode/32) - 2*floor(ucode/64)'

* supplies; ramp=1 starts VDD at 0 V and ramps it over tramp (the DC value is always vdd)
vsupply vdd_source 0 dc {vdd} ac {acvdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
rsupply vdd_source vdd 1
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* static VDD-level pins follow the supply, each through a 1 kohm driver
een en_source 0 vdd_source 0 {en}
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

* test selects as the control logic would drive them
vsel0 sel0_source 0 {vddl*sel0}
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 {vddl*sel1}
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 {vddl*sel2}
rsel2 sel2_source sel2 1k

xtop vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel1 vok_l atest vref bgr_top

* loads: VREF's own capacitor, the tester's meter on ATEST, the logic input on VOK_L
cload vref 0 {cload}
rmeter atest 0 {rmeter}
cmeter atest 0 {cmeter}
cvok vok_l 0 5f
