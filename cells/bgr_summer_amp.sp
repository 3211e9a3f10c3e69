* G*(V_BE2 - V_BE3) added to V_O, G = 1.1 set by 11:10 replica pairs
.subckt bgr_summer_amp VDD VSS EN VBE2 VBE3 V_O VREF_I VFB IB

* enable
XMEP enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  ; logic inverter
XMEN enb EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* bias from IB, 0.2 uA per finger
XMB IB IB VDD VDD sg13_hv_pmos w=20u l=8u ng=10  ; 2 uA diode
XMT1 t1p IB VDD VDD sg13_hv_pmos w=22u l=8u ng=11  ; 2.2 uA, pair 1
XMT2 t2p IB VDD VDD sg13_hv_pmos w=20u l=8u ng=10  ; 2.0 uA, pair 2
XMBC bcp IB VDD VDD sg13_hv_pmos w=2u l=8u ng=1  ; 0.2 uA cascode bias
XMLD ldp IB VDD VDD sg13_hv_pmos w=20u l=8u ng=10  ; 2 uA second stage

* pair 1, V_BE2 - V_BE3, 1.1 copies of pair 2
XM1A y VBE2 s1a tail1 sg13_hv_pmos w=44u l=20u ng=11  ; 880 um2, sigma 0.15 mV, W/L 0.2 lifts the sources for V_SD at 125 C
XM1B x VBE3 s1b tail1 sg13_hv_pmos w=44u l=20u ng=11
XRS1A1 tail1 rs1a_1 VSS rppd w=1u l=4u b=0  ; 10 units per leg
XRS1A2 rs1a_1 rs1a_2 VSS rppd w=1u l=4u b=0
XRS1A3 rs1a_2 rs1a_3 VSS rppd w=1u l=4u b=0
XRS1A4 rs1a_3 rs1a_4 VSS rppd w=1u l=4u b=0
XRS1A5 rs1a_4 rs1a_5 VSS rppd w=1u l=4u b=0
XRS1A6 rs1a_5 rs1a_6 VSS rppd w=1u l=4u b=0
XRS1A7 rs1a_6 rs1a_7 VSS rppd w=1u l=4u b=0
XRS1A8 rs1a_7 rs1a_8 VSS rppd w=1u l=4u b=0
XRS1A9 rs1a_8 rs1a_9 VSS rppd w=1u l=4u b=0
XRS1A10 rs1a_9 s1a VSS rppd w=1u l=4u b=0
XRS1B1 tail1 rs1b_1 VSS rppd w=1u l=4u b=0
XRS1B2 rs1b_1 rs1b_2 VSS rppd w=1u l=4u b=0
XRS1B3 rs1b_2 rs1b_3 VSS rppd w=1u l=4u b=0
XRS1B4 rs1b_3 rs1b_4 VSS rppd w=1u l=4u b=0
XRS1B5 rs1b_4 rs1b_5 VSS rppd w=1u l=4u b=0
XRS1B6 rs1b_5 rs1b_6 VSS rppd w=1u l=4u b=0
XRS1B7 rs1b_6 rs1b_7 VSS rppd w=1u l=4u b=0
XRS1B8 rs1b_7 rs1b_8 VSS rppd w=1u l=4u b=0
XRS1B9 rs1b_8 rs1b_9 VSS rppd w=1u l=4u b=0
XRS1B10 rs1b_9 s1b VSS rppd w=1u l=4u b=0

* pair 2, VREF_I - V_O
XM2A x VFB s2a tail2 sg13_hv_pmos w=40u l=20u ng=10  ; 800 um2, sigma 0.16 mV, fingers as pair 1
XM2B y V_O s2b tail2 sg13_hv_pmos w=40u l=20u ng=10
XRS2A1 tail2 rs2a_1 VSS rppd w=1u l=4u b=0  ; 11 units per leg, R_S2/R_S1 = 1.1
XRS2A2 rs2a_1 rs2a_2 VSS rppd w=1u l=4u b=0
XRS2A3 rs2a_2 rs2a_3 VSS rppd w=1u l=4u b=0
XRS2A4 rs2a_3 rs2a_4 VSS rppd w=1u l=4u b=0
XRS2A5 rs2a_4 rs2a_5 VSS rppd w=1u l=4u b=0
XRS2A6 rs2a_5 rs2a_6 VSS rppd w=1u l=4u b=0
XRS2A7 rs2a_6 rs2a_7 VSS rppd w=1u l=4u b=0
XRS2A8 rs2a_7 rs2a_8 VSS rppd w=1u l=4u b=0
XRS2A9 rs2a_8 rs2a_9 VSS rppd w=1u l=4u b=0
XRS2A10 rs2a_9 rs2a_10 VSS rppd w=1u l=4u b=0
XRS2A11 rs2a_10 s2a VSS rppd w=1u l=4u b=0
XRS2B1 tail2 rs2b_1 VSS rppd w=1u l=4u b=0
XRS2B2 rs2b_1 rs2b_2 VSS rppd w=1u l=4u b=0
XRS2B3 rs2b_2 rs2b_3 VSS rppd w=1u l=4u b=0
XRS2B4 rs2b_3 rs2b_4 VSS rppd w=1u l=4u b=0
XRS2B5 rs2b_4 rs2b_5 VSS rppd w=1u l=4u b=0
XRS2B6 rs2b_5 rs2b_6 VSS rppd w=1u l=4u b=0
XRS2B7 rs2b_6 rs2b_7 VSS rppd w=1u l=4u b=0
XRS2B8 rs2b_7 rs2b_8 VSS rppd w=1u l=4u b=0
XRS2B9 rs2b_8 rs2b_9 VSS rppd w=1u l=4u b=0
XRS2B10 rs2b_9 rs2b_10 VSS rppd w=1u l=4u b=0
XRS2B11 rs2b_10 s2b VSS rppd w=1u l=4u b=0

* wide-swing cascoded subtractor
XMNX sx x VSS VSS sg13_hv_nmos w=18u l=60u ng=2  ; 1080 um2, Vov 0.3 V, load offset 0.2 mV at the input
XMCX x vbc sx VSS sg13_hv_nmos w=8u l=2u ng=2
XMNY sy x VSS VSS sg13_hv_nmos w=18u l=60u ng=2
XMCY y vbc sy VSS sg13_hv_nmos w=8u l=2u ng=2
* 1 pF on each cascode source: while vbc lags x on a VDD ramp, XMCX is off and the model's
* channel charge of the 2160 um2 load drove sx to 4.8 V. Both sides get one, for matching.
XCSX sx VSS cap_cmim w=26u l=26u
XCSY sy VSS cap_cmim w=26u l=26u

* cascode bias, V_GS + V_DSAT
* One long diode in place of a short one over a long one: the stack's inner node took the
* model's channel charge at start-up and rose past 15 V.
XMCB vbc vbc VSS VSS sg13_hv_nmos w=1u l=100u ng=1  ; 0.2 uA

* second stage
XMO VREF_I y VSS VSS sg13_hv_nmos w=4u l=14u ng=1  ; V_GS close to the mirror, so y sits near x
* Miller current is fed back through the cascode source, which removes the
* right-half-plane zero of a plain Miller capacitor.
XCC sy VREF_I cap_cmim w=66u l=66u  ; 6.5 pF, 63 deg with the 75 kohm V_O source

* power down
* Each source off IB is cut by one switch: its drain goes to VDD with EN low, the node it feeds to
* VSS. Pair tails and VREF_I sit at 1.2 to 1.7 V, and the switches pass 0.2 to 2.2 uA with
* 0.3 V or more of overdrive at every corner, so they drop tens of mV at most against a
* source that keeps over 1 V of V_SD; the tail switches sit in the common tails, away from the
* pairs' matching.
XMS1 IB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMST1 t1p enb tail1 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMST2 t2p enb tail2 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMSBC bcp enb vbc VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMSLD ldp EN VREF_I VSS sg13_hv_nmos w=4u l=0.6u ng=1  ; NMOS, since VREF_I near 1.1 V leaves a PMOS little V_SG
XMU1 t1p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMU2 t2p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMU3 bcp EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMU4 ldp EN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  ; holds ldp up while XMSLD and XMS4 overlap at EN's edge
XMD1 tail1 enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; also the pairs' wells
XMD2 tail2 enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS2 y enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS3 vbc enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS4 VREF_I enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS5 x enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS6 sx enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMS7 sy enb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

XCW1 x VSS cparasitic c=3f
XCW2 y VSS cparasitic c=3f
XCW3 tail1 VSS cparasitic c=3f
XCW4 tail2 VSS cparasitic c=3f
XCW5 vbc VSS cparasitic c=3f
XCW6 VREF_I VSS cparasitic c=3f
.ends bgr_summer_amp
