capvega cmfb loop gain by Tian's probe, both stages at both ends of the control range

* the probe sits in each vcmfb net, so the vga is built here from its leaf cells as in vga_top
xbias vdd 0 iref vlp vrp vbp vcg vcmi vga_bias
xctrl vdd 0 vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms skx vlf vga_ctrl
xctlfb vdd 0 iref vcr cms sky vga_ctlfb
xcp1 0 inp inn g1p g1n vcmi vga_coupling
xs1 vdd 0 g1p g1n o1p o1n vtn vfa vlp fb1x vcg vlf vga_stage
xcm1 vdd 0 o1p o1n vlp iref fb1y vga_cmfb
xcp2 0 o1p o1n g2p g2n vcmi vga_coupling
xs2 vdd 0 g2p g2n outp outn vtn vfa vlp fb2x vcg vlf vga_stage
xcm2 vdd 0 outp outn vlp iref fb2y vga_cmfb

* probes: voltage source with + at the stage side, current injected into the stage side
vprobe1 fb1x fb1y dc 0 ac 0
iprobe1 0 fb1x dc 0 ac 0
vprobe2 fb2x fb2y dc 0 ac 0
iprobe2 0 fb2x dc 0 ac 0

* control common-mode loop probe, sources' gate side at skx
vprobe3 skx sky dc 0 ac 0
iprobe3 0 skx dc 0 ac 0

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u
irefl vddl irefl 20u

* input at rest through the 50 ohm legs
rsp inp 0 50
rsn inn 0 50

* control driver centred on vctlcm
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k
rlcp cp lvctlp 1k
rlcn cn lvctln 1k

xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fb1x fb2x xcm1.et xcm2.et o1p o1n outp outn xcm1.vref xcm2.vref vprobe1#branch vprobe2#branch

* maximum gain: error-pair tail headroom, common mode against reference, then the probes
alter vhalfp dc = 0.2
alter vhalfn dc = -0.2
op
let tail1 = v(xcm1.et) * 1000
let tail2 = v(xcm2.et) * 1000
let cmerr1 = ((v(o1p) + v(o1n)) / 2 - v(xcm1.vref)) * 1000
let cmerr2 = ((v(outp) + v(outn)) / 2 - v(xcm2.vref)) * 1000
echo "cmfb_tail1_max_mv = $&tail1"
echo "cmfb_tail2_max_mv = $&tail2"
echo "cmfb_cm_error1_max_mv = $&cmerr1"
echo "cmfb_cm_error2_max_mv = $&cmerr2"
destroy all

alter vprobe1 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb1x)
let probe_i = i(vprobe1)
wrdata tian_stage1_max_voltage.txt node_v probe_i
destroy all
alter vprobe1 acmag = 0

alter iprobe1 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb1x)
let probe_i = i(vprobe1)
wrdata tian_stage1_max_current.txt node_v probe_i
destroy all
alter iprobe1 acmag = 0

alter vprobe2 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb2x)
let probe_i = i(vprobe2)
wrdata tian_stage2_max_voltage.txt node_v probe_i
destroy all
alter vprobe2 acmag = 0

alter iprobe2 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb2x)
let probe_i = i(vprobe2)
wrdata tian_stage2_max_current.txt node_v probe_i
destroy all
alter iprobe2 acmag = 0

* minimum gain
alter vhalfp dc = -0.2
alter vhalfn dc = 0.2
op
let tail1 = v(xcm1.et) * 1000
let tail2 = v(xcm2.et) * 1000
let cmerr1 = ((v(o1p) + v(o1n)) / 2 - v(xcm1.vref)) * 1000
let cmerr2 = ((v(outp) + v(outn)) / 2 - v(xcm2.vref)) * 1000
echo "cmfb_tail1_min_mv = $&tail1"
echo "cmfb_tail2_min_mv = $&tail2"
echo "cmfb_cm_error1_min_mv = $&cmerr1"
echo "cmfb_cm_error2_min_mv = $&cmerr2"
destroy all

alter vprobe1 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb1x)
let probe_i = i(vprobe1)
wrdata tian_stage1_min_voltage.txt node_v probe_i
destroy all
alter vprobe1 acmag = 0

alter iprobe1 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb1x)
let probe_i = i(vprobe1)
wrdata tian_stage1_min_current.txt node_v probe_i
destroy all
alter iprobe1 acmag = 0

alter vprobe2 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb2x)
let probe_i = i(vprobe2)
wrdata tian_stage2_min_voltage.txt node_v probe_i
destroy all
alter vprobe2 acmag = 0

alter iprobe2 acmag = 1
ac dec 40 10k 10g
let node_v = v(fb2x)
let probe_i = i(vprobe2)
wrdata tian_stage2_min_current.txt node_v probe_i
destroy all
alter iprobe2 acmag = 0

* control common-mode loop at both ends of the control range
save skx vprobe3#branch
alter vhalfp dc = 0.2
alter vhalfn dc = -0.2

alter vprobe3 acmag = 1
ac dec 40 10k 10g
let node_v = v(skx)
let probe_i = i(vprobe3)
wrdata tian_control_max_voltage.txt node_v probe_i
destroy all
alter vprobe3 acmag = 0

alter iprobe3 acmag = 1
ac dec 40 10k 10g
let node_v = v(skx)
let probe_i = i(vprobe3)
wrdata tian_control_max_current.txt node_v probe_i
destroy all
alter iprobe3 acmag = 0

alter vhalfp dc = -0.2
alter vhalfn dc = 0.2

alter vprobe3 acmag = 1
ac dec 40 10k 10g
let node_v = v(skx)
let probe_i = i(vprobe3)
wrdata tian_control_min_voltage.txt node_v probe_i
destroy all
alter vprobe3 acmag = 0

alter iprobe3 acmag = 1
ac dec 40 10k 10g
let node_v = v(skx)
let probe_i = i(vprobe3)
wrdata tian_control_min_current.txt node_v probe_i
destroy all
alter iprobe3 acmag = 0

.endc

.end
