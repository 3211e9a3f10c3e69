path testbench: bgr_trim, bgr_vtoi and bgr_summer on an ideal core stand-in
.param vref_target=1.0118 code=0
.param ucode={code < 0 ? code + 64 : code}
.param bit0={floor(ucode/1) - 2*floor(ucode/2)}
.param bit1={floor(ucode/2) - 2*floor(ucode/4)}
.param bit2={floor(ucode/4) - 2*floor(ucode/8)}
.param bit3={floor(ucode/8) - 2*floor(ucode/16)}
.param bit4={floor(ucode/16) - 2*floor(ucode/32)}
.param bit5={floor(ucode/32) - 2*floor(ucode/64)}

* supplies, one per block
Vddt vddt 0 {vdd}
Vddv vddv 0 {vdd}
Vdds vdds 0 {vdd}
Vddp vddp 0 {vdd}

* enable and trim pins
Ven ens 0 {vdd}
Ren ens en 1k
Vt0 t0s 0 {vdd*bit0}
Vt1 t1s 0 {vdd*bit1}
Vt2 t2s 0 {vdd*bit2}
Vt3 t3s 0 {vdd*bit3}
Vt4 t4s 0 {vdd*bit4}
Vt5 t5s 0 {vdd*bit5}
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k

* core stand-in, QA 1 unit, QB 8 units with R1
XQA qa qa 0 0 npn13G2 Nx=1
XQB1 qb qb 0 0 npn13G2 Nx=1
XQB2 qb qb 0 0 npn13G2 Nx=1
XQB3 qb qb 0 0 npn13G2 Nx=1
XQB4 qb qb 0 0 npn13G2 Nx=1
XQB5 qb qb 0 0 npn13G2 Nx=1
XQB6 qb qb 0 0 npn13G2 Nx=1
XQB7 qb qb 0 0 npn13G2 Nx=1
XQB8 qb qb 0 0 npn13G2 Nx=1
XR1A rb r1a 0 rppd w=1u l=10u b=0
XR1B r1a r1b 0 rppd w=1u l=10u b=0
XR1C r1b r1c 0 rppd w=1u l=10u b=0
XR1D r1c r1d 0 rppd w=1u l=10u b=0
XR1E r1d qb 0 rppd w=1u l=10u b=0

* The op-amp output is limited by tanh to a 10 uA leg current, which keeps the
* npn self-heating model out of runaway during the operating-point search.
Eamp amp 0 qa rb 1e3
Vleg lega qa 0
Gleg 0 lega value={5u*(1+tanh(V(amp)))}
Fleg 0 rb Vleg 1
Fout 0 iptat Vleg 1

* path under test
Xtrim vddt 0 iptat vbe2 vo trim0 trim1 trim2 trim3 trim4 trim5 bgr_trim
Vm2 vbe2 q2 0
XQ2 q2 q2 0 0 npn13G2 Nx=1
Xvtoi vddv 0 en vo ibv vbe3 bgr_vtoi
Vm3 vbe3 q3 0
XQ3 q3 q3 0 0 npn13G2 Nx=1
Xsum vdds 0 en vbe2 vbe3 vo vref ibs bgr_summer
Cbuf vref 0 0.2p
Iibv ibv 0 2u
Iibs ibs 0 2u

* summer copy with its loop opened by a Tian probe, inputs shared (gates only)
Xpm vddp 0 en vbe2 vbe3 vo vrefp vfbp ibp bgr_summer_amp
Cbufp vrefp 0 0.2p
Iibp ibp 0 2u
Vinj vrefp vfbx dc 0 ac 1
Iinj 0 vfbx dc 0 ac 0
Vfbm vfbx vfbp 0

.option method=gear reltol=1e-4 itl1=1000 itl2=1000

.control
* operating point, code 0
op
let i2 = i(vm2)
let i3 = i(vm3)
let g_meas = (v(vref)-v(vo))/(v(vbe2)-v(vbe3))
echo "v_o = $&v(vo)"
echo "v_be2 = $&v(vbe2)"
echo "v_be3 = $&v(vbe3)"
echo "i_ptat = $&i2"
echo "i3 = $&i3"
let ratio = i2/i3
echo "i2_over_i3 = $&ratio"
echo "vref_i = $&v(vref)"
let dvo = (v(vref)-v(vo))*1e3
echo "vref_minus_vo_mv = $&dvo"
echo "g_measured = $&g_meas"
let idd_trim = -i(vddt)*1e6
let idd_vtoi = -i(vddv)*1e6
let idd_summer = -i(vdds)*1e6
echo "idd_trim_ua = $&idd_trim"
echo "idd_vtoi_ua = $&idd_vtoi"
echo "idd_summer_ua = $&idd_summer"

* summer loop gain, Middlebrook double injection
ac dec 20 10 100meg
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 10 100meg
let tv = -ac1.v(vrefp)/ac1.v(vfbx)
let ti = -ac2.i(vinj)/ac2.i(vfbm)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac loop_dc_db find tdb at=10
meas ac loop_fu_hz when tdb=0
meas ac loop_ph find tph when tdb=0
let pm = 180 + loop_ph
echo "summer_pm_deg = $&pm"
alter Vinj ac = 1
alter Iinj ac = 0

* box TC at code 0
* Each sweep starts at 25 C and walks out to either end, because the core
* stand-in does not always find a fresh operating point at 125 C or -40 C.
dc temp 25 125 5
meas dc vmaxh max v(vref)
meas dc vminh min v(vref)
meas dc v270 find v(vref) at=27
set hotmax = "$&vmaxh"
set hotmin = "$&vminh"
set hotv27 = "$&v270"
dc temp 25 -40 -5
meas dc vmaxc max v(vref)
meas dc vminc min v(vref)
let vmax0 = ($hotmax + vmaxc + abs($hotmax - vmaxc))/2
let vmin0 = ($hotmin + vminc - abs($hotmin - vminc))/2
let tc0 = (vmax0-vmin0)/($hotv27*165)*1e6
echo "box_tc_code0_ppm = $&tc0"

* best code by box TC, codes -4..+4
* A sweep that fails leaves hotmax and hotmin at +-1 kV, so its TC prints huge
* instead of repeating the previous code.
set besttc = 1e9
set bestcode = 99
foreach c -4 -3 -2 -1 0 1 2 3 4
  alterparam code = $c
  reset
  set hotmax = 1e3
  set hotmin = -1e3
  set hotv27 = 1
  dc temp 25 125 5
  meas dc vmxh max v(vref)
  meas dc vmnh min v(vref)
  meas dc v27 find v(vref) at=27
  let hot_max = vmxh
  let hot_min = vmnh
  let hot_v27 = v27
  set hotmax = "$&hot_max"
  set hotmin = "$&hot_min"
  set hotv27 = "$&hot_v27"
  dc temp 25 -40 -5
  meas dc vmxc max v(vref)
  meas dc vmnc min v(vref)
  let vmx = ($hotmax + vmxc + abs($hotmax - vmxc))/2
  let vmn = ($hotmin + vmnc - abs($hotmin - vmnc))/2
  let tcc = (vmx-vmn)/($hotv27*165)*1e6
  let v27 = $hotv27
  echo "box_tc_code_$c = $&tcc"
  if tcc < $besttc
    set besttc = "$&tcc"
    set bestcode = $c
    set bestvref = "$&v27"
  end
end
echo "best_code = $bestcode"
echo "best_box_tc_ppm = $besttc"
echo "best_vref_27c = $bestvref"

* code sweep at 27 C
set vprev = 0
set stepmax = 0
set stepmin = 1e3
set trimcode = 99
set trimerr = 1e3
foreach c -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let vr = v(vref)
  if $c = -32
    set vminus32 = "$&vr"
  end
  if $c = 0
    set vcode0 = "$&vr"
  end
  if $c = 31
    set vplus31 = "$&vr"
  end
  if $c > -32
    let stp = abs(vr - $vprev)*1e3
    if stp > $stepmax
      set stepmax = "$&stp"
    end
    if stp < $stepmin
      set stepmin = "$&stp"
    end
  end
  let err = abs(vr - vref_target)
  if err < $trimerr
    set trimerr = "$&err"
    set trimcode = $c
  end
  set vprev = "$&vr"
end
let span_down = ($vcode0 - $vminus32)*1e3
let span_up = ($vplus31 - $vcode0)*1e3
echo "span_down_mv = $&span_down"
echo "span_up_mv = $&span_up"
echo "step_max_mv = $stepmax"
echo "step_min_mv = $stepmin"
echo "trim_code_27c = $trimcode"

* power down
alterparam code = 0
reset
alter Ven dc = 0
op
let ioff = (-i(vddt)-i(vddv)-i(vdds))*1e6
echo "idd_off_ua = $&ioff"
echo "vref_off = $&v(vref)"
.endc
.end
