* bgr_bias: constant-gm reference and bias sinks
.subckt bgr_bias VDD VSS EN STUP IB1 IB2 IB3 IB4 VBN

* enable inverter
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* PMOS mirror, STUP is its gate
XMP1 BNP STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1    ; long L against VDD pull
XMP2 STUP STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1

* weak-inversion pair, K = 8
XMN1 BN BN VSS VSS sg13_hv_nmos w=40u l=2u ng=4       ; W/L 20, weak inversion at 1 uA
XMN2A STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2B STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2C STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2D STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2E STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2F STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2G STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2H STN BN RS VSS sg13_hv_nmos w=40u l=2u ng=4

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
XMP3A VBNP STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1
XMP3B VBNP STUP VDD VDD sg13_hv_pmos w=4u l=10u ng=1
XMNR VBN VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1      ; strong inversion for sink matching

* bias sinks
XMO1 IBN1 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO2 IBN2 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO3 IBN3 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMO4 IBN4 VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1

* power down
* Each leg is cut by one switch, the only device that sees VDD with EN low; the mirror side
* goes to VDD and the sink side to VSS. The switches pass 1 to 2 uA at V_GS of 1.9 V or more
* (ss_cold), so their drop is a few mV against the 0.3 V or more that every leg has spare.
XMEN STUP EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMUB BNP EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMSB BNP EN BN VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDN BN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* A transmission gate, because STUP sits near VDD - 1 V, where an NMOS alone is weak, and near
* VSS while the loop is dead, where a PMOS alone is off; with a PMOS alone the working point was
* not found by gmin stepping without the leakage path.
XMSS STUP ENB STN VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMSN STUP EN STN VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDS STN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMUR VBNP EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMSR VBNP EN VBN VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMDR VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* sink outputs: the loads' diodes sit near VDD - 1 V, so PMOS switches; each load pulls its own IB to VDD
XMS1 IB1 ENB IBN1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMS2 IB2 ENB IBN2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMS3 IB3 ENB IBN3 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMS4 IB4 ENB IBN4 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMD1 IBN1 ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMD2 IBN2 ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMD3 IBN3 ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMD4 IBN4 ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire load
XCW1 STUP VSS cparasitic c=3f
XCW2 BN VSS cparasitic c=3f
XCW3 RS VSS cparasitic c=3f
XCW4 VBN VSS cparasitic c=3f
.ends bgr_bias
