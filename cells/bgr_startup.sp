* bgr_startup: start-up of the core and the bias loop, over-current clamp and ready output
.subckt bgr_startup VDD VSS EN STUP VBN PG STAGE1 ISENSE VOK

* threshold sink from the bias
* The bias current tracks I_PTAT, so the sense leg passes this sink at half its working current
* at every corner.
XMTH ISENSE VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1    ; a quarter of the bias diode, 0.5 uA

* bias-dead detect, high while the bias sinks carry nothing
XMDU1 DEAD VSS U1 VDD sg13_hv_pmos w=0.3u l=100u ng=1    ; about 0.1 uA, always on
XMDU2 U1 VSS U2 VDD sg13_hv_pmos w=0.3u l=100u ng=1
XMDU3 U2 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1
XMDS DEAD VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1      ; 0.5 uA once the bias runs

* ISENSE pull-down while the bias is dead
* A dead bias must read as a dead core, or a core that runs without its op-amp bias would never
* kick the bias loop.
XMDP ISENSE DEAD VSS VSS sg13_hv_nmos w=1u l=1u ng=1     ; beats the sense leg of a runaway core

* core-down detect, high while the sensed current is low
XMI1P DOWN ISENSE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMI1N DOWN ISENSE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* release of the first-stage pull-up
XMI2P REL DOWN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMI2N REL DOWN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* over-current clamp
* While VDD is too low for the cascoded legs, the op-amp drives PG towards VSS, and once the legs
* have headroom again PG climbs back only at the first stage's slew rate through the Miller
* capacitor, so the core ran 30% above its final current (ff_hot, 100 us ramp). A replica of the
* sense leg carries what the legs would carry at this PG, and its excess over the threshold pulls
* STAGE1 down, which holds PG near its working point and STAGE1 where the output stage conducts.
XMCR OVER PG VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1      ; the sense leg's size
XMCT1 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1     ; three XMTH units, 1.34 times the sense current
XMCT2 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMCT3 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
* The excess diode and its mirror are stacks: OVER rests near 0.2 V at ff_hot while the clamp is
* off, and a single 4 um mirror leaked enough into STAGE1 to move VREF by -0.9 mV there.
XMCD1 OVER OVER MID VSS sg13_hv_nmos w=1u l=2u ng=1
XMCD2 MID MID VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMCM1 STAGE1 OVER CM VSS sg13_hv_nmos w=4u l=2u ng=1    ; 4:1, beats the first stage's push
XMCM2 CM MID VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* leg replica for VOK
* The sense leg has no cascode, so on slow ramps it passed the threshold while the cascoded legs
* were still starved, and VOK rose at 0.14% of the final core current. This leg has the legs'
* cascode, its gate from a diode at the density of the core's cascode bias, so it starves at the
* same VDD as the legs.
XMLB LC STUP VDD VDD sg13_hv_pmos w=2u l=10u ng=1       ; half a bias mirror unit
XMLD LC LC VSS VSS sg13_hv_nmos w=1u l=10u ng=1         ; the density of the core's cascode diode
XMLR LS PG VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1        ; the sense leg's size
XMLC LEG LC LS VDD sg13_hv_pmos w=2.5u l=1u ng=1        ; the density of the legs' cascodes
XMLT LEG VBN VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1     ; 0.6 of the sense current, so VOK means half the core current

* ready output, high once both the sense leg and the leg replica pass their thresholds
XMLIP LEGB LEG VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMLIN LEGB LEG VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMV1P VOKP DOWN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMV2P VOK LEGB VOKP VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMV1N VOK DOWN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMV2N VOK LEGB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* first-stage pull-up
* Holding the op-amp's first-stage output near VDD turns its output stage off, and the output
* stage's own sink then pulls PG down. The pull ends in a diode five times wider than the output
* stage, so STAGE1 waits just above the point where the output stage conducts, and on release
* its short swing drags PG through the Miller capacitor by little.
XMPD PU PU VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4      ; W/L 100 against the output stage's 20
XMPU STAGE1 REL PU VDD sg13_hv_pmos w=4u l=0.4u ng=1   ; switch

* bias loop kick
* Only while the bias is dead, because a kick that lasts until the core is up lifts the bias
* current, and with it the threshold, by a quarter.
XMK1 STUP DEAD K1 VSS sg13_hv_nmos w=0.3u l=100u ng=1   ; under 1 uA, enough to leave the zero state
XMK2 K1 EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire load
XCW1 ISENSE VSS cparasitic c=3f
XCW2 DOWN VSS cparasitic c=3f
XCW3 DEAD VSS cparasitic c=3f
XCW4 PU VSS cparasitic c=3f
XCW5 OVER VSS cparasitic c=3f
XCW6 LEG VSS cparasitic c=3f
XCW7 REL VSS cparasitic c=3f
.ends bgr_startup
