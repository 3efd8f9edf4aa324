* vga_load: the output load of every whole-VGA bench, a copy of the VGA's input (the specification: benches
* load the output with a copy of the VGA input). It is vga_top up to the first stage's outputs: the
* bias, control generator and control loop that set the input pair's current, the input coupling, the first
* stage with its cmfb, and the second coupling that loads that stage as in the VGA. The second stage and its
* cmfb are left out: behind the first stage's cascodes they do not reach the input, and they held a fifth of
* every whole-VGA run's devices. Lines as in cells/vga_top.spice (tests/test_benches.py compares them).
.subckt vga_load vdd vss inp inn vctlp vctln vctlcm iref
xbias vdd vss iref vlp vrp vbp vcg vcmi vga_bias
xctrl vdd vss vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms vsk vlf vga_ctrl
xctlfb vdd vss iref vcr cms vsk vga_ctlfb
xcp1 vss inp inn g1p g1n vcmi vga_coupling
xs1 vdd vss g1p g1n o1p o1n vtn vfa vlp vcmfb1 vcg vlf vga_stage
xcm1 vdd vss o1p o1n vlp iref vcmfb1 vga_cmfb
xcp2 vss o1p o1n g2p g2n vcmi vga_coupling
.ends vga_load
