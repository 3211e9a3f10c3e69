* SG13G2 bandgap reference, analog top level
.subckt bgr_top VDD VSS VDDL EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 PTEST VOK_L ATEST VREF

* bias and start-up
xbias VDD VSS EN STUP IB_CORE IB_VTOI IB_SUM IB_BUF VBN bgr_bias
xstartup VDD VSS EN STUP VBN PG STAGE1 ISENSE VOK bgr_startup

* PTAT core, trim chain, V-to-I
xcore VDD VSS EN IB_CORE PG STAGE1 ISENSE IPTAT_O VBE2 VBE3 VPTAT PTEST_H PTEST_HB bgr_core
xtrim VDD VSS IPTAT_O VBE2 V_O TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 bgr_trim
xvtoi VDD VSS EN V_O IB_VTOI VBE3 VTOI_C VTOI_C bgr_vtoi

* curvature summer and output buffer
xsummer VDD VSS EN VBE2 VBE3 V_O VREF_I IB_SUM bgr_summer
xbuffer VDD VSS EN VREF_I VREF IB_BUF bgr_buffer

* production test
xmux VDD VSS V_O VPTAT VREF ATEST SEL_H0 SEL_H1 SEL_H2 SEL_HB0 SEL_HB1 SEL_HB2 bgr_testmux
xshift0 VDDL VDD VSS SEL0 SEL_H0 SEL_HB0 bgr_lvlshift
xshift1 VDDL VDD VSS SEL1 SEL_H1 SEL_HB1 bgr_lvlshift
xshift2 VDDL VDD VSS SEL2 SEL_H2 SEL_HB2 bgr_lvlshift
xshift3 VDDL VDD VSS PTEST PTEST_H PTEST_HB bgr_lvlshift
xdnshift VDD VDDL VSS VOK VOK_L bgr_dnshift

* wire loads between blocks, from a floorplan estimate
xw_pg PG VSS cparasitic c=20f
xw_vo V_O VSS cparasitic c=30f
xw_vbe2 VBE2 VSS cparasitic c=15f
xw_vbe3 VBE3 VSS cparasitic c=15f
xw_vtoi_c VTOI_C VSS cparasitic c=5f
xw_iptat IPTAT_O VSS cparasitic c=15f
xw_vptat VPTAT VSS cparasitic c=25f
xw_vrefi VREF_I VSS cparasitic c=15f
xw_vref VREF VSS cparasitic c=40f
xw_atest ATEST VSS cparasitic c=40f
xw_isense ISENSE VSS cparasitic c=10f
xw_stup STUP VSS cparasitic c=10f
xw_vbn VBN VSS cparasitic c=10f
xw_stage1 STAGE1 VSS cparasitic c=10f
xw_vok VOK VSS cparasitic c=10f
xw_ib1 IB_CORE VSS cparasitic c=20f
xw_ib2 IB_VTOI VSS cparasitic c=20f
xw_ib3 IB_SUM VSS cparasitic c=20f
xw_ib4 IB_BUF VSS cparasitic c=20f
xw_sel0 SEL_H0 VSS cparasitic c=15f
xw_sel1 SEL_H1 VSS cparasitic c=15f
xw_sel2 SEL_H2 VSS cparasitic c=15f
xw_ptest PTEST_H VSS cparasitic c=15f
.ends bgr_top
