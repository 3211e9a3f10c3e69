* bgr_bias: constant-gm reference and bias sinks
.subckt bgr_bias VDD VSS EN STUP IB1 IB2 IB3 IB4 VBN

* enable inverter
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* PMOS mirror, STUP is its gate
XMP1 BN STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1     ; long L against VDD pull
XMP2 STUP STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1

* weak-inversion pair, K = 8
XMN1 BN BN VSS VSS sg13_hv_nmos w=40u l=2u ng=4       ; W/L 20, weak inversion at 1 uA
XMN2A STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2B STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2C STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2D STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2E STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2F STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2G STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2H STUP BN RS VSS sg13_hv_nmos w=40u l=2u ng=4

* R_W, 23 units of 2.63 kohm
XRW1 RS RW1 VSS rppd w=1u l=10u b=0
XRW2 RW1 RW2 VSS rppd w=1u l=10u b=0
XRW3 RW2 RW3 VSS rppd w=1u l=10u b=0
XRW4 RW3 RW4 VSS rppd w=1u l=10u b=0
XRW5 RW4 RW5 VSS rppd w=1u l=10u b=0
XRW6 RW5 RW6 VSS rppd w=1u l=10u b=0
XRW7 RW6 RW7 VSS rppd w=1u l=10u b=0
XRW8 RW7 RW8 VSS rppd w=1u l=10u b=0
XRW9 RW8 RW9 VSS rppd w=1u l=10u b=0
XRW10 RW9 RW10 VSS rppd w=1u l=10u b=0
XRW11 RW10 RW11 VSS rppd w=1u l=10u b=0
XRW12 RW11 RW12 VSS rppd w=1u l=10u b=0
XRW13 RW12 RW13 VSS rppd w=1u l=10u b=0
XRW14 RW13 RW14 VSS rppd w=1u l=10u b=0
XRW15 RW14 RW15 VSS rppd w=1u l=10u b=0
XRW16 RW15 RW16 VSS rppd w=1u l=10u b=0
XRW17 RW16 RW17 VSS rppd w=1u l=10u b=0
XRW18 RW17 RW18 VSS rppd w=1u l=10u b=0
XRW19 RW18 RW19 VSS rppd w=1u l=10u b=0
XRW20 RW19 RW20 VSS rppd w=1u l=10u b=0
XRW21 RW20 RW21 VSS rppd w=1u l=10u b=0
XRW22 RW21 RW22 VSS rppd w=1u l=10u b=0
XRW23 RW22 VSS VSS rppd w=1u l=10u b=0

* sink reference, 2 uA
XMP3A VBN STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1
XMP3B VBN STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1
XMNR VBN VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1      ; strong inversion for sink matching

* bias sinks
XMO1 IB1 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO2 IB2 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO3 IB3 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO4 IB4 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1

* disable
XMEN STUP EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMDN BN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDR VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire load
XCW1 STUP VSS cparasitic c=3f
XCW2 BN VSS cparasitic c=3f
XCW3 RS VSS cparasitic c=3f
XCW4 VBN VSS cparasitic c=3f
.ends bgr_bias
