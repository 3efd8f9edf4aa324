* vga_stage as xschem writes it, trimmed to the devices the model reads
.subckt vga_stage vdd vss inp inn outp outn vtn vfa vlp vcmfb vcg
XM2 fp inn tail vss sg13_lv_nmos w=24u l=0.28u ng=6 m=1
XMfap fp vfa sap vdd sg13_lv_pmos w=71.04u l=0.5u ng=16 m=1
XMkp outp vcg fp vdd sg13_lv_pmos w=96u l=0.15u ng=16 m=1
XMlp outp glp vss vss sg13_lv_nmos w=24u l=0.5u ng=8 m=1
XM1 fn inp tail vss sg13_lv_nmos w=24u l=0.28u ng=6 m=1
XRfan vdd san vss rppd w=2u l=2.7u m=1 b=0
XMfan fn vfa san vdd sg13_lv_pmos w=71.04u l=0.5u ng=16 m=1
XMfbn fn vlp vdd vdd sg13_lv_pmos w=52u l=0.15u ng=10 m=1
XMcn fn vcmfb scn vdd sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XMkn outn vcg fn vdd sg13_lv_pmos w=96u l=0.15u ng=16 m=1
XMln outn gln vss vss sg13_lv_nmos w=24u l=0.5u ng=8 m=1
XRln outn gln vss rsil w=0.5u l=118u m=1 b=0
XMt tail vtn vss vss sg13_lv_nmos w=104u l=0.5u ng=20 m=1
XMbn outn vtn vss vss sg13_lv_nmos w=4.16u l=0.5u ng=1 m=1
.ends
