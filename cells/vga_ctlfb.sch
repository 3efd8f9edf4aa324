v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror at the density of msp and msn} 140 -550 0 0 0.2 0.2 {}
T {mirror at the density of msp and msn} 440 -550 0 0 0.2 0.2 {}
T {error pair, l 4 um for gain} 140 -350 0 0 0.2 0.2 {}
T {error pair, l 4 um for gain} 440 -350 0 0 0.2 0.2 {}
T {tail, 1:4 to the iref diode} 290 -200 0 0 0.2 0.2 {}
T {dominant pole, to vdd as the sources} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=Mla
l=4u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=da}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=da}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=Mlb
l=4u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l6 sig_type=std_logic lab=da}
C {lab_pin.sym} 420 -470 0 1 {name=l7 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 420 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Ma
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 1 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 -300 0 0 {name=l10 sig_type=std_logic lab=cms}
C {lab_pin.sym} 120 -270 0 1 {name=l11 sig_type=std_logic lab=tl}
C {lab_pin.sym} 120 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mb
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=tl}
C {lab_pin.sym} 420 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=Mt
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -180 0 1 {name=l17 sig_type=std_logic lab=tl}
C {lab_pin.sym} 230 -150 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=Cc
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -530 0 1 {name=l21 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 700 -470 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -330 0 1 {name=l23 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 700 -270 0 1 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -660 2 0 {name=p2 lab=vss}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -560 0 0 {name=p4 lab=vref}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=cms}
C {opin.sym} -200 -460 0 0 {name=p6 lab=vsk}
