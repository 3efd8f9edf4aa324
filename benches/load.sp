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

* vga_load_buffered: vga_load without its bias, control generator and control loop, a sixth of every
* whole-VGA run's devices. A copy driven as the VGA is sets the same voltages on its bias lines, so its
* stage, cmfb and couplings take the VGA's own lines through ideal buffers, which load them with nothing.
* The small-signal and DC figures of the nominal corners are the same to the printed digits with either load.
* A buffered line is stiffer than a generator of its own against the common mode that reaches it. That moved
* the function bench's span by 0.012 dB or less (47.961 against 47.949 at ss_cold), which it takes, but the
* compression steps by 0.8% (op1db_vppd 0.5163 against 0.5122 at ss_hot), so compression, compression_min and
* recovery, whose control or signal moves that common mode most, keep vga_load. The cmfb bench keeps it too:
* with the buffered load its operating point did not converge at fs_hot_high_wcs. In a mismatch sample the
* load's bias lines carry the VGA's draw in place of their own, which moved the gain sweeps of five samples at
* ss_cold by 0.003 dB or less.
.subckt vga_load_buffered vdd vss inp inn top_vtn top_vfa top_vlp top_vcg top_vlf top_vcmi top_iref
evtn vtn vss top_vtn vss 1
evfa vfa vss top_vfa vss 1
evlp vlp vss top_vlp vss 1
evcg vcg vss top_vcg vss 1
evlf vlf vss top_vlf vss 1
evcmi vcmi vss top_vcmi vss 1
eiref iref vss top_iref vss 1
xcp1 vss inp inn g1p g1n vcmi vga_coupling
xs1 vdd vss g1p g1n o1p o1n vtn vfa vlp vcmfb1 vcg vlf vga_stage
xcm1 vdd vss o1p o1n vlp iref vcmfb1 vga_cmfb
xcp2 vss o1p o1n g2p g2n vcmi vga_coupling
.ends vga_load_buffered
