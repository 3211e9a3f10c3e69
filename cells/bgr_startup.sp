* bgr_startup: DC start-up of the core and the bias loop
.subckt bgr_startup VDD VSS EN STUP PG ISENSE VOK

* ISENSE pull-down
* About 0.2 uA, so the quarter-unit sense leg pulls ISENSE to VDD once the core runs.
XMW1 ISENSE VDD W1 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMW2 W1 VDD W2 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMW3 W2 VDD W3 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMW4 W3 VDD VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1

* core-down detect, high while the sensed current is low
XMI1P DOWN ISENSE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMI1N DOWN ISENSE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* ready output
XMI2P VOK DOWN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMI2N VOK DOWN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* PG pull-down, current limited by L
XMPG1 PG DOWN P1 VSS sg13_hv_nmos w=0.5u l=50u ng=1    ; about 3 uA, just beats the 2.5 uA amplifier pull-up
XMPG2 P1 EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* bias loop kick
XMK1 STUP DOWN K1 VSS sg13_hv_nmos w=0.3u l=100u ng=1   ; under 1 uA, enough to leave the zero state
XMK2 K1 EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire load
XCW1 ISENSE VSS cparasitic c=3f
XCW2 DOWN VSS cparasitic c=3f
.ends bgr_startup
