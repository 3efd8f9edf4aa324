* vga_stage without its cascode on the n side, which the model must refuse
.subckt vga_stage vdd vss inp inn outp outn vtn vfa vlp vcmfb vcg
XM1 fn inp tail vss sg13_lv_nmos w=24u l=0.28u ng=6 m=1
XMfbn fn vlp vdd vdd sg13_lv_pmos w=52u l=0.15u ng=10 m=1
XMln outn gln vss vss sg13_lv_nmos w=24u l=0.5u ng=8 m=1
XMbn outn vtn vss vss sg13_lv_nmos w=4.16u l=0.5u ng=1 m=1
.ends
