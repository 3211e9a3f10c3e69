opamp bench: input offset and first-stage headroom of the Kuijk op-amp alone
* The op-amp sits where the core puts it: inputs at the V_BE of a unit carrying the leg current,
* bias from a resistor as in the core loop bench, and OUT held by a servo at the level that PG
* takes in the core (one mirror V_SG below VDD). The servo moves INN, so V_INP - V_INN at the
* operating point is the input offset with the sign of the core's V_B - V_A.

vsupply vdd 0 {vdd}
rbias ibias 0 1.1meg

* input common mode
iq vdd vbe dc 2u
xq vbe vbe 0 0 npn13G2 nx=1 selft=0

* servo on INN
vinp inp vbe dc 0
einn inn vbe out vset 1
vset vset 0 {vdd - 1.05}

xamp vdd 0 inp inn out ibias stage1 bgr_opamp

.control
optran 1 1 1 50n 100u 20u
op
let vos1_mv = (v(inp) - v(inn)) * 1e3
let out_error_mv = (v(out) - v(vset)) * 1e3
echo "vos1_mv = $&vos1_mv"
echo "out_error_mv = $&out_error_mv"
if abs(out_error_mv) > 50
  echo "opamp: the servo lost OUT"
  quit 1
end

* V_SD (V_DS) less V_DSAT of each first-stage device, in mV
let vcm_v = v(vbe)
let sg_out_v = v(vdd) - v(stage1)
echo "vcm_v = $&vcm_v"
echo "sg_out_v = $&sg_out_v"
let m_tail = (@n.xamp.xmt.nsg13_hv_pmos[vds] - @n.xamp.xmt.nsg13_hv_pmos[vdss]) * 1e3
let m_pair1 = (@n.xamp.xm1.nsg13_hv_pmos[vds] - @n.xamp.xm1.nsg13_hv_pmos[vdss]) * 1e3
let m_pair2 = (@n.xamp.xm2.nsg13_hv_pmos[vds] - @n.xamp.xm2.nsg13_hv_pmos[vdss]) * 1e3
let m_sink1 = (@n.xamp.xmf1a.nsg13_hv_nmos[vds] - @n.xamp.xmf1a.nsg13_hv_nmos[vdss]) * 1e3
let m_sink2 = (@n.xamp.xmf2a.nsg13_hv_nmos[vds] - @n.xamp.xmf2a.nsg13_hv_nmos[vdss]) * 1e3
let m_casn1 = (@n.xamp.xmc1.nsg13_hv_nmos[vds] - @n.xamp.xmc1.nsg13_hv_nmos[vdss]) * 1e3
let m_casn2 = (@n.xamp.xmc2.nsg13_hv_nmos[vds] - @n.xamp.xmc2.nsg13_hv_nmos[vdss]) * 1e3
let m_load1 = (@n.xamp.xml1.nsg13_hv_pmos[vds] - @n.xamp.xml1.nsg13_hv_pmos[vdss]) * 1e3
let m_load2 = (@n.xamp.xml2.nsg13_hv_pmos[vds] - @n.xamp.xml2.nsg13_hv_pmos[vdss]) * 1e3
let m_casp1 = (@n.xamp.xmlc1.nsg13_hv_pmos[vds] - @n.xamp.xmlc1.nsg13_hv_pmos[vdss]) * 1e3
let m_casp2 = (@n.xamp.xmlc2.nsg13_hv_pmos[vds] - @n.xamp.xmlc2.nsg13_hv_pmos[vdss]) * 1e3
echo "tail_margin_mv = $&m_tail"
echo "pair1_margin_mv = $&m_pair1"
echo "pair2_margin_mv = $&m_pair2"
echo "sink1_margin_mv = $&m_sink1"
echo "sink2_margin_mv = $&m_sink2"
echo "ncasc1_margin_mv = $&m_casn1"
echo "ncasc2_margin_mv = $&m_casn2"
echo "load1_margin_mv = $&m_load1"
echo "load2_margin_mv = $&m_load2"
echo "pcasc1_margin_mv = $&m_casp1"
echo "pcasc2_margin_mv = $&m_casp2"
let vds_margin = m_tail
if m_pair1 < vds_margin
  let vds_margin = m_pair1
end
if m_pair2 < vds_margin
  let vds_margin = m_pair2
end
if m_sink1 < vds_margin
  let vds_margin = m_sink1
end
if m_sink2 < vds_margin
  let vds_margin = m_sink2
end
if m_casn1 < vds_margin
  let vds_margin = m_casn1
end
if m_casn2 < vds_margin
  let vds_margin = m_casn2
end
if m_load1 < vds_margin
  let vds_margin = m_load1
end
if m_load2 < vds_margin
  let vds_margin = m_load2
end
if m_casp1 < vds_margin
  let vds_margin = m_casp1
end
if m_casp2 < vds_margin
  let vds_margin = m_casp2
end
echo "first_stage_margin_mv = $&vds_margin"

* drops of the power-down switches in the signal and bias paths, and the clamp's state
let drop_max = 0
let drop_xmst = abs(@n.xamp.xmst.nsg13_hv_nmos[vds]) * 1e3
if drop_xmst > drop_max
  let drop_max = drop_xmst
end
let drop_xmsn = abs(@n.xamp.xmsn.nsg13_hv_nmos[vds]) * 1e3
if drop_xmsn > drop_max
  let drop_max = drop_xmsn
end
let drop_xmsc = abs(@n.xamp.xmsc.nsg13_hv_nmos[vds]) * 1e3
if drop_xmsc > drop_max
  let drop_max = drop_xmsc
end
let drop_xms1 = abs(@n.xamp.xms1.nsg13_hv_pmos[vds]) * 1e3
if drop_xms1 > drop_max
  let drop_max = drop_xms1
end
let drop_xms2 = abs(@n.xamp.xms2.nsg13_hv_pmos[vds]) * 1e3
if drop_xms2 > drop_max
  let drop_max = drop_xms2
end
let drop_xms3 = abs(@n.xamp.xms3.nsg13_hv_pmos[vds]) * 1e3
if drop_xms3 > drop_max
  let drop_max = drop_xms3
end
let drop_xms4 = abs(@n.xamp.xms4.nsg13_hv_pmos[vds]) * 1e3
if drop_xms4 > drop_max
  let drop_max = drop_xms4
end
echo "switch_drop_max_mv = $&drop_max"
let tail_switch_drop_mv = drop_xmst
echo "tail_switch_drop_mv = $&tail_switch_drop_mv"
let q_v = v(xamp.q)
let qb_v = v(xamp.qb)
echo "q_v = $&q_v"
echo "qb_v = $&qb_v"
.endc
.end
