* V_O to temperature-constant current I3 into Q3
.subckt bgr_vtoi VDD VSS EN V_O IB VBE3

* enable
XMEP enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; logic inverter
XMEN enb EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* bias from IB
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=4  ; 2 uA diode, four 0.5 uA fingers
XMBS ps IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1  ; 0.5 uA follower bias

* level shift V_O up by V_SG and back down by V_GS
XMP1 VSS V_O ps ps sg13_hv_pmos w=10u l=2u ng=2  ; own well, body at source
XMN1 nd ps vc VSS sg13_hv_nmos w=10u l=2u ng=2  ; V_C across R6

XR6_1 vc r6_1 VSS rppd w=1u l=50u b=0  ; 19 units, about 250 kohm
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
XR6_19 r6_18 VSS VSS rppd w=1u l=50u b=0

* cascoded mirror into Q3
* The triode PMOS between the mirror gates sets the cascode gate about 0.4 V
* below the mirror gate, which keeps both cascodes in saturation without a
* separate bias branch.
XMR nd enb ga VDD sg13_hv_pmos w=1u l=4.5u ng=1
XMA xa ga VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; I_C input
XMCA ga nd xa VDD sg13_hv_pmos w=16u l=1u ng=2
XMO xo ga VDD VDD sg13_hv_pmos w=8u l=4u ng=2  ; I3 output, 1:1
XMCO VBE3 nd xo VDD sg13_hv_pmos w=16u l=1u ng=2

* power down
XMS1 IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMS2 ga EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMS3 ps enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

XCW1 ps VSS cparasitic c=3f
XCW2 vc VSS cparasitic c=3f
XCW3 ga VSS cparasitic c=3f
XCW4 nd VSS cparasitic c=3f
.ends bgr_vtoi
