* Analog test multiplexer onto ATEST
.subckt bgr_testmux VDD VSS V_O VPTAT VREF ATEST SEL_H0 SEL_H1 SEL_H2 SEL_HB0 SEL_HB1 SEL_HB2
XMN0 V_O SEL_H0 ATEST VSS sg13_hv_nmos w=2u l=0.6u ng=1  ; 100 Mohm meter, small devices keep leakage onto V_O low
XMP0 V_O SEL_HB0 ATEST VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN1 VPTAT SEL_H1 ATEST VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMP1 VPTAT SEL_HB1 ATEST VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN2 VREF SEL_H2 ATEST VSS sg13_hv_nmos w=40u l=0.6u ng=4  ; 1 uA into the meter, Ron under 200 ohm at ss -40 C with VREF = 1.15 V
XMP2 VREF SEL_HB2 ATEST VDD sg13_hv_pmos w=20u l=0.45u ng=2  ; little help at 1 V, kept for VREF near VSS
XCW1 ATEST VSS cparasitic c=3f
.ends bgr_testmux
