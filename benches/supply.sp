capvega supply current across the control range

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents, the reference counted with the dut
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u

* inputs at rest behind the 50 ohm legs
vsig sig 0 dc 0
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm, vctl ramped from -0.4 to +0.4 V over 4 us
vhalfp halfp 0 pwl(0 -0.2 1u -0.2 5u 0.2)
vhalfn halfn 0 pwl(0 0.2 1u 0.2 5u -0.2)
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
save vdd#branch
tran 10n 5u

let idd = -i(vdd)
meas tran idd_peak max idd from=1u to=5u
let idd_max_ma = idd_peak * 1e3
echo "idd_max_ma = $&idd_max_ma"
.endc

.end
