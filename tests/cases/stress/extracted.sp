* its extraction: renumbered devices, a split device, an unnamed net and a dummy
.subckt top VDD VSS EN
xc VDD VSS EN core
.ends top
.subckt core VDD VSS EN
X0 net_5_28_169_3 pg VDD VDD sg13_hv_pmos w=10u l=5u
X1 VDD EN net_5_28_169_3 VDD sg13_hv_pmos w=1u l=0.4u
X2 xamp_tail xamp_tail VSS VSS sg13_hv_nmos w=1u l=40u
X3 xamp_tail xamp_tail VSS VSS sg13_hv_nmos w=1u l=40u
X4 VDD VDD VDD VDD sg13_hv_pmos w=10u l=5u
.ends core
