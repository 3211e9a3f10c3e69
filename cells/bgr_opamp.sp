* bgr_opamp: two-stage amplifier of the bandgap core loop
.subckt bgr_opamp VDD VSS INP INN OUT IBIAS

* bias diode and tail
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1   ; terminates 2 uA from bgr_bias
XMT TAIL IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1    ; 2 uA tail
XCW1 TAIL VSS cparasitic c=3f

* input pair
XM1 D1 INN TAIL VDD sg13_hv_pmos w=400u l=2u ng=40    ; 800 um2, weak inversion, sigma Vos 0.16 mV
XM2 D2 INP TAIL VDD sg13_hv_pmos w=400u l=2u ng=40    ; 800 um2, weak inversion, sigma Vos 0.16 mV

* mirror load
XM3 D1 D1 VSS VSS sg13_hv_nmos w=10u l=40u ng=1       ; long L keeps load gm low for offset
XM4 D2 D1 VSS VSS sg13_hv_nmos w=10u l=40u ng=1
XCW2 D1 VSS cparasitic c=3f
XCW3 D2 VSS cparasitic c=3f

* output stage
XM5A OUT D2 VSS VSS sg13_hv_nmos w=10u l=40u ng=1     ; two load units for zero systematic offset
XM5B OUT D2 VSS VSS sg13_hv_nmos w=10u l=40u ng=1
XM6 OUT IBIAS VDD VDD sg13_hv_pmos w=4u l=8u ng=1     ; 2 uA, referenced to VDD
XCW4 OUT VSS cparasitic c=3f

* Miller compensation
XRZ D2 CZ VSS rppd w=1u l=300u b=0                     ; 79 kohm, zero near the output pole
XCC CZ OUT cap_cmim w=60u l=60u                        ; 5.4 pF, keeps 45 deg at ff_hot
XCW5 CZ VSS cparasitic c=3f
* bias-absent clamp
* With no bias D2 floats and can turn the output stage on against the disable pull-up,
* so D2 is held at VSS until IBIAS carries current.
XMQP Q IBIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMQN1 Q VDD Q1 VSS sg13_hv_nmos w=0.3u l=100u ng=1    ; about 0.2 uA
XMQN2 Q1 VDD Q2 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQN3 Q2 VDD Q3 VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMQN4 Q3 VDD VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1
XMIP QB Q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMIN QB Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMOFF D2 QB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XCW6 Q VSS cparasitic c=3f
XCW7 QB VSS cparasitic c=3f
.ends bgr_opamp
