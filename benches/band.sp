capvega passband at maximum gain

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
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
save inp inn outp outn
ac dec 100 1meg 3g

let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set wr_singlescale
set wr_vecnames
wrdata band.txt gain_db
.endc

.end
