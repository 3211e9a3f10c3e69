* V_O forced across R6 by an NMOS-input amplifier and a PMOS pass device; the pass device's
* twin copies its current into Q3. Every path from VDD to ground holds at most a PMOS, its
* low-voltage cascode, a switch and R6 or Q3, so I3 comes up early on a VDD ramp.
.subckt bgr_vtoi VDD VSS EN V_O IB VBE3 VC VFB

* enable
XMEP enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; logic inverter
XMEN enb EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* bias from IB, 0.5 uA per finger; V_SG of the diode (about 1.0 V) also sets the cascode gates
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=4  ; 2 uA diode
XMBN nbp IB VDD VDD sg13_hv_pmos w=2u l=4u ng=2  ; 1 uA into the NMOS diode
XMSBN nbp EN nb VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMND nb nb VSS VSS sg13_hv_nmos w=4u l=4u ng=1  ; tail reference, same density as the tail
XMT tail nb VSS VSS sg13_hv_nmos w=4u l=4u ng=1  ; 1 uA tail, about 0.2 V of V_DS sat
XMBC ncp IB VDD VDD sg13_hv_pmos w=2u l=4u ng=2  ; 1 uA into the cascode bias diode
XMSBC ncp EN nc VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMNC nc nc nm VSS sg13_hv_nmos w=2u l=4u ng=1  ; two diodes, near 1.6 V, so the pair keeps about 0.4 V of V_DS
XMNM nm nm VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* NMOS input pair: its gates near 1.0 V leave the tail about 0.4 V, so no headroom is taken from VDD
XM1 c1 VFB tail VSS sg13_hv_nmos w=20u l=2u ng=2  ; weak inversion, 40 um2, 1.1 mV sigma is 0.1% of I3
XM2 c2 V_O tail VSS sg13_hv_nmos w=20u l=2u ng=2
XMC1 d1c nc c1 VSS sg13_hv_nmos w=10u l=1u ng=1  ; cascodes, their sources the low-impedance nodes that take Cc
XMC2 gc nc c2 VSS sg13_hv_nmos w=10u l=1u ng=1
XMSC1 d1 EN d1c VSS sg13_hv_nmos w=4u l=0.6u ng=1  ; switch
XMSC2 g EN gc VSS sg13_hv_nmos w=4u l=0.6u ng=1  ; switch
XML1 d1 d1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; 0.5 uA at the pass device's current density, so g sits at its V_SG
XML2 g d1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1

* Miller compensation from VC into the cascode source c2 (current buffer): c2 is ground
* referenced, so Cc carries no supply ripple into the pass device's current and I3
XCC c2 VC cap_cmim w=37u l=37u  ; 2 pF, loop crossing near 1 MHz
XCG g VDD cap_cmim w=26u l=26u  ; 1 pF: lowers the loop gain past the buffer zero (gain margin), and g follows VDD at 1 MHz

* pass device into R6, and its twin into Q3, both with a low-voltage cascode on IB
XMP xp g VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; 32 um2 for matching with MO
XMCP vcp IB xp VDD sg13_hv_pmos w=16u l=1u ng=2  ; low V_SG, so MP keeps about 0.25 V
XMSP vcp EN VC VSS sg13_hv_nmos w=4u l=0.6u ng=1  ; switch
XMO xo g VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; I3 out, 1:1
XMCO xl IB xo VDD sg13_hv_pmos w=16u l=1u ng=2  ; as MCP, so MO sees the V_SD of MP
* Current limit of the twin: with the amplifier at its rail MO alone pushed hundreds of uA into
* Q3. This switch saturates near 10 uA, five times I3 at tt, and sits in triode at I3, where it
* drops about 0.15 V under MCO and MCO stays saturated.
XMSO xl EN VBE3 VSS sg13_hv_nmos w=1u l=15u ng=1  ; switch and current limit
* Without a capacitor on xl, the startup bench's 10 us ramp at tt stopped with 'timestep too
* small' on a Q3 unit at 15.8 us while the amplifier was in its linear range. With 20 fF the run
* goes through.
XCXL xl VSS cap_cmim w=3.7u l=3.7u  ; 20 fF
XR6_1 VC r6_1 VSS rppd w=1u l=50u b=0  ; 36 units, about 470 kohm, V_REF - V_O near +20 mV
XR6_2 r6_1 r6_2 VSS rppd w=1u l=50u b=0
XR6_3 r6_2 r6_3 VSS rppd w=1u l=50u b=0
XR6_4 r6_3 r6_4 VSS rppd w=1u l=50u b=0
XR6_5 r6_4 r6_5 VSS rppd w=1u l=50u b=0
XR6_6 r6_5 r6_6 VSS rppd w=1u l=50u b=0
XR6_7 r6_6 r6_7 VSS rppd w=1u l=50u b=0
XR6_8 r6_7 r6_8 VSS rppd w=1u l=50u b=0
XR6_9 r6_8 r6_9 VSS rppd w=1u l=50u b=0
XR6_10 r6_9 r6_10 VSS rppd w=1u l=50u b=0
XR6_11 r6_10 r6_11 VSS rppd w=1u l=50u b=0
XR6_12 r6_11 r6_12 VSS rppd w=1u l=50u b=0
XR6_13 r6_12 r6_13 VSS rppd w=1u l=50u b=0
XR6_14 r6_13 r6_14 VSS rppd w=1u l=50u b=0
XR6_15 r6_14 r6_15 VSS rppd w=1u l=50u b=0
XR6_16 r6_15 r6_16 VSS rppd w=1u l=50u b=0
XR6_17 r6_16 r6_17 VSS rppd w=1u l=50u b=0
XR6_18 r6_17 r6_18 VSS rppd w=1u l=50u b=0
XR6_19 r6_18 r6_19 VSS rppd w=1u l=50u b=0
XR6_20 r6_19 r6_20 VSS rppd w=1u l=50u b=0
XR6_21 r6_20 r6_21 VSS rppd w=1u l=50u b=0
XR6_22 r6_21 r6_22 VSS rppd w=1u l=50u b=0
XR6_23 r6_22 r6_23 VSS rppd w=1u l=50u b=0
XR6_24 r6_23 r6_24 VSS rppd w=1u l=50u b=0
XR6_25 r6_24 r6_25 VSS rppd w=1u l=50u b=0
XR6_26 r6_25 r6_26 VSS rppd w=1u l=50u b=0
XR6_27 r6_26 r6_27 VSS rppd w=1u l=50u b=0
XR6_28 r6_27 r6_28 VSS rppd w=1u l=50u b=0
XR6_29 r6_28 r6_29 VSS rppd w=1u l=50u b=0
XR6_30 r6_29 r6_30 VSS rppd w=1u l=50u b=0
XR6_31 r6_30 r6_31 VSS rppd w=1u l=50u b=0
XR6_32 r6_31 r6_32 VSS rppd w=1u l=50u b=0
XR6_33 r6_32 r6_33 VSS rppd w=1u l=50u b=0
XR6_34 r6_33 r6_34 VSS rppd w=1u l=50u b=0
XR6_35 r6_34 r6_35 VSS rppd w=1u l=50u b=0
XR6_36 r6_35 VSS VSS rppd w=1u l=50u b=0

* power down
* IB, g and d1 go to VDD and turn off the bias, the cascodes and the pass devices. Every path
* from a PMOS node to an NMOS node is cut by one of the switches above, and each node on the
* NMOS side goes to VSS, so only the switches carry VDD.
XMS1 IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS2 g EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS4 d1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS5 nbp EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS6 ncp EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS7 xp EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS8 xo EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS9 vcp EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS10 xl EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; switch
XMS3 nb enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMS11 tail enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMS12 d1c enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMS13 gc enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMS14 c1 enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch
XMS15 c2 enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; switch

XCW1 tail VSS cparasitic c=3f
XCW2 d1 VSS cparasitic c=3f
XCW3 g VSS cparasitic c=3f
XCW8 c2 VSS cparasitic c=3f
XCW9 nc VSS cparasitic c=3f
XCW4 xp VSS cparasitic c=3f
XCW5 VC VSS cparasitic c=3f
XCW6 xo VSS cparasitic c=3f
XCW7 nb VSS cparasitic c=3f
.ends bgr_vtoi
