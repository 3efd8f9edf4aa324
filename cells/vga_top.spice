* vga_top: two folded-cascode stages with active-inductor loads, AC-coupled, each with its own cmfb
.subckt vga_top vdd vss inp inn outp outn vctlp vctln vctlcm iref
xbias vdd vss iref vlp vrp vbp vcg vcmi vga_bias
xctrl vdd vss vctlp vctln vctlcm vbp vtn vfa vlp vrp vcr cms vsk vlf vga_ctrl
xctlfb vdd vss iref vcr cms vsk vga_ctlfb

* first stage
xcp1 vss inp inn g1p g1n vcmi vga_coupling
xs1 vdd vss g1p g1n o1p o1n vtn vfa vlp vcmfb1 vcg vlf vga_stage
xcm1 vdd vss o1p o1n vlp iref vcmfb1 vga_cmfb

* second stage
xcp2 vss o1p o1n g2p g2n vcmi vga_coupling
xs2 vdd vss g2p g2n outp outn vtn vfa vlp vcmfb2 vcg vlf vga_stage
xcm2 vdd vss outp outn vlp iref vcmfb2 vga_cmfb
.ends vga_top
