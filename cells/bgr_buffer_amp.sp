* VREF output buffer amplifier, two-stage Miller; FB closes the unity-gain loop outside
.subckt bgr_buffer_amp VDD VSS EN VREF_I VREF FB IB
XMEP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMEN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

XMPU IB EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; mirror gates to VDD while EN is low, for the bias block's switch
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u ng=1  ; IB diode, 2 uA
XMT TP IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; tail 1 uA
* TAIL sits near 1.9 V at ss_cold; the switch drops about 12 mV (tt) of the 0.8 V that XMT has spare
XMST TP ENB TAIL VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMTU TP EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMTD TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; also the pair's wells

XM1 D1 FB TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4  ; 400 um2 each, sigma Vos 0.32 mV
XM2 X VREF_I TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4
XM3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=50u ng=1  ; low Vdsat keeps XM4 saturated at ff 125 C, about 0.28 mV sigma
XM4 X D1 VSS VSS sg13_hv_nmos w=4u l=50u ng=1

XM6 VREF X VSS VSS sg13_hv_nmos w=8u l=1u ng=2  ; gm for the 30 pF output pole, Vgs high enough to keep XM4 saturated
XM7 VOUT IB VDD VDD sg13_hv_pmos w=10u l=4u ng=1  ; 5 uA output stage
XMOS VOUT ENB VREF VOUT sg13_hv_pmos w=20u l=0.45u ng=2  ; takes the full VDD drop off XM7 while EN is low, own well for low Vth at VREF = 0.9 V
XMOU VOUT EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

XRZ X XZ VSS rppd w=1u l=220u b=0  ; about 58 kohm, puts the compensation zero near the 30 pF output pole
XCC XZ VREF cap_cmim w=73u l=73u  ; 8 pF Miller capacitor

XMXD X ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDD D1 ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMVD VREF ENB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1  ; VREF to VSS while EN is low

XCW1 IB VSS cparasitic c=3f
XCW2 TAIL VSS cparasitic c=3f
XCW3 D1 VSS cparasitic c=3f
XCW4 X VSS cparasitic c=3f
XCW5 VOUT VSS cparasitic c=3f
.ends bgr_buffer_amp
