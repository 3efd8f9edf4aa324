capvega control generator with its common-mode amplifier, branch currents at both ends and the centre of the control range

vdd vdd 0 {vdd}

.include build/cells/vga_bias.spice

* reference current and the bias cell, wired as in vga_top
iref vdd iref 20u
xbias vdd 0 iref vlp vrp vbp vcg vcmi vga_bias

* control driver centred on vctlcm through 1 kohm legs
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms vsk vlf vga_ctrl
xfb vdd 0 iref vcr cms vsk vga_ctlfb

* copies of the vtn and vlp diodes with their drains held at the diode voltage carry I_A and I_B
eca ca 0 vtn 0 1
via ca cad 0
xmca cad vtn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
ecb cb 0 vlp 0 1
vib cbd cb 0
xmcb cbd vlp vdd vdd sg13_lv_pmos w=18.3u l=0.5u ng=1

.control
set num_threads=1
save vtn vlp vcr vctlcm via#branch vib#branch

let ia = vector(3)
let ib = vector(3)
let k = 0
while k < 3
  let half = 0.2 - 0.2 * k
  let minus_half = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus_half
  op
  let const.ia[k] = i(via)
  let const.ib[k] = i(vib)
  destroy
  let k = k + 1
end

* ends: ratio of the branches; centre and ends together: a three-point square law on each branch
let x = 0.2
let control_ratio_max = ia[0] / ib[0]
let control_ratio_min = ib[2] / ia[2]
let ka = (ia[0] + ia[2] - 2 * ia[1]) / (2 * x * x)
let va = (ia[0] - ia[2]) / (4 * ka * x)
let kb = (ib[0] + ib[2] - 2 * ib[1]) / (2 * x * x)
let vb = (ib[2] - ib[0]) / (4 * kb * x)
let k_a = (ia[1] - ka * va * va) / (ka * va * va)
let k_b = (ib[1] - kb * vb * vb) / (kb * vb * vb)
let k_effective = (k_a + k_b) / 2
let vov0_mv = (va + vb) / 2 * 1000
let centre_ua = (ia[1] + ib[1]) / 2 * 1e6
echo "control_ratio_max = $&control_ratio_max"
echo "control_ratio_min = $&control_ratio_min"
echo "k_effective = $&k_effective"
echo "k_branch_a = $&k_a"
echo "k_branch_b = $&k_b"
echo "vov0_mv = $&vov0_mv"
echo "centre_ua = $&centre_ua"
.endc

.end
