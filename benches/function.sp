capvega power-up and gain span in transient, 100 MHz tone

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents ramped from zero in 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
vddl vddl 0 pwl(0 0 200n {vdd})
iref vdd iref pwl(0 0 200n 20u)

* tone of 10 mV differential peak, balun and 50 ohm legs
vsig sig 0 dc 0 sin(0 10m 100meg)
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm, ramped with the supply
* first run: minimum gain, stepped to maximum at 1 us with a 10 ns edge
vhalfp halfp 0 pwl(0 0 200n -0.2 1000n -0.2 1010n 0.2)
vhalfn halfn 0 pwl(0 0 200n 0.2 1000n 0.2 1010n -0.2)
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn xdut.vtn xdut.vfa xdut.vlp xdut.vcg xdut.vlf xdut.vcmi iref vga_load_buffered

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* windows of 10 periods at the end of each settled state, and the whole step response
* the time step of 0.1 ns alone held the steps to 0.1 ns, 100 points a period of the tone; steps of up to
* 0.25 ns (40 points), shorter wherever the truncation error asks, move span_db by 0.005 dB or less
tran 0.1n 2000n 0 0.25n
linearize v(outp) v(outn)
set source = $curplot
let step = time[1] - time[0]
let vout = v(outp) - v(outn)
let min_first = floor(900n / step + 0.5)
let min_last = floor(1000n / step + 0.5)
let settle_first = floor(990n / step + 0.5)
let step_first = floor(1900n / step + 0.5)
let step_last = floor(2000n / step + 0.5)
let min_time = time[min_first, min_last]
let min_vout = vout[min_first, min_last]
let step_time = time[step_first, step_last]
let step_vout = vout[step_first, step_last]
let settle_time = time[settle_first, step_last]
let settle_vout = vout[settle_first, step_last]

setplot new
let time = {$source}.min_time
let vout = {$source}.min_vout
setscale time
wrdata function_min.txt vout

setplot new
let time = {$source}.step_time
let vout = {$source}.step_vout
setscale time
wrdata function_step.txt vout

setplot new
let time = {$source}.settle_time
let vout = {$source}.settle_vout
setscale time
wrdata function_settle.txt vout
destroy all

* second run: power-up with the control already at maximum gain
alter @vhalfp[pwl] = [ 0 0 200n 0.2 1000n 0.2 1010n 0.2 ]
alter @vhalfn[pwl] = [ 0 0 200n -0.2 1000n -0.2 1010n -0.2 ]
tran 0.1n 1000n 900n 0.25n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata function_max.txt vout
.endc

.end
