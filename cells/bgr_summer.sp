* Curvature summer in unity feedback; the loop closes here so that a testbench can open VFB
.subckt bgr_summer VDD VSS EN VBE2 VBE3 V_O VREF_I IB
XAMP VDD VSS EN VBE2 VBE3 V_O VREF_I VREF_I IB bgr_summer_amp
.ends bgr_summer
