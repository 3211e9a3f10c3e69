* VDDL to VDD level shifter, output low while VDDL is absent or after it collapses
.subckt bgr_lvlshift VDDL VDD VSS IN OUT OUTB
XMIP INB IN VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1  ; input inverter, slow at ss -40 C but only drives XMN3
XMIN INB IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMN1 N1 IN VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2  ; 1.08 V gate drive must overpower XMP1
XMN3 N2 INB VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2
XMN2 N2 N1 IN VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; pulls N2 to IN while N1 is high, so VDD ramps up with OUT low even without VDDL
XMP1 N1 N2 VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1  ; weak latch, ratio about 60 to the pull-downs
XMP2 N2 N1 VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMOP OUT N1 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMON OUT N1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMBP OUTB N2 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMBN OUTB N2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XC1 VDD N1 cap_cmim w=5u l=5u  ; N1 follows a VDD ramp before the latch has gain, so OUT stays low
XC2 N2 VSS cap_cmim w=5u l=5u  ; holds N2 at VSS during the same ramp

* VDDL sense: DET rises once VDDL falls under about 0.5 to 0.7 V and clears the latch
XMDP DET VDDL VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1  ; about 0.1 uA while VDDL is up, nothing while it is absent
XMDN DET VDDL VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; a tenth of XMN1, so XMN1 is far weaker than XMP1 by the time DET rises
XMCL N2 DET VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1  ; 18 times the current of XMP2 at every corner

XCW1 N1 VSS cparasitic c=3f
XCW2 N2 VSS cparasitic c=3f
XCW3 INB VSS cparasitic c=3f
XCW4 DET VSS cparasitic c=3f
.ends bgr_lvlshift
