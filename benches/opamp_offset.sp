opamp bench: input offset, first-stage headroom and power-down switch drops of the Kuijk op-amp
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
let vcm_v = v(vbe)
let sg_out_v = v(vdd) - v(stage1)
echo "vcm_v = $&vcm_v"
echo "sg_out_v = $&sg_out_v"

* V_SD (V_DS) of each first-stage device, and its margin over V_DSAT, in mV
let first_stage_margin_mv = 1e6
let tail_vds_mv = @n.xamp.xmt.nsg13_hv_pmos[vds] * 1e3
let tail_margin_mv = (@n.xamp.xmt.nsg13_hv_pmos[vds] - @n.xamp.xmt.nsg13_hv_pmos[vdss]) * 1e3
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_margin_mv = $&tail_margin_mv"
if tail_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = tail_margin_mv
end
let pair1_vds_mv = @n.xamp.xm1.nsg13_hv_pmos[vds] * 1e3
let pair1_margin_mv = (@n.xamp.xm1.nsg13_hv_pmos[vds] - @n.xamp.xm1.nsg13_hv_pmos[vdss]) * 1e3
echo "pair1_vds_mv = $&pair1_vds_mv"
echo "pair1_margin_mv = $&pair1_margin_mv"
if pair1_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = pair1_margin_mv
end
let pair2_vds_mv = @n.xamp.xm2.nsg13_hv_pmos[vds] * 1e3
let pair2_margin_mv = (@n.xamp.xm2.nsg13_hv_pmos[vds] - @n.xamp.xm2.nsg13_hv_pmos[vdss]) * 1e3
echo "pair2_vds_mv = $&pair2_vds_mv"
echo "pair2_margin_mv = $&pair2_margin_mv"
if pair2_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = pair2_margin_mv
end
let sink1_vds_mv = @n.xamp.xmf1a.nsg13_hv_nmos[vds] * 1e3
let sink1_margin_mv = (@n.xamp.xmf1a.nsg13_hv_nmos[vds] - @n.xamp.xmf1a.nsg13_hv_nmos[vdss]) * 1e3
echo "sink1_vds_mv = $&sink1_vds_mv"
echo "sink1_margin_mv = $&sink1_margin_mv"
if sink1_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = sink1_margin_mv
end
let sink2_vds_mv = @n.xamp.xmf2a.nsg13_hv_nmos[vds] * 1e3
let sink2_margin_mv = (@n.xamp.xmf2a.nsg13_hv_nmos[vds] - @n.xamp.xmf2a.nsg13_hv_nmos[vdss]) * 1e3
echo "sink2_vds_mv = $&sink2_vds_mv"
echo "sink2_margin_mv = $&sink2_margin_mv"
if sink2_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = sink2_margin_mv
end
let ncasc1_vds_mv = @n.xamp.xmc1.nsg13_hv_nmos[vds] * 1e3
let ncasc1_margin_mv = (@n.xamp.xmc1.nsg13_hv_nmos[vds] - @n.xamp.xmc1.nsg13_hv_nmos[vdss]) * 1e3
echo "ncasc1_vds_mv = $&ncasc1_vds_mv"
echo "ncasc1_margin_mv = $&ncasc1_margin_mv"
if ncasc1_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = ncasc1_margin_mv
end
let ncasc2_vds_mv = @n.xamp.xmc2.nsg13_hv_nmos[vds] * 1e3
let ncasc2_margin_mv = (@n.xamp.xmc2.nsg13_hv_nmos[vds] - @n.xamp.xmc2.nsg13_hv_nmos[vdss]) * 1e3
echo "ncasc2_vds_mv = $&ncasc2_vds_mv"
echo "ncasc2_margin_mv = $&ncasc2_margin_mv"
if ncasc2_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = ncasc2_margin_mv
end
let load1_vds_mv = @n.xamp.xml1.nsg13_hv_pmos[vds] * 1e3
let load1_margin_mv = (@n.xamp.xml1.nsg13_hv_pmos[vds] - @n.xamp.xml1.nsg13_hv_pmos[vdss]) * 1e3
echo "load1_vds_mv = $&load1_vds_mv"
echo "load1_margin_mv = $&load1_margin_mv"
if load1_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = load1_margin_mv
end
let load2_vds_mv = @n.xamp.xml2.nsg13_hv_pmos[vds] * 1e3
let load2_margin_mv = (@n.xamp.xml2.nsg13_hv_pmos[vds] - @n.xamp.xml2.nsg13_hv_pmos[vdss]) * 1e3
echo "load2_vds_mv = $&load2_vds_mv"
echo "load2_margin_mv = $&load2_margin_mv"
if load2_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = load2_margin_mv
end
let pcasc1_vds_mv = @n.xamp.xmlc1.nsg13_hv_pmos[vds] * 1e3
let pcasc1_margin_mv = (@n.xamp.xmlc1.nsg13_hv_pmos[vds] - @n.xamp.xmlc1.nsg13_hv_pmos[vdss]) * 1e3
echo "pcasc1_vds_mv = $&pcasc1_vds_mv"
echo "pcasc1_margin_mv = $&pcasc1_margin_mv"
if pcasc1_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = pcasc1_margin_mv
end
let pcasc2_vds_mv = @n.xamp.xmlc2.nsg13_hv_pmos[vds] * 1e3
let pcasc2_margin_mv = (@n.xamp.xmlc2.nsg13_hv_pmos[vds] - @n.xamp.xmlc2.nsg13_hv_pmos[vdss]) * 1e3
echo "pcasc2_vds_mv = $&pcasc2_vds_mv"
echo "pcasc2_margin_mv = $&pcasc2_margin_mv"
if pcasc2_margin_mv < first_stage_margin_mv
  let first_stage_margin_mv = pcasc2_margin_mv
end
echo "first_stage_margin_mv = $&first_stage_margin_mv"

* drops of the power-down switches in the signal and bias paths, and the clamp's state
let switch_drop_max_mv = 0
let drop = abs(@n.xamp.xmst.nsg13_hv_nmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xmsn.nsg13_hv_nmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xmsc.nsg13_hv_nmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xms1.nsg13_hv_pmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xms2.nsg13_hv_pmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xms3.nsg13_hv_pmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
let drop = abs(@n.xamp.xms4.nsg13_hv_pmos[vds]) * 1e3
if drop > switch_drop_max_mv
  let switch_drop_max_mv = drop
end
echo "switch_drop_max_mv = $&switch_drop_max_mv"
let q_v = v(xamp.q)
let qb_v = v(xamp.qb)
echo "q_v = $&q_v"
echo "qb_v = $&qb_v"
.endc
.end
