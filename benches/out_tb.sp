bgr_buffer and bgr_testmux testbench
.param vin=1.05 cl=30p

* supplies and bias stand-in
VVDD VDD 0 {vdd}
VEN EN 0 {vdd}
IB IB 0 2u

* summer output stand-in
VIN VIN_S 0 {vin} ac 1
RIN VIN_S VREF_I 200k

XBUF VDD 0 EN VREF_I VREF IB bgr_buffer
CL VREF 0 {cl}
IINJ VREF 0 0

* core test nodes with their source impedance
VVO VO_S 0 1.0
RVO VO_S V_O 75k
VVP VP_S 0 0.056
RVP VP_S VPTAT 13k

* select drivers, VDD level through 1 kohm
VH0 H0_S 0 0
VH1 H1_S 0 0
VH2 H2_S 0 0
VB0 B0_S 0 {vdd}
VB1 B1_S 0 {vdd}
VB2 B2_S 0 {vdd}
RH0 H0_S SEL_H0 1k
RH1 H1_S SEL_H1 1k
RH2 H2_S SEL_H2 1k
RB0 B0_S SEL_HB0 1k
RB1 B1_S SEL_HB1 1k
RB2 B2_S SEL_HB2 1k
XMUX VDD 0 V_O VPTAT VREF ATEST SEL_H0 SEL_H1 SEL_H2 SEL_HB0 SEL_HB1 SEL_HB2 bgr_testmux

* tester load: 100 Mohm meter, or 10 pF and 1 Mohm for VREF
RMETER ATEST 0 100meg
CMETER ATEST 0 10p

.option method=gear reltol=1e-4

.control
* buffer DC state, all selects off
op
let vdd_volts = v(vdd)
set vdd_value = $&vdd_volts
let vref_off = v(vref)
let offset_mv = (v(vref) - v(vref_i)) * 1e3
let ibuf_ua = -i(vvdd) * 1e6
let bias_gate = v(xbuf.pg)
print offset_mv ibuf_ua bias_gate
let vo_unloaded = v(v_o)
let vptat_unloaded = v(vptat)

* closed-loop output resistance, 1 uA drawn from VREF
dc iinj 0 1e-6 1e-6
let rout_ohm = v(vref)[0] - v(vref)[1]
let rout_ohm = rout_ohm / 1e-6
print rout_ohm

* VREF onto ATEST into 10 pF and 1 Mohm
alter vh2 dc=$vdd_value
alter vb2 dc=0
alter rmeter 1meg
op
let vref_shift_mv = (v(vref) - op1.vref_off) * 1e3
let readback_vref_mv = (v(atest) - v(vref)) * 1e3
let ron2_ohm = (v(vref) - v(atest)) / (v(atest) / 1e6)
print vref_shift_mv readback_vref_mv ron2_ohm
alter vh2 dc=0
alter vb2 dc=$vdd_value
alter rmeter 100meg

* V_O onto ATEST, 100 Mohm meter
alter vh0 dc=$vdd_value
alter vb0 dc=0
op
let readback_vo_mv = (v(atest) - v(v_o)) * 1e3
let readback_vo_source_mv = (v(atest) - 1.0) * 1e3
let ron0_ohm = (v(v_o) - v(atest)) / (v(atest) / 1e8)
print readback_vo_mv readback_vo_source_mv ron0_ohm
alter vh0 dc=0
alter vb0 dc=$vdd_value

* VPTAT onto ATEST, 100 Mohm meter
alter vh1 dc=$vdd_value
alter vb1 dc=0
op
let readback_vptat_mv = (v(atest) - v(vptat)) * 1e3
let readback_vptat_source_mv = (v(atest) - 0.056) * 1e3
let ron1_ohm = (v(vptat) - v(atest)) / (v(atest) / 1e8)
print readback_vptat_mv readback_vptat_source_mv ron1_ohm
alter vh1 dc=0
alter vb1 dc=$vdd_value

* EN low, bias block off with it
alter ven dc=0
alter ib dc=0
op
let ien_low_na = -i(vvdd) * 1e9
let vref_en_low_mv = v(vref) * 1e3
print ien_low_na vref_en_low_mv
alter ven dc=$vdd_value
alter ib dc=2e-6

* loop gain from the closed-loop response
* The feedback gate is inside bgr_buffer, so the loop cannot be broken here.
* T = H / (1 - H) counts the pair's common-mode path as loop gain, which reads
* about 5 deg above a loop break on a copy with the gate brought out.
foreach load 2p 30p
  alterparam cl = $load
  reset
  echo load $load
  ac dec 40 10 100meg
  let h = v(vref) / v(vref_i)
  let t = h / (1 - h)
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  meas ac ugf_hz when t_db=0
  meas ac t_phase find t_deg when t_db=0
  let pm_deg = t_phase + 180
  print pm_deg
end
.endc
.end
