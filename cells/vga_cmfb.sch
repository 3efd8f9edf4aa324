v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm sense, 27 kohm} 175 -448 0 0 0.2 0.2 {}
T {keeps sense pole out of loop} 395 -462 0 0 0.2 0.2 {}
T {cm sense, 27 kohm} 175 -270 0 0 0.2 0.2 {}
T {keeps sense pole out of loop} 395 -270 0 0 0.2 0.2 {}
T {error pair, w/l 32 in weak inversion, low vgs for tail headroom} 790 -330 0 1 0.2 0.2 {}
T {error pair, w/l 32 in weak inversion, low vgs for tail headroom} 1110 -364 0 0 0.2 0.2 {}
T {error-pair tail, 10 ua in weak inversion, copy of me9} 960 -144 0 0 0.2 0.2 {}
T {pmos mirror load, small so its pole stays high} 810 -564 0 1 0.2 0.2 {}
T {pmos mirror load, small so its pole stays high} 1090 -564 0 0 0.2 0.2 {}
T {loop compensation, about 1.35 pf} 1255 -660 0 0 0.2 0.2 {}
T {replica load current from vlp} 1610 -564 0 1 0.2 0.2 {}
T {replica load at the load current density} 1610 -184 0 1 0.2 0.2 {}
N -40 -760 820 -760 {lab=vdd}
N -40 -60 950 -60 {lab=vss}
N 0 -580 160 -580 {lab=outp}
N 0 -220 160 -220 {lab=outn}
N 160 -580 160 -520 {lab=outp}
N 160 -280 160 -220 {lab=outn}
N 160 -460 160 -400 {lab=cm}
N 380 -580 380 -520 {lab=outp}
N 380 -280 380 -220 {lab=outn}
N 380 -460 380 -400 {lab=cm}
N 160 -400 380 -400 {lab=cm}
N 820 -400 1080 -400 {lab=vss}
N 820 -370 820 -340 {lab=et}
N 820 -340 950 -340 {lab=et}
N 1080 -370 1080 -340 {lab=et}
N 950 -180 950 -60 {lab=vss}
N 950 -340 950 -210 {lab=et}
N 820 -760 820 -600 {lab=vdd}
N 1080 -760 1080 -600 {lab=vdd}
N 860 -600 900 -600 {lab=d1}
N 900 -600 900 -500 {lab=d1}
N 820 -500 900 -500 {lab=d1}
N 820 -570 820 -500 {lab=d1}
N 1080 -570 1080 -500 {lab=vcmfb}
N 1080 -500 1240 -500 {lab=vcmfb}
N 1240 -760 1240 -630 {lab=vdd}
N 1240 -570 1240 -500 {lab=vcmfb}
N 1620 -760 1620 -600 {lab=vdd}
N 1660 -600 1740 -600 {lab=vlp}
N 1620 -220 1620 -60 {lab=vss}
N 1620 -570 1620 -400 {lab=vref}
N 1660 -300 1660 -220 {lab=vref}
N 1620 -300 1660 -300 {lab=vref}
N 820 -760 1080 -760 {lab=vdd}
N 1620 -60 1760 -60 {lab=vss}
N 950 -60 1620 -60 {lab=vss}
N 160 -580 380 -580 {lab=outp}
N 160 -220 380 -220 {lab=outn}
N 160 -400 160 -340 {lab=cm}
N 380 -400 380 -340 {lab=cm}
N 380 -400 780 -400 {lab=cm}
N 950 -340 1080 -340 {lab=et}
N 900 -600 1040 -600 {lab=d1}
N 820 -500 820 -430 {lab=d1}
N 1080 -500 1080 -430 {lab=vcmfb}
N 1240 -500 1460 -500 {lab=vcmfb}
N 1620 -300 1620 -250 {lab=vref}
N 1620 -400 1620 -300 {lab=vref}
N 1120 -400 1620 -400 {lab=vref}
N 1620 -760 1760 -760 {lab=vdd}
N 1080 -760 1240 -760 {lab=vdd}
N 1240 -760 1620 -760 {lab=vdd}
C {iopin.sym} -40 -760 2 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -60 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 -580 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 -220 0 0 {name=p4 lab=outn}
C {ipin.sym} 1740 -600 2 0 {name=p5 lab=vlp}
C {ipin.sym} 0 -180 0 0 {name=p6 lab=vbn}
C {opin.sym} 1460 -500 0 0 {name=p7 lab=vcmfb}
C {sg13g2_pr/rhigh.sym} 160 -490 0 0 {name=Rsp
w=0.5u
l=9.1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 380 -490 0 0 {name=Csp
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 160 -310 2 1 {name=Rsn
w=0.5u
l=9.1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 380 -310 2 1 {name=Csn
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=Me1
l=2u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 1 {name=Me2
l=2u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 -180 0 0 {name=Me3
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -600 0 1 {name=Me4
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -600 0 0 {name=Me5
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1240 -600 2 1 {name=Cc
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -600 0 1 {name=Mrp
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -220 0 1 {name=Mrl
l=0.5u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} 260 -400 0 1 {name=l1 sig_type=std_logic lab=cm}
C {lab_pin.sym} 540 -340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 950 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 -340 0 1 {name=l4 sig_type=std_logic lab=et}
C {lab_pin.sym} 900 -550 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1360 -440 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1500 -400 0 1 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 910 -180 0 0 {name=l101 sig_type=std_logic lab=nb}
T {10 ua from vbn} 1940 -144 0 0 0.2 0.2 {}
T {turns the vbn copy around} 1940 -664 0 0 0.2 0.2 {}
T {wide diode, low vdsat for the tail} 2140 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=Me6
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 -180 1920 -150 {lab=vss}
C {lab_pin.sym} 1920 -150 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -180 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 -210 0 0 {name=l104 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=Me7
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 -630 1920 -600 {lab=vdd}
C {lab_pin.sym} 1920 -630 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -600 0 0 {name=l106 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -570 0 0 {name=l107 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=Me8
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -630 2120 -600 {lab=vdd}
C {lab_pin.sym} 2120 -630 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l109 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -570 0 0 {name=l110 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=Me9
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -180 2120 -150 {lab=vss}
C {lab_pin.sym} 2120 -150 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -180 0 0 {name=l112 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 -210 0 0 {name=l113 sig_type=std_logic lab=nb}
