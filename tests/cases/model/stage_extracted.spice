* vga_stage as an extraction writes it: one device a finger, drain and source in either order, dummies
.subckt vga_stage vdd vss inp inn outp outn vtn vfa vlp vcmfb vcg
X0 tail inp fn vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.28u
X1 fn inp tail vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.28u
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.28u
X3 san vfa fn vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4.44u l=0.5u
X4 fn vlp vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u
+ w=5.2u l=0.15u
X5 fn vcmfb scn vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u
X6 outn vcg fn vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=6u l=0.15u
X7 fn vcg outn vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=6u l=0.15u
X8 vss net_43_44_32_1 outn vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=3u l=0.5u
X9 outn vtn vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4.16u l=0.5u
X10 net_43_44_32_1 net_45_04_2_25 vss rsil l=29.5u w=0.5u
X11 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u
.ends
