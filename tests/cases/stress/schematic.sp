* schematic of a small drawn block
.subckt top VDD VSS EN
xc VDD VSS EN core
.ends top
.subckt core VDD VSS EN
XM0A S0A PG VDD VDD sg13_hv_pmos w=10u l=5u
XMUA S0A EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XAMP VDD VSS amp
.ends core
.subckt amp VDD VSS
XM1 TAIL TAIL VSS VSS sg13_hv_nmos w=2u l=40u
.ends amp
