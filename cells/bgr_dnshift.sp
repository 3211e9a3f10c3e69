* VDD to VDDL level shifter for VOK
.subckt bgr_dnshift VDD VDDL VSS IN OUT
XMP1 MID IN VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1  ; VDD-level gate keeps it off against a 1.32 V source
XMN1 MID IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMP2 OUT MID VDDL VDDL sg13_hv_pmos w=2u l=0.45u ng=1
XMN2 OUT MID VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XCW1 MID VSS cparasitic c=3f
.ends bgr_dnshift
