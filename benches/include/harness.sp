* Bench surroundings of bgr_top: supplies through their source impedance, static pins, loads
.param acvdd=0 ramp=0 tramp=1e-4 code=0 sel0=0 sel1=0 sel2=0 en=1 rmeter=100meg cmeter=10p cload=10p
* with en=0, EN rises at ten over tedge; the default ten lies past every run
.param ten=1 tedge=100n
* tester sequence in a transient: each select is raised from ton to toff, and the 1 Mohm meter is switched in at tmeter
.param ton0=1 toff0=2 ton1=1 toff1=2 ton2=1 toff2=2 tmeter=1

* supplies; ramp=1 starts VDD at 0 V and ramps it over tramp (the DC value is always vdd)
vsupply vdd_source 0 dc {vdd} ac {acvdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
rsupply vdd_source vdd 1
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* trim code: the param code plus an offset on codestep (swept in DC, or a staircase in time that
* the trim bench writes into the PWL), as its two's complement pattern. Each bit is worked out
* inside its own source, because the pseudo-transient operating point ramps source outputs, and a
* ramped code node would cross the floor() steps and stall the ramp.
vcodestep codestep 0 dc 0 pwl(0 0 1 0)
rcodestep codestep 0 1meg
.func tapcode(c) {c + 64*u(-c - 0.5) + 0.5}

* static VDD-level pins follow the supply, each through a 1 kohm driver
ven_level en_level 0 dc {en} pwl(0 {en} {ten} {en} {ten+tedge} 1)
ben en_source 0 v='v(vdd_source)*v(en_level)'
ren en_source en 1k
btrim0 trim0_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/1) - 2*floor(tapcode({code} + v(codestep))/2))'
rtrim0 trim0_source trim0 1k
btrim1 trim1_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/2) - 2*floor(tapcode({code} + v(codestep))/4))'
rtrim1 trim1_source trim1 1k
btrim2 trim2_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/4) - 2*floor(tapcode({code} + v(codestep))/8))'
rtrim2 trim2_source trim2 1k
btrim3 trim3_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/8) - 2*floor(tapcode({code} + v(codestep))/16))'
rtrim3 trim3_source trim3 1k
btrim4 trim4_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/16) - 2*floor(tapcode({code} + v(codestep))/32))'
rtrim4 trim4_source trim4 1k
btrim5 trim5_source 0 v='v(vdd_source)*(floor(tapcode({code} + v(codestep))/32) - 2*floor(tapcode({code} + v(codestep))/64))'
rtrim5 trim5_source trim5 1k

* test selects as the control logic would drive them
vsel0 sel0_source 0 dc {vddl*sel0} pwl(0 {vddl*sel0} {ton0} {vddl*sel0} {ton0+5n} {vddl} {toff0} {vddl} {toff0+5n} {vddl*sel0})
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 dc {vddl*sel1} pwl(0 {vddl*sel1} {ton1} {vddl*sel1} {ton1+5n} {vddl} {toff1} {vddl} {toff1+5n} {vddl*sel1})
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 dc {vddl*sel2} pwl(0 {vddl*sel2} {ton2} {vddl*sel2} {ton2+5n} {vddl} {toff2} {vddl} {toff2+5n} {vddl*sel2})
rsel2 sel2_source sel2 1k

xtop vdd 0 vddl en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel1 vok_l atest vref bgr_top

* loads: VREF's own capacitor, the tester's meter on ATEST, the logic input on VOK_L
cload vref 0 {cload}
rmeter atest 0 {rmeter}
smeter atest meter_load meter_control 0 meter_relay
rmeter_load meter_load 0 1meg
vmeter_control meter_control 0 pwl(0 0 {tmeter} 0 {tmeter+5n} 1)
.model meter_relay sw vt=0.5 vh=0.1 ron=1 roff=1e13
cmeter atest 0 {cmeter}
cvok vok_l 0 5f
