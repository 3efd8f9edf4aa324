capvega damping recovery after a full control step, small input steps at set delays

.include cells/vga_top.spice
.include benches/load.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u
irefl vddl irefl 20u

* 20 mV differential steps of alternating sign, 0.2 ns edges: one at 20 ns on the settled gain, then 20, 50,
* 100, 200 and 300 ns after the control step at 40 ns (the times are those of capvega.post)
vsig sig 0 pwl(0 -10m 20n -10m 20.2n 10m 60n 10m 60.2n -10m 90n -10m 90.2n 10m 140n 10m 140.2n -10m
+ 240n -10m 240.2n 10m 340n 10m 340.2n -10m)
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control from one end to the other in 2 ns at 40 ns, first from maximum to minimum gain
vhalfp halfp 0 pwl(0 0.2 40n 0.2 42n -0.2)
vhalfn halfn 0 pwl(0 -0.2 40n -0.2 42n 0.2)
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k
rlcp cp lvctlp 1k
rlcn cn lvctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

tran 0.1n 350n 0 0.25n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata recovery_down.txt vout
destroy all

alter @vhalfp[pwl] = [ 0 -0.2 40n -0.2 42n 0.2 ]
alter @vhalfn[pwl] = [ 0 0.2 40n 0.2 42n -0.2 ]
tran 0.1n 350n 0 0.25n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata recovery_up.txt vout
.endc

.end
