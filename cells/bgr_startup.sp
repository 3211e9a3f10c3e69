* bgr_startup: DC start-up of the core and the bias loop
.subckt bgr_startup VDD VSS EN STUP VBN STAGE1 ISENSE VOK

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

* ready output
XMI2P VOK DOWN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMI2N VOK DOWN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* first-stage pull-up
* Holding the op-amp's first-stage output near VDD turns its output stage off, and the output
* stage's own sink then pulls PG down. The pull ends in a diode five times wider than the output
* stage, so STAGE1 waits just above the point where the output stage conducts, and on release
* its short swing drags PG through the Miller capacitor by little.
XMPD PU PU VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4      ; W/L 100 against the output stage's 20
XMPU STAGE1 VOK PU VDD sg13_hv_pmos w=4u l=0.4u ng=1   ; switch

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
.ends bgr_startup
