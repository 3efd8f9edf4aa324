capvega model block: control currents of vga_ctrl over the control sweep

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vlp vrp vbp vcg vcmi vga_bias

* control driver centred on vctlcm through 1 kohm legs
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xctrl vdd 0 vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms vsk vlf vga_ctrl
xctlfb vdd 0 iref vcr cms vsk vga_ctlfb

* copies of the vtn and vlp diodes with their drains held at the diode voltage carry I_A and I_B
eca ca 0 vtn 0 1
via ca cad 0
xmca cad vtn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
ecb cb 0 vlp 0 1
vib cbd cb 0
xmcb cbd vlp vdd vdd sg13_lv_pmos w=18.3u l=0.5u ng=1

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
save vtn vlp via#branch vib#branch

let steps = 41
let sweep_vctl = vector(steps)
let sweep_ia = vector(steps) * 0 - 1
let sweep_ib = vector(steps) * 0 - 1
let k = 0
while k < steps
  let const.sweep_vctl[k] = -0.4 + 0.8 * k / (steps - 1)
  let half = const.sweep_vctl[k] / 2
  let minus_half = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus_half
  op
  let const.sweep_ia[k] = i(via)
  let const.sweep_ib[k] = i(vib)
  destroy
  let k = k + 1
end

setplot new
let vctl = const.sweep_vctl
let ia = const.sweep_ia
let ib = const.sweep_ib
setscale vctl
set wr_singlescale
set wr_vecnames
wrdata ctrl_sweep.txt ia ib
.endc

.end
