* Kuijk core with its loop closed
.subckt bgr_core VDD VSS EN IBIAS PG STAGE1 ISENSE IPTAT_O VBE2 VBE3 VPTAT PTEST_H PTEST_HB
xloop VDD VSS EN IBIAS PG PG STAGE1 ISENSE IPTAT_O VBE2 VBE3 VPTAT PTEST_H PTEST_HB bgr_kuijk
.ends bgr_core
