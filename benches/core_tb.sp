bgr core testbench: core, bias and start-up at one corner
.option method=gear reltol=1e-4

* supply, 1 ohm source impedance
* VRAMP (0 to vdd in 10 us) takes over from VSUP for the start-up run.
VSUP VSRC 0 DC {vdd}
RSUP VSRC VDD 1
VRAMP VRSRC 0 DC 0 PWL(0 0 10u {vdd})
RRAMP VRSRC VDD 1e12
VMC VDD VDDC 0
VMB VDD VDDB 0
VMS VDD VDDS 0
REN VDD EN 1k
RENL EN 0 1e12
VTH PTH 0 0
RTH PTH PTEST_H 1k
RTHB VDD PTEST_HB 1k

* blocks
X1 VDDC 0 EN IB1 PG ISENSE IPTAT_O VBE2 VBE3 VPTAT PTEST_H PTEST_HB bgr_core
X2 VDDB 0 EN STUP IB1 IB2 IB3 IB4 bgr_bias
X3 VDDS 0 EN STUP PG ISENSE VOK bgr_startup

* loads
VIO IPTAT_O IO 0
RTRIM IO VBE2 75k
IVI VDD VBE3 3u
CPT VPTAT 0 10p
COK VOK 0 10f
VMI VDD VDDI 0
XC2 IB2 IB2 VDDI VDDI sg13_hv_pmos w=4u l=8u ng=1
XC3 IB3 IB3 VDDI VDDI sg13_hv_pmos w=4u l=8u ng=1
XC4 IB4 IB4 VDDI VDDI sg13_hv_pmos w=4u l=8u ng=1

.control
* Newton alone does not find the loop's working point, so the operating point
* comes from a 100 us pseudo-transient with a 20 us supply ramp.
optran 1 1 1 50n 100u 20u
save all @n.x1.xamp.xmqp.nsg13_hv_pmos[ids] @n.x1.xamp.xmb.nsg13_hv_pmos[ids] @n.x1.xamp.xmt.nsg13_hv_pmos[ids] @n.x1.xamp.xm6.nsg13_hv_pmos[ids]

* operating point
op
let iptat_o = i(vio)
let vos_ab = v(x1.a) - v(x1.b)
let vpg = v(pg)
let pg_headroom = v(vddc) - v(pg)
let vce_qa = v(x1.a)
let vce_qb = v(x1.c)
let vce_q2 = v(vbe2)
let vce_q3 = v(vbe3)
let vtop = v(x1.top)
let vcasc = v(x1.vcasc)
let vok_op = v(vok)
let visense = v(isense)
let idd_core = i(vmc)
let idd_opamp = @n.x1.xamp.xmqp.nsg13_hv_pmos[ids] + @n.x1.xamp.xmb.nsg13_hv_pmos[ids] + @n.x1.xamp.xmt.nsg13_hv_pmos[ids] + @n.x1.xamp.xm6.nsg13_hv_pmos[ids]
let idd_bias = i(vmb)
let idd_startup = i(vms)
let idd_ib234 = i(vmi)
let vptat_off = v(vptat)
print iptat_o vos_ab vpg pg_headroom vce_qa vce_qb vce_q2 vce_q3 vtop vcasc vok_op visense
print idd_core idd_opamp idd_bias idd_startup idd_ib234 vptat_off

* test leg on
alter vth dc={vdd}
op
let vptat_on = v(vptat)
let iptat_o_test = i(vio)
let idd_core_test = i(vmc)
print vptat_on iptat_o_test idd_core_test
alter vth dc=0

* disabled
alter ren 1e12
alter renl 1k
op
let idd_core_off = i(vmc)
let idd_bias_off = i(vmb)
let idd_startup_off = i(vms)
let iptat_o_off = i(vio)
print idd_core_off idd_bias_off idd_startup_off iptat_o_off
alter ren 1k
alter renl 1e12

* start-up
alter rsup 1e12
alter rramp 1
tran 20n 60u
let iptat_tr = i(vio)
meas tran t_vdd30 when v(vdd)=2.997 cross=1
meas tran iptat_final find iptat_tr at=59u
let hi = 1.01*iptat_final
let lo = 0.99*iptat_final
meas tran t_hi when iptat_tr=hi cross=last
meas tran t_lo when iptat_tr=lo cross=last
meas tran t_vok when v(vok)=1.65 rise=last
meas tran vok_end find v(vok) at=59u
meas tran pg_min min v(pg) from=10u to=60u
meas tran top_max max v(x1.top)
let t_settle = max(t_hi, t_lo) - t_vdd30
print t_settle

* temperature, settled value of the same start-up run at each step
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  echo "temp = $tc"
  option temp=$tc
  tran 50n 60u
  let iptat_tr = i(vio)
  let vos_tr = v(x1.a) - v(x1.b)
  let head_tr = v(vddc) - v(pg)
  meas tran iptat_t find iptat_tr at=59u
  meas tran vos_t find vos_tr at=59u
  meas tran vok_t find v(vok) at=59u
  meas tran pg_headroom_t find head_tr at=59u
  meas tran iptat_t55 find iptat_tr at=55u
  let drift_t = iptat_t - iptat_t55
  print drift_t
end
.endc
.end
