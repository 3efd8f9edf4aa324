capvega input-referred noise at maximum gain, 100 MHz

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u

* input balun and noiseless 50 ohm legs
* vsig sees the whole differential input, so the noise is referred to it
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* control driver centred on vctlcm, vctl = +0.4 V
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn xdut.vtn xdut.vfa xdut.vlp xdut.vcg xdut.vlf xdut.vcmi iref vga_load_buffered

* klu gives wrong .noise results
.option method=gear reltol=1e-4 sparse
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
let vn_quiet = 0
let vn_noisy = 0

noise v(outp, outn) vsig lin 1 100meg 100meg
let const.vn_quiet = inoise_spectrum

* source legs made noisy again must add exactly 4kT(100 ohm)
alter rsp noisy=1
alter rsn noisy=1
noise v(outp, outn) vsig lin 1 100meg 100meg
let const.vn_noisy = inoise_spectrum
let kelvin = @rsp[temp] + 273.15
let vn_source = sqrt(4 * 1.380649e-23 * kelvin * 100)
let vn_added = sqrt(vn_noisy^2 - vn_quiet^2)
let deviation = abs(vn_added / vn_source - 1)

if deviation < 0.02
  let vn_in_nv = vn_quiet * 1e9
  echo "vn_in_nv = $&vn_in_nv"
else
  echo "Error: the source legs add $&vn_added V/rtHz, not the $&vn_source V/rtHz of 4kT(100 ohm)"
end

* per-device contributions, written for the post-script, with the source legs quiet again
alter rsp noisy=0
alter rsn noisy=0
noise v(outp, outn) vsig lin 1 100meg 100meg 1
print all > noise_contributions.txt
.endc

.end
