capvega model block: one vga_stage with its cmfb and input coupling, loaded by the next stage's input

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd iref 20u

* input balun and noiseless 50 ohm legs
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* control driver centred on vctlcm through 1 kohm legs
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

* bias and control, as in vga_top
xbias vdd 0 iref vlp vrp vbp vcg vcmi vga_bias
xctrl vdd 0 vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms vsk vlf vga_ctrl
xctlfb vdd 0 iref vcr cms vsk vga_ctlfb

* the stage under test
xcp1 0 inp inn g1p g1n vcmi vga_coupling
xs1 vdd 0 g1p g1n o1p o1n vtn vfa vlp vcmfb1 vcg vlf vga_stage
xcm1 vdd 0 o1p o1n vlp iref vcmfb1 vga_cmfb

* its load: the next stage's coupling and input, biased by their own cmfb
xcp2 0 o1p o1n g2p g2n vcmi vga_coupling
xs2 vdd 0 g2p g2n o2p o2n vtn vfa vlp vcmfb2 vcg vlf vga_stage
xcm2 vdd 0 o2p o2n vlp iref vcmfb2 vga_cmfb

* differential test current into the output, off while the gain is taken
iout o1n o1p dc 0 ac 0

* klu gives wrong .noise results
.option method=gear reltol=1e-4 sparse
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1

let steps = 41
let sweep_vctl = vector(steps)
@OP_VECTORS@
let k = 0
while k < steps
  let const.sweep_vctl[k] = -0.4 + 0.8 * k / (steps - 1)
  let half = const.sweep_vctl[k] / 2
  let minus_half = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus_half

  op
@OP_PROBES@

  alter @vsig[acmag] = 1
  alter @iout[acmag] = 0
  ac dec 10 10meg 3g
  set transfer = $curplot
  let stage = (v(o1p) - v(o1n)) / (v(g1p) - v(g1n))
  let coupling_in = (v(g1p) - v(g1n)) / (v(inp) - v(inn))
  let coupling_next = (v(g2p) - v(g2n)) / (v(o1p) - v(o1n))
  alter @vsig[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 10 10meg 3g
  let impedance = v(o1p) - v(o1n)
  let stage = {$transfer}.stage
  let coupling_in = {$transfer}.coupling_in
  let coupling_next = {$transfer}.coupling_next
  set wr_singlescale
  set wr_vecnames
  set index = $&k
  if k < 10
    set name = stage_ac_0{$index}.txt
  else
    set name = stage_ac_{$index}.txt
  end
  wrdata $name stage coupling_in coupling_next impedance
  destroy all
  let k = k + 1
end

* noise of the stage and its coupling at maximum gain, referred to the source
alter @vsig[acmag] = 1
alter @iout[acmag] = 0
alter vhalfp dc = 0.2
alter vhalfn dc = -0.2
noise v(o1p, o1n) vsig dec 10 10meg 3g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata stage_noise.txt inoise_spectrum

setplot new
let vctl = const.sweep_vctl
@OP_COLLECT@
setscale vctl
set wr_singlescale
set wr_vecnames
wrdata stage_op.txt @OP_NAMES@
.endc

.end
