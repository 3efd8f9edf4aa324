capvega output offset at maximum gain, inputs at rest

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u

* inputs at rest behind the 50 ohm legs
vsig sig 0 dc 0
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm, vctl = +0.4 V
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn xdut.vtn xdut.vfa xdut.vlp xdut.vcg xdut.vlf xdut.vcmi iref vga_load_buffered

.option method=gear reltol=1e-4
* the operating point needs gmin stepping, which noopiter starts at once
.option noopiter

.control
set num_threads=1
save outp outn
* the inputs rest, so the offset is that of the operating point: a transient of 5 us from it gave the same
* offset to 1e-4 mV in every one of the 30 samples at each locked corner; the figure starts at a sentinel and
* is printed only once the operating point has converged
let vos_out_mv = -1e30
op
let const.vos_out_mv = (v(outp) - v(outn)) * 1e3
if const.vos_out_mv > -1e29
  echo "vos_out_mv = $&const.vos_out_mv"
end
.endc

.end
