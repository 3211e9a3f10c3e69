* Kuijk PTAT core with cascoded PMOS mirror; the loop closes outside, AMP to PG
.subckt bgr_kuijk VDD VSS EN IBIAS AMP PG STAGE1 ISENSE IPTAT_O VBE2 VBE3 VPTAT PTEST_H PTEST_HB

* loop amplifier
* INP on node B because B rises faster than A with the leg current.
XAMP VDD VSS B A AMP IBIAS STAGE1 bgr_opamp

* power down
* With EN low PG, the bias input and every mirror drain go to VDD, and VCASC, the cascode sources
* and the legs' loads to VSS. One switch in each leg carries the supply between the two.
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1     ; enable inverter
XMIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMEN PG EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1      ; holds the mirror off with EN low
XMIU IBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1   ; the op-amp's bias diode, for the bias block's switch

* PTAT mirror, two units for the core legs
XM0A S0A PG VDD VDD sg13_hv_pmos w=10u l=5u ng=1      ; unit, 50 um2 for matching
XM0B S0B PG VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XM0CA TOP VCASC C0A VDD sg13_hv_pmos w=10u l=1u ng=1  ; cascode unit
XM0CB TOP VCASC C0B VDD sg13_hv_pmos w=10u l=1u ng=1

* output to the trim chain and Q2
XMO SO PG VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XMOC IPTAT_O VCASC CO VDD sg13_hv_pmos w=10u l=1u ng=1

* test leg into R_T, off at MT's gate unless PTEST_H
XMT ST PGT VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XMTC VPTAT VCASC CT VDD sg13_hv_pmos w=10u l=1u ng=1
XMTU PGT PTEST_H VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMTN PG PTEST_H PGT VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMTP PG PTEST_HB PGT VDD sg13_hv_pmos w=1u l=0.4u ng=1

* test leg enable, TON = EN and PTEST_H
* A pass gate and a pull-down rather than a NAND, so that no stack node floats with EN low. With
* the test off, ST is held at VDD under MT's gate and CT at VSS, so neither MT nor its cascode
* sees the supply, whatever the leakage at the corner.
XMGN PTEST_H EN TON VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMGP PTEST_H ENB TON VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMGD TON ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMHP TONB TON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMHN TONB TON VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* leg switches, one a leg between the mirror unit and its cascode
* Each drops about 10 mV at 4 uA (tt, 3.6 V), which comes off the 0.4 V of V_SD that M0 keeps
* under the cascode; every leg has the same switch, so the mirror stays matched.
XMSA S0A ENB C0A VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMSB S0B ENB C0B VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMSO SO ENB CO VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMST ST TONB CT VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMSS SS ENB ISENSE VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMUA S0A EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMUB S0B EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMUO SO EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMUT ST TON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMUS SS EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMDA C0A ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDB C0B ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDO CO ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDT CT TONB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* cascode bias
* Fed from IBIAS, not PG, because a PG-fed diode rises when PG falls and starves the
* cascodes, which latched the core at 1.2 uA with PG at VSS (ss, -40 C).
XMC VCP IBIAS VDD VDD sg13_hv_pmos w=2u l=8u ng=1     ; half the amplifier bias diode, 1 uA
XMSC VCP EN VCASC VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; switch, V_GS near 2 V at ss_cold
XMUC VCP EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMDC VCASC ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMNC VCASC VCASC VSS VSS sg13_hv_nmos w=2u l=10u ng=1 ; about 0.92 V

* start-up sense leg
XMS SS PG VDD VDD sg13_hv_pmos w=2.5u l=5u ng=1       ; quarter unit, 1 uA

* R2A
XRA1 TOP RA1 VSS rppd w=1u l=10u b=0
XRA2 RA1 RA2 VSS rppd w=1u l=10u b=0
XRA3 RA2 RA3 VSS rppd w=1u l=10u b=0
XRA4 RA3 RA4 VSS rppd w=1u l=10u b=0
XRA5 RA4 RA5 VSS rppd w=1u l=10u b=0
XRA6 RA5 RA6 VSS rppd w=1u l=10u b=0
XRA7 RA6 RA7 VSS rppd w=1u l=10u b=0
XRA8 RA7 RA8 VSS rppd w=1u l=10u b=0
XRA9 RA8 RA9 VSS rppd w=1u l=10u b=0
XRA10 RA9 RA10 VSS rppd w=1u l=10u b=0
XRA11 RA10 RA11 VSS rppd w=1u l=10u b=0
XRA12 RA11 RA12 VSS rppd w=1u l=10u b=0
XRA13 RA12 RA13 VSS rppd w=1u l=10u b=0
XRA14 RA13 RA14 VSS rppd w=1u l=10u b=0
XRA15 RA14 RA15 VSS rppd w=1u l=10u b=0
XRA16 RA15 RA16 VSS rppd w=1u l=10u b=0
XRA17 RA16 RA17 VSS rppd w=1u l=10u b=0
XRA18 RA17 RA18 VSS rppd w=1u l=10u b=0
XRA19 RA18 A VSS rppd w=1u l=10u b=0

* R2B
XRB1 TOP RB1 VSS rppd w=1u l=10u b=0
XRB2 RB1 RB2 VSS rppd w=1u l=10u b=0
XRB3 RB2 RB3 VSS rppd w=1u l=10u b=0
XRB4 RB3 RB4 VSS rppd w=1u l=10u b=0
XRB5 RB4 RB5 VSS rppd w=1u l=10u b=0
XRB6 RB5 RB6 VSS rppd w=1u l=10u b=0
XRB7 RB6 RB7 VSS rppd w=1u l=10u b=0
XRB8 RB7 RB8 VSS rppd w=1u l=10u b=0
XRB9 RB8 RB9 VSS rppd w=1u l=10u b=0
XRB10 RB9 RB10 VSS rppd w=1u l=10u b=0
XRB11 RB10 RB11 VSS rppd w=1u l=10u b=0
XRB12 RB11 RB12 VSS rppd w=1u l=10u b=0
XRB13 RB12 RB13 VSS rppd w=1u l=10u b=0
XRB14 RB13 RB14 VSS rppd w=1u l=10u b=0
XRB15 RB14 RB15 VSS rppd w=1u l=10u b=0
XRB16 RB15 RB16 VSS rppd w=1u l=10u b=0
XRB17 RB16 RB17 VSS rppd w=1u l=10u b=0
XRB18 RB17 RB18 VSS rppd w=1u l=10u b=0
XRB19 RB18 B VSS rppd w=1u l=10u b=0

* R1
XR1U1 B R1U1 VSS rppd w=1u l=10u b=0
XR1U2 R1U1 R1U2 VSS rppd w=1u l=10u b=0
XR1U3 R1U2 R1U3 VSS rppd w=1u l=10u b=0
XR1U4 R1U3 R1U4 VSS rppd w=1u l=10u b=0
XR1U5 R1U4 C VSS rppd w=1u l=10u b=0

* R_T
XRTU1 VPTAT RTU1 VSS rppd w=1u l=10u b=0
XRTU2 RTU1 RTU2 VSS rppd w=1u l=10u b=0
XRTU3 RTU2 RTU3 VSS rppd w=1u l=10u b=0
XRTU4 RTU3 RTU4 VSS rppd w=1u l=10u b=0
XRTU5 RTU4 VSS VSS rppd w=1u l=10u b=0

* npn array
* Self-heating is off (below 10 mK at 4 uA) because with it the operating point does not converge.
* The card draws each instance's area with a 10% sigma whatever its Nx, so every device is
* separate unit instances: two for QA, sixteen for QB, four each for Q2 and Q3.
XQA1 A A VSS VSS npn13G2 Nx=1 selft=0
XQA2 A A VSS VSS npn13G2 Nx=1 selft=0
XQB1 C C VSS VSS npn13G2 Nx=1 selft=0
XQB2 C C VSS VSS npn13G2 Nx=1 selft=0
XQB3 C C VSS VSS npn13G2 Nx=1 selft=0
XQB4 C C VSS VSS npn13G2 Nx=1 selft=0
XQB5 C C VSS VSS npn13G2 Nx=1 selft=0
XQB6 C C VSS VSS npn13G2 Nx=1 selft=0
XQB7 C C VSS VSS npn13G2 Nx=1 selft=0
XQB8 C C VSS VSS npn13G2 Nx=1 selft=0
XQB9 C C VSS VSS npn13G2 Nx=1 selft=0
XQB10 C C VSS VSS npn13G2 Nx=1 selft=0
XQB11 C C VSS VSS npn13G2 Nx=1 selft=0
XQB12 C C VSS VSS npn13G2 Nx=1 selft=0
XQB13 C C VSS VSS npn13G2 Nx=1 selft=0
XQB14 C C VSS VSS npn13G2 Nx=1 selft=0
XQB15 C C VSS VSS npn13G2 Nx=1 selft=0
XQB16 C C VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_2 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_3 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_4 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ3_1 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_2 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_3 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQ3_4 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0

* dummies
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD2 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD3 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD4 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD5 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD6 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD7 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD8 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD9 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD10 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD11 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD12 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD13 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD14 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD15 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD16 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD17 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD18 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD19 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD20 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD21 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD22 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD23 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD24 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD25 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD26 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD27 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
XQD28 VSS VSS VSS VSS npn13G2 Nx=1 selft=0

* wire load
.ends bgr_kuijk
