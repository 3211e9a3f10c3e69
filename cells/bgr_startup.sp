* bgr_startup: start-up of the core and the bias loop, over-current clamp and ready output
.subckt bgr_startup VDD VSS EN STUP VBN PG STAGE1 ISENSE VOK

* enable inverter
XMEIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMEIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* sense input
* ISENSE swings to VDD once the sense leg wins, so the analog side hangs below an NMOS switch
* gated by EN, which also clamps SN one threshold below VDD. With EN low ISENSE sits at VDD,
* where the core's sense leg (its gate on VDD) sees no voltage.
XMSW ISENSE EN SN VSS sg13_hv_nmos w=2u l=0.6u ng=1     ; switch
XMSU ISENSE EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1    ; switch

* threshold sinks from the bias, with hysteresis
* The bias current tracks I_PTAT, and a 1/20 um sink at VBN carries a quarter of the sense
* leg's working current at every corner. While the core is down a second one is switched in,
* so the pull lets go at half the working current and comes back only below a quarter.
XMTH1 SN VBN TH1 VSS sg13_hv_nmos w=1u l=10u ng=1
XMTH2 TH1 VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
* The switch sits above the second sink, so that with it open the stack's inner nodes still
* reach VSS through the sink; below it they floated and took the model's channel charge to 4.3 V
* at EN's edge (ff_hot).
XMTHS SN DOWN TH2 VSS sg13_hv_nmos w=1u l=0.6u ng=1     ; switch
XMTH3 TH2 VBN TH3 VSS sg13_hv_nmos w=1u l=10u ng=1
XMTH4 TH3 VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* gate of the always-on stack, two NMOS diodes above VSS
* The stack's gate on VSS put all of VDD on its top device. Off with EN low, G then at VDD.
XMGP G G VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1
XMGN1 G G GM VSS sg13_hv_nmos w=2u l=1u ng=1
XMGN2 GM GM GS VSS sg13_hv_nmos w=2u l=1u ng=1
XMGS GS EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1        ; switch
XMGU G EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         ; switch

* bias-dead detect, high while the bias sinks carry nothing
* One device, not a stack: the inner nodes of a stack of 100 um channels have only junction
* capacitance, and the model's channel charge drove them past 20 V at EN's edge.
XMDU DEAD G VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1      ; about 0.1 uA, always on
XMDSW DEAD EN DS VSS sg13_hv_nmos w=1u l=0.6u ng=1      ; switch
XMDS DS VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1        ; 0.5 uA once the bias runs
XMDSD DS ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      ; switch
XMDUP DEAD EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1     ; switch

* SN pull-down while the bias is dead
* A dead bias must read as a dead core, or a core that runs without its op-amp bias would never
* kick the bias loop. With EN low DEAD is high and this holds SN at VSS.
XMDP SN DEAD VSS VSS sg13_hv_nmos w=1u l=1u ng=1        ; beats the sense leg of a runaway core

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
* Both paths are cut by a switch with EN low, where PG and STAGE1 sit at VDD. The replica's switch
* is a PMOS, because an NMOS one with its gate at VDD could not pass OVER's diode voltage below
* VDD = 1.9 V, where the clamp is needed, and VREF overshot by 13% at ff_hot on the 100 us ramp.
XMCR OR PG VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1        ; the sense leg's size
XMCRU OR EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; switch
XMCRS OR ENB OVER VDD sg13_hv_pmos w=2u l=0.4u ng=1     ; switch
XMCT1 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1     ; three 0.5 uA units, 1.34 times the sense current
XMCT2 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMCT3 OVER VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
* The excess diode and its mirror are stacks: OVER rests near 0.2 V at ff_hot while the clamp is
* off, and a single 4 um mirror leaked enough into STAGE1 to move VREF by -0.9 mV there.
XMCD1 OVER OVER MID VSS sg13_hv_nmos w=1u l=2u ng=1
XMCD2 MID MID VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMCMS STAGE1 EN CMT VSS sg13_hv_nmos w=8u l=0.6u ng=1   ; switch
XMCM1 CMT OVER CM VSS sg13_hv_nmos w=4u l=2u ng=1       ; 4:1, beats the first stage's push
XMCM2 CM MID VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMCMD CMT ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1     ; switch

* leg replica for VOK
* The sense leg has no cascode, so on slow ramps it passed the threshold while the cascoded legs
* were still starved, and VOK rose at 0.14% of the final core current. This leg has the legs'
* cascode, its gate from a diode at the density of the core's cascode bias, so it starves at the
* same VDD as the legs. With EN low LC and LEG sit at VDD, which turns the replica off.
XMLB LC STUP VDD VDD sg13_hv_pmos w=2u l=10u ng=1       ; half a bias mirror unit
XMLU LC EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1        ; switch
XMLS LC EN LD VSS sg13_hv_nmos w=1u l=0.6u ng=1         ; switch
XMLD LD LD VSS VSS sg13_hv_nmos w=1u l=10u ng=1         ; the density of the core's cascode diode
XMLR LS PG VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1        ; the sense leg's size
XMLSU LS EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; switch, LS otherwise floats between two off devices
XMLC LEG LC LS VDD sg13_hv_pmos w=2.5u l=1u ng=1        ; the density of the legs' cascodes
XMLEU LEG EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1      ; switch
XMLTS LEG EN LT VSS sg13_hv_nmos w=1u l=0.6u ng=1       ; switch
XMLT LT VBN VSS VSS sg13_hv_nmos w=1.4u l=10u ng=1      ; 0.6 of the sense current, so VOK means half the core current
XMLTD LT ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      ; switch

* ready latch
* Set once the bias runs, the pull has let go and the leg replica passes its threshold. Cleared
* by EN and while the pull is on, so a ring of the core after release does not drop VOK, and on a
* VDD ramp with EN tied high the latch cannot power up set (it did at VDD near 0.8 V). The keeper
* is long, so that the set stack and both clears override it. The clear by the pull acts on VOK,
* because as a second pull-up on VOKB it left the power-down point without a solution at tt.
XMLIP LEGB LEG VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMLIN LEGB LEG VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMLHP LEGH LEGB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMLHN LEGH LEGB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDBP DEADB DEAD VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMDBN DEADB DEAD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMRS1 VOKB REL RS1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRS2 RS1 LEGH RS2 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRS3 RS2 DEADB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMRC VOKB EN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMRD VOK DOWN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1     ; beats XMVP, then the keeper flips
XMKP VOKB VOK VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMKN VOKB VOK VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMVP VOK VOKB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMVN VOK VOKB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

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
XCW1 SN VSS cparasitic c=3f
XCW2 DOWN VSS cparasitic c=3f
XCW3 DEAD VSS cparasitic c=3f
XCW4 PU VSS cparasitic c=3f
XCW5 OVER VSS cparasitic c=3f
XCW6 LEG VSS cparasitic c=3f
XCW7 REL VSS cparasitic c=3f
XCW8 VOKB VSS cparasitic c=3f
.ends bgr_startup
