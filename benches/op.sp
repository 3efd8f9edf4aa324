capvega operating point at nine control points: saturation margins, stage currents and the control generator

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u

* input balun and 50 ohm legs
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn xdut.vtn xdut.vfa xdut.vlp xdut.vcg xdut.vlf xdut.vcmi iref vga_load_buffered

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
save xdut.xs1.tail xdut.o1p xdut.o1n vctlcm xdut.vcr xdut.xctrl.gp xdut.xctrl.gn xdut.xcm1.et xdut.xcm2.et

* saturation margin (Vds - Vdsat) of stage devices at nine control points, smallest over both stages
let sat_fold_input = 1
let sat_fold_load = 1
let sat_trim = 1
let sat_cascode = 1
let sat_load = 1
let sat_tail = 1
let sat_bleed = 1
let points = 9
* total width in um of the NMOS diode that the damping replica Mrd feeds in vga_stage
* (tests/test_benches.py holds it to the stage's netlist)
let replica_diode_um = 1.2
let op_vctl = vector(points)
let op_tail = vector(points)
let j = 0
while j < points
  let const.op_vctl[j] = -0.4 + 0.1 * j
  let half = const.op_vctl[j] / 2
  let minus_half = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus_half
  op
  let margin = abs(@n.xdut.xs1.xmfan.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmfan.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_input
    let const.sat_fold_input = margin
  end
  let margin = abs(@n.xdut.xs1.xmfap.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmfap.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_input
    let const.sat_fold_input = margin
  end
  let margin = abs(@n.xdut.xs2.xmfan.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmfan.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_input
    let const.sat_fold_input = margin
  end
  let margin = abs(@n.xdut.xs2.xmfap.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmfap.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_input
    let const.sat_fold_input = margin
  end
  let margin = abs(@n.xdut.xs1.xmfbn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmfbn.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_load
    let const.sat_fold_load = margin
  end
  let margin = abs(@n.xdut.xs1.xmfbp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmfbp.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_load
    let const.sat_fold_load = margin
  end
  let margin = abs(@n.xdut.xs2.xmfbn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmfbn.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_load
    let const.sat_fold_load = margin
  end
  let margin = abs(@n.xdut.xs2.xmfbp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmfbp.nsg13_lv_pmos[vdss])
  if margin < const.sat_fold_load
    let const.sat_fold_load = margin
  end
  let margin = abs(@n.xdut.xs1.xmcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmcn.nsg13_lv_pmos[vdss])
  if margin < const.sat_trim
    let const.sat_trim = margin
  end
  let margin = abs(@n.xdut.xs1.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmcp.nsg13_lv_pmos[vdss])
  if margin < const.sat_trim
    let const.sat_trim = margin
  end
  let margin = abs(@n.xdut.xs2.xmcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmcn.nsg13_lv_pmos[vdss])
  if margin < const.sat_trim
    let const.sat_trim = margin
  end
  let margin = abs(@n.xdut.xs2.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmcp.nsg13_lv_pmos[vdss])
  if margin < const.sat_trim
    let const.sat_trim = margin
  end
  let margin = abs(@n.xdut.xs1.xmkn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmkn.nsg13_lv_pmos[vdss])
  if margin < const.sat_cascode
    let const.sat_cascode = margin
  end
  let margin = abs(@n.xdut.xs1.xmkp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs1.xmkp.nsg13_lv_pmos[vdss])
  if margin < const.sat_cascode
    let const.sat_cascode = margin
  end
  let margin = abs(@n.xdut.xs2.xmkn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmkn.nsg13_lv_pmos[vdss])
  if margin < const.sat_cascode
    let const.sat_cascode = margin
  end
  let margin = abs(@n.xdut.xs2.xmkp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xs2.xmkp.nsg13_lv_pmos[vdss])
  if margin < const.sat_cascode
    let const.sat_cascode = margin
  end
  let margin = abs(@n.xdut.xs1.xmln.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs1.xmln.nsg13_lv_nmos[vdss])
  if margin < const.sat_load
    let const.sat_load = margin
  end
  let margin = abs(@n.xdut.xs1.xmlp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs1.xmlp.nsg13_lv_nmos[vdss])
  if margin < const.sat_load
    let const.sat_load = margin
  end
  let margin = abs(@n.xdut.xs2.xmln.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs2.xmln.nsg13_lv_nmos[vdss])
  if margin < const.sat_load
    let const.sat_load = margin
  end
  let margin = abs(@n.xdut.xs2.xmlp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs2.xmlp.nsg13_lv_nmos[vdss])
  if margin < const.sat_load
    let const.sat_load = margin
  end
  let margin = abs(@n.xdut.xs1.xmbp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs1.xmbp.nsg13_lv_nmos[vdss])
  if margin < const.sat_bleed
    let const.sat_bleed = margin
  end
  let margin = abs(@n.xdut.xs1.xmbn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs1.xmbn.nsg13_lv_nmos[vdss])
  if margin < const.sat_bleed
    let const.sat_bleed = margin
  end
  let margin = abs(@n.xdut.xs2.xmbp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs2.xmbp.nsg13_lv_nmos[vdss])
  if margin < const.sat_bleed
    let const.sat_bleed = margin
  end
  let margin = abs(@n.xdut.xs2.xmbn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs2.xmbn.nsg13_lv_nmos[vdss])
  if margin < const.sat_bleed
    let const.sat_bleed = margin
  end
  let margin = abs(@n.xdut.xs1.xmt.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs1.xmt.nsg13_lv_nmos[vdss])
  if margin < const.sat_tail
    let const.sat_tail = margin
  end
  let margin = abs(@n.xdut.xs2.xmt.nsg13_lv_nmos[vds]) - abs(@n.xdut.xs2.xmt.nsg13_lv_nmos[vdss])
  if margin < const.sat_tail
    let const.sat_tail = margin
  end
  let const.op_tail[j] = v(xdut.xs1.tail)

* operating point of the first stage at both ends and the centre of the control range
  if j = 0 | j = 4 | j = 8
    if j = 0
      set end = min
    end
    if j = 4
      set end = centre
    end
    if j = 8
      set end = max
    end
    let input_ua = @n.xdut.xs1.xm1.nsg13_lv_nmos[ids] * 1e6
    let input_gm_ms = @n.xdut.xs1.xm1.nsg13_lv_nmos[gm] * 1e3
    let load_ua = @n.xdut.xs1.xmlp.nsg13_lv_nmos[ids] * 1e6
    let load_vov_mv = (@n.xdut.xs1.xmlp.nsg13_lv_nmos[vgs] - @n.xdut.xs1.xmlp.nsg13_lv_nmos[vth]) * 1000
    let output_cm_mv = (v(xdut.o1p) + v(xdut.o1n)) / 2 * 1000
    echo "op_input_ua_$end = $&input_ua"
    echo "op_input_gm_ms_$end = $&input_gm_ms"
    echo "op_load_ua_$end = $&load_ua"
    echo "op_load_vov_mv_$end = $&load_vov_mv"
    echo "op_output_cm_mv_$end = $&output_cm_mv"

* current density of the damping replica's diode against that of the loads, both stages
    let replica_density = abs(@n.xdut.xs1.xmrd.nsg13_lv_pmos[ids]) / const.replica_diode_um
    let load_current = @n.xdut.xs1.xmlp.nsg13_lv_nmos[ids] + @n.xdut.xs1.xmln.nsg13_lv_nmos[ids]
    let load_width_um = (@n.xdut.xs1.xmlp.nsg13_lv_nmos[w] + @n.xdut.xs1.xmln.nsg13_lv_nmos[w]) * 1e6
    let replica_ratio = replica_density / (load_current / load_width_um)
    echo "replica_ratio_$end = $&replica_ratio"
    let replica_density = abs(@n.xdut.xs2.xmrd.nsg13_lv_pmos[ids]) / const.replica_diode_um
    let load_current = @n.xdut.xs2.xmlp.nsg13_lv_nmos[ids] + @n.xdut.xs2.xmln.nsg13_lv_nmos[ids]
    let load_width_um = (@n.xdut.xs2.xmlp.nsg13_lv_nmos[w] + @n.xdut.xs2.xmln.nsg13_lv_nmos[w]) * 1e6
    let replica2_ratio = replica_density / (load_current / load_width_um)
    echo "replica2_ratio_$end = $&replica2_ratio"
  end

* output-stage load at maximum gain, where it sets the output compression, and the cmfb error-pair tails there
  if j = 8
    let cmfb_tail1 = (v(xdut.xcm1.et) - @n.xdut.xcm1.xme3.nsg13_lv_nmos[vdss]) * 1000
    let cmfb_tail2 = (v(xdut.xcm2.et) - @n.xdut.xcm2.xme3.nsg13_lv_nmos[vdss]) * 1000
    echo "cmfb_sat_tail1_max_mv = $&cmfb_tail1"
    echo "cmfb_sat_tail2_max_mv = $&cmfb_tail2"
    let load2_ua = @n.xdut.xs2.xmlp.nsg13_lv_nmos[ids] * 1e6
    let load2_vov_mv = (@n.xdut.xs2.xmlp.nsg13_lv_nmos[vgs] - @n.xdut.xs2.xmlp.nsg13_lv_nmos[vth]) * 1000
    echo "op_load2_ua_max = $&load2_ua"
    echo "op_load2_vov_mv_max = $&load2_vov_mv"
  end

* control currents: the ratio of the pair's branches at the ends, effective k and the gate common-mode error at the centre
  let branch_a = @n.xdut.xctrl.xm15.nsg13_lv_nmos[ids] + @n.xdut.xctrl.xm15o.nsg13_lv_nmos[ids]
  let branch_b = @n.xdut.xctrl.xm16.nsg13_lv_nmos[ids] + @n.xdut.xctrl.xm16o.nsg13_lv_nmos[ids]
  if j = 0
    let control_ratio_min = branch_b / branch_a
    echo "control_ratio_min = $&control_ratio_min"
  end
  if j = 8
    let control_ratio_max = branch_a / branch_b
    echo "control_ratio_max = $&control_ratio_max"
  end
  if j = 4
    let k_effective = branch_a / @n.xdut.xctrl.xm15r.nsg13_lv_nmos[ids] - 1
    let control_cm_error_mv = ((v(xdut.xctrl.gp) + v(xdut.xctrl.gn)) / 2 - v(xdut.vcr)) * 1000
    echo "k_effective = $&k_effective"
    echo "control_cm_error_mv = $&control_cm_error_mv"
  end
  if j = 4
    let vov0_mv = (v(xdut.vcr) - @n.xdut.xctrl.xm15r.nsg13_lv_nmos[vth]) * 1000
    let reference_ua = @n.xdut.xctrl.xm15r.nsg13_lv_nmos[ids] * 1e6
    let vctlcm_mv = v(vctlcm) * 1000
    echo "vov0_mv = $&vov0_mv"
    echo "reference_ua = $&reference_ua"
    echo "vctlcm_mv = $&vctlcm_mv"
  end
  destroy
  let j = j + 1
end

let sat_fold_input_mv = const.sat_fold_input * 1000
echo "sat_fold_input_mv = $&sat_fold_input_mv"
let sat_fold_load_mv = const.sat_fold_load * 1000
echo "sat_fold_load_mv = $&sat_fold_load_mv"
let sat_trim_mv = const.sat_trim * 1000
echo "sat_trim_mv = $&sat_trim_mv"
let sat_cascode_mv = const.sat_cascode * 1000
echo "sat_cascode_mv = $&sat_cascode_mv"
let sat_load_mv = const.sat_load * 1000
echo "sat_load_mv = $&sat_load_mv"
let sat_tail_mv = const.sat_tail * 1000
echo "sat_tail_mv = $&sat_tail_mv"
let sat_bleed_mv = const.sat_bleed * 1000
echo "sat_bleed_mv = $&sat_bleed_mv"
let tail_vds_max_gain_mv = const.op_tail[8] * 1000
echo "tail_vds_max_gain_mv = $&tail_vds_max_gain_mv"

.endc

.end
