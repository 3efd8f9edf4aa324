capvega gain at 100 MHz across the control sweep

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
* every ac point redoes the operating point from zero volts, where the first Newton pass meets a singular
* matrix and gmin stepping takes over: noopiter goes to gmin stepping at once, and steps of 5 in gmin in
* place of 10 take half the iterations in the slow mismatch samples at ss_cold; same gains to 1e-6 dB
.option noopiter gminfactor=5

.control
set num_threads=1
save inp inn outp outn

* points that never get a result stay at -inf and are rejected by the post-script
let steps = 41
let sweep_vctl = vector(steps)
let sweep_gain = ln(vector(steps) * 0)

let k = 0
while k < steps
  let const.sweep_vctl[k] = -0.4 + 0.8 * k / (steps - 1)
  let half = const.sweep_vctl[k] / 2
  let minus_half = -half
  alter vhalfp dc = $&half
  alter vhalfn dc = $&minus_half
  ac lin 1 100meg 100meg
  let const.sweep_gain[k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy
  let k = k + 1
end

setplot new
let vctl = const.sweep_vctl
let gain_db = const.sweep_gain
setscale vctl
set wr_singlescale
set wr_vecnames
wrdata gain_sweep.txt gain_db
.endc

.end
