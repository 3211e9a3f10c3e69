* bgr_opamp: folded cascode and PMOS common-source amplifier of the bandgap core loop
.subckt bgr_opamp VDD VSS INP INN OUT IBIAS STAGE1

* bias diode and tail
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1   ; terminates 2 uA from bgr_bias
* The tail mirrors XMB 1:1. A tail fed from the cascode bias diode (6.4/12 um) kept it from
* running ahead of the folding sinks on a 10 us ramp, but in a whole run five runs that go
* through without it stopped on npn units, so it was taken out (design notes, Ring after
* release from the op-amp's tail).
XMT TS IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1      ; 2 uA tail, XMB's size
XMST TS Q TAIL VSS sg13_hv_nmos w=2u l=0.6u ng=1      ; switch
XMUT TS Q VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1      ; switch, pull-up

* input pair
* The wells sit on TAIL: in weak inversion a quarter of the gate capacitance goes to the body,
* and a well on VDD would couple the supply ripple into A and B.
* 800 um2 each in weak inversion. Of the 0.29 mV sigma of V_OS1 at tt the pair gives about
* 0.26 mV, the sinks 0.13 mV and the loads 0.08 mV (100 mismatch samples with the other
* devices' mismatch off).
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=400u l=2u ng=40
XM2 D2 INP TAIL TAIL sg13_hv_pmos w=400u l=2u ng=40

* NMOS bias
XMPN PN IBIAS VDD VDD sg13_hv_pmos w=2u l=8u ng=1     ; 1 uA
XMSN VBN Q PN VSS sg13_hv_nmos w=1u l=0.6u ng=1       ; switch
XMUN PN Q VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1      ; switch, pull-up
XMNB1 VBN VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1    ; sink unit, 0.5 uA, 180 um2 and low gm against offset
XMNB2 VBN VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1

* folding sinks, three units a side
* Units of 4/80 halve the sinks' share of the offset again, but their 12 pF of gate load slows
* VBN at start-up, and after a 10 us ramp the core current fell back to 0.2 of its final value.
XMF1A D1 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1
XMF1B D1 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1
XMF1C D1 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1
XMF2A D2 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1
XMF2B D2 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1
XMF2C D2 VBN VSS VSS sg13_hv_nmos w=3u l=60u ng=1

* NMOS cascodes
XMPC PC IBIAS VDD VDD sg13_hv_pmos w=1u l=8u ng=1     ; 0.5 uA
XMSC VCN Q PC VSS sg13_hv_nmos w=1u l=0.6u ng=1       ; switch
XMUC PC Q VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1      ; switch, pull-up
XMNCD VCN VCN VSS VSS sg13_hv_nmos w=1.2u l=40u ng=1  ; D1 and D2 at 0.44 to 0.61 V, shared between sinks and pair
XMC1 K1 VCN D1 VSS sg13_hv_nmos w=10u l=2u ng=1       ; weak inversion, 0.5 uA
XMC2 K2 VCN D2 VSS sg13_hv_nmos w=10u l=2u ng=1
XMS1 K1 QB X1 VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; switch
XMS2 K2 QB STAGE1 VDD sg13_hv_pmos w=1u l=0.4u ng=1   ; switch
XMD1 K1 QB VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1     ; switch, pull-down
XMD2 K2 QB VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1     ; switch, pull-down

* cascoded PMOS load, M1 side is the diode
XMCP K3 VBN VSS VSS sg13_hv_nmos w=2u l=40u ng=1      ; 0.5 uA
XMS3 K3 QB VCP VDD sg13_hv_pmos w=1u l=0.4u ng=1      ; switch
XMD3 K3 QB VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1     ; switch, pull-down
XMPCD VCP VCP VDD VDD sg13_hv_pmos w=1.6u l=12u ng=1  ; leaves L1 and L2 0.26 to 0.41 V, the rest to XMLC2
XML1 L1 X1 VDD VDD sg13_hv_pmos w=16u l=16u ng=1      ; 256 um2 and low gm against offset
XML2 L2 X1 VDD VDD sg13_hv_pmos w=16u l=16u ng=1
XMLC1 X1 VCP L1 VDD sg13_hv_pmos w=10u l=2u ng=1      ; weak inversion, small V_DSAT under STAGE1
XMLC2 STAGE1 VCP L2 VDD sg13_hv_pmos w=10u l=2u ng=1

* output stage
XMO OUT STAGE1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1    ; V_SG 0.69 V at ff_hot, so XMLC2 keeps its V_SD
* One sink unit: in start-up this sink alone pulls PG down, and a faster fall lets the core
* overshoot and ring below half its current before the loop catches it.
XMOS1 K4 VBN VSS VSS sg13_hv_nmos w=2u l=40u ng=1     ; 0.5 uA
XMS4 K4 QB OUT VDD sg13_hv_pmos w=1u l=0.4u ng=1      ; switch
XMD4 K4 QB VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1     ; switch, pull-down

* Miller compensation
* CC runs to STAGE1, whose load is referenced to VDD, so above the loop bandwidth the output
* stage is a diode from VDD and OUT follows the supply.
XRZ OUT CZ VSS rppd w=0.5u l=900u b=0                  ; 470 kohm, about twice 1/gm of XMO: a left-half-plane zero near the PG pole
XCC CZ STAGE1 cap_cmim w=40u l=40u                     ; 2.4 pF

* bias-absent clamp
* With no bias STAGE1 floats and can turn the output stage on, so it is held at VDD until IBIAS
* carries current. Q is high while IBIAS carries current and low once it is pulled to VDD.
* The stack's gates sit one V_SG below VDD, not on VDD, to keep its oxide under 3.3 V.
XMQG G G VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMQH G G VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQP Q IBIAS VDD VDD sg13_hv_pmos w=1u l=4u ng=1      ; switch: detector, drives Q rail to rail
XMQN1 Q G Q1 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQN2 Q1 G Q2 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQN3 Q2 G Q3 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQN4 Q3 G VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMIP QB Q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMIN QB Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* power-down
* Every path from a node on the PMOS side to one on the NMOS side has one switch, and each
* node is held at its own rail while Q is low. The pull-ups and pull-downs beside the switches
* are weak (0.3/20) on purpose: while VDD ramps with a few nA of bias, Q sits between the rails,
* and strong pulls then drove VDD through the half-closed switches into VBN and pulled PG down.
XMOFF STAGE1 Q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1  ; switch, pull-up
XMUX X1 Q VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1      ; switch, pull-up
* A 1/20 um pull-down here removed one stop on the tt 100 us ramp and was taken out with the
* tail above; at switch size it holds TAIL at VSS with EN low.
XMOFT TAIL QB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; switch, pull-down
.ends bgr_opamp
