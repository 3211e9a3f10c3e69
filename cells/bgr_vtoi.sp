* V_O forced across R6, the follower current mirrored into Q3
.subckt bgr_vtoi VDD VSS EN V_O IB VBE3 VC VFB

* enable
XMEP enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; logic inverter
XMEN enb EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* bias from IB, 0.5 uA per finger
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=4  ; 2 uA diode
XMT tail IB VDD VDD sg13_hv_pmos w=4u l=4u ng=4  ; 2 uA tail
XMPL g IB VDD VDD sg13_hv_pmos w=2u l=4u ng=2  ; 1 uA second-stage load

* input pair, well at the tail
XM1 d1 VFB tail tail sg13_hv_pmos w=20u l=2u ng=2  ; near weak inversion, tail stays 1.2 V below VDD at ss_cold
XM2 out1 V_O tail tail sg13_hv_pmos w=20u l=2u ng=2  ; 40 um2, 0.7 mV sigma is 0.07% of I3
XML1 d1 d1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1  ; about 0.2 V overdrive, out1 near 0.7 V
XML2 out1 d1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* second stage
XM5 g out1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1  ; same density as the load, no systematic offset
XCC cz out1 cap_cmim w=37u l=37u  ; 2 pF Miller
XRZ1 g rz1 VSS rppd w=1u l=50u b=0  ; 65 kohm, zero into the left half plane
XRZ2 rz1 rz2 VSS rppd w=1u l=50u b=0
XRZ3 rz2 rz3 VSS rppd w=1u l=50u b=0
XRZ4 rz3 rz4 VSS rppd w=1u l=50u b=0
XRZ5 rz4 cz VSS rppd w=1u l=50u b=0

* follower, VC across R6
XMN nd g VC VSS sg13_hv_nmos w=10u l=1u ng=2  ; 1/gm near 15 kohm keeps the VC pole above 10 MHz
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

* cascoded mirror into Q3
* The triode PMOS between the mirror gates sets the cascode gate about 0.3 V
* below the mirror gate, which keeps both cascodes in saturation without a
* separate bias branch.
XMR nd enb ga VDD sg13_hv_pmos w=1u l=4.5u ng=1  ; 0.3 V at 2 uA at ss_cold, where 9 um starved the follower
XMA xa ga VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; follower current in, 32 um2 for matching
XMCA ga nd xa VDD sg13_hv_pmos w=16u l=1u ng=2  ; low V_SG, so MA keeps 0.3 V
XMO xo ga VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; I3 out, 1:1
XMCO VBE3 nd xo VDD sg13_hv_pmos w=16u l=1u ng=2  ; as MCA, so MO sees the V_DS of MA

* power down
XMS1 IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; small switches, rail-to-rail gates
XMS2 ga EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMS3 g enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

XCW1 tail VSS cparasitic c=3f
XCW2 d1 VSS cparasitic c=3f
XCW3 out1 VSS cparasitic c=3f
XCW4 g VSS cparasitic c=3f
XCW5 VC VSS cparasitic c=3f
XCW6 nd VSS cparasitic c=3f
XCW7 ga VSS cparasitic c=3f
.ends bgr_vtoi

