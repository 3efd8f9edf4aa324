v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level-shift current from vbp} 130 -584 0 0 0.2 0.2 {}
T {rppd drop sets control overdrive} 135 -388 0 0 0.2 0.2 {}
T {threshold replica, wide and long} 110 -184 0 1 0.2 0.2 {}
T {vctlcm decoupling} 255 -462 0 0 0.2 0.2 {}
T {m15 replica at vctlcm} 410 -184 0 0 0.2 0.2 {}
T {reference-current diode} 450 -584 0 0 0.2 0.2 {}
T {r times w equals the stage fold} 775 -688 0 0 0.2 0.2 {}
T {vfa diode, stage fold is 8.3x} 770 -584 0 0 0.2 0.2 {}
T {copies input current to vfa} 750 -184 0 1 0.2 0.2 {}
T {estimated wire load} 875 -370 0 0 0.2 0.2 {}
T {copies input current to vtn} 1050 -584 0 0 0.2 0.2 {}
T {tail diode, l as stage tail} 1030 -184 0 0 0.2 0.2 {}
T {estimated wire load} 1135 -370 0 0 0.2 0.2 {}
T {wide diode, low vsg keeps pair saturated} 1410 -584 0 0 0.2 0.2 {}
T {control pair, l 4 um for square law} 1350 -184 0 1 0.2 0.2 {}
T {offset current, w 1:10 to pair} 1610 -184 0 1 0.2 0.2 {}
T {wide diode, low vsg keeps pair saturated} 1990 -584 0 1 0.2 0.2 {}
T {control pair, l 4 um for square law} 2050 -184 0 0 0.2 0.2 {}
T {offset current, w 1:10 to pair} 1790 -184 0 0 0.2 0.2 {}
T {copies load current to nbn} 2390 -584 0 0 0.2 0.2 {}
T {load-current diode, l 2 um} 2370 -184 0 1 0.2 0.2 {}
T {l 2 um against drain-voltage error} 2650 -184 0 0 0.2 0.2 {}
T {vlp diode, short l as the fold} 2690 -584 0 0 0.2 0.2 {}
T {estimated wire load} 2755 -370 0 0 0.2 0.2 {}
N -100 -800 120 -800 {lab=vdd}
N -100 -100 120 -100 {lab=vss}
N 0 -620 80 -620 {lab=vbp}
N 20 -520 120 -520 {lab=vctlcm}
N 120 -590 120 -520 {lab=vctlcm}
N 120 -400 120 -280 {lab=th}
N 160 -280 160 -220 {lab=th}
N 120 -280 160 -280 {lab=th}
N 120 -520 320 -520 {lab=vctlcm}
N 320 -520 320 -220 {lab=vctlcm}
N 320 -220 360 -220 {lab=vctlcm}
N 240 -460 240 -100 {lab=vss}
N 440 -620 440 -540 {lab=vrp}
N 400 -540 440 -540 {lab=vrp}
N 400 -590 400 -540 {lab=vrp}
N 400 -340 540 -340 {lab=vrp}
N 760 -800 760 -760 {lab=vdd}
N 760 -700 760 -650 {lab=sfa}
N 760 -620 840 -620 {lab=vdd}
N 720 -620 720 -540 {lab=vfa}
N 720 -540 760 -540 {lab=vfa}
N 760 -590 760 -540 {lab=vfa}
N 760 -420 920 -420 {lab=vfa}
N 1020 -590 1020 -420 {lab=vtn}
N 800 -220 900 -220 {lab=vtn}
N 900 -280 900 -220 {lab=vtn}
N 900 -280 1020 -280 {lab=vtn}
N 1020 -420 1180 -420 {lab=vtn}
N 1060 -620 1320 -620 {lab=na}
N 2040 -620 2080 -620 {lab=nb}
N 1320 -620 1320 -540 {lab=na}
N 1320 -540 1400 -540 {lab=na}
N 1400 -590 1400 -540 {lab=na}
N 1280 -220 1360 -220 {lab=vctlp}
N 1620 -320 1620 -250 {lab=na}
N 1400 -800 1400 -620 {lab=vdd}
N 2080 -620 2080 -540 {lab=nb}
N 2000 -540 2080 -540 {lab=nb}
N 2000 -590 2000 -540 {lab=nb}
N 2040 -220 2120 -220 {lab=vctln}
N 1780 -320 1780 -250 {lab=nb}
N 1780 -320 2000 -320 {lab=nb}
N 2000 -800 2000 -620 {lab=vdd}
N 1660 -220 1740 -220 {lab=vctlcm}
N 2380 -590 2380 -280 {lab=nbn}
N 2420 -220 2500 -220 {lab=nbn}
N 2500 -280 2500 -220 {lab=nbn}
N 2380 -280 2500 -280 {lab=nbn}
N 2680 -620 2680 -540 {lab=vlp}
N 2640 -540 2680 -540 {lab=vlp}
N 2640 -590 2640 -540 {lab=vlp}
N 2640 -420 2840 -420 {lab=vlp}
N 120 -220 120 -100 {lab=vss}
N 400 -220 400 -100 {lab=vss}
N 760 -220 760 -100 {lab=vss}
N 1020 -220 1020 -100 {lab=vss}
N 1400 -220 1400 -100 {lab=vss}
N 2000 -220 2000 -100 {lab=vss}
N 1620 -220 1620 -100 {lab=vss}
N 1780 -220 1780 -100 {lab=vss}
N 2380 -220 2380 -100 {lab=vss}
N 2640 -220 2640 -100 {lab=vss}
N 120 -800 120 -620 {lab=vdd}
N 400 -800 400 -620 {lab=vdd}
N 1020 -800 1020 -620 {lab=vdd}
N 2380 -800 2380 -620 {lab=vdd}
N 2640 -800 2640 -620 {lab=vdd}
N 2640 -800 2880 -800 {lab=vdd}
N 2380 -800 2640 -800 {lab=vdd}
N 1400 -800 2000 -800 {lab=vdd}
N 400 -800 760 -800 {lab=vdd}
N 120 -800 400 -800 {lab=vdd}
N 2000 -100 2380 -100 {lab=vss}
N 120 -100 240 -100 {lab=vss}
N 120 -520 120 -460 {lab=vctlcm}
N 120 -280 120 -250 {lab=th}
N 400 -540 400 -340 {lab=vrp}
N 760 -420 760 -250 {lab=vfa}
N 760 -540 760 -420 {lab=vfa}
N 1020 -280 1020 -250 {lab=vtn}
N 1020 -420 1020 -280 {lab=vtn}
N 900 -220 980 -220 {lab=vtn}
N 1320 -620 1360 -620 {lab=na}
N 2080 -620 2340 -620 {lab=nb}
N 1400 -320 1400 -250 {lab=na}
N 1400 -540 1400 -320 {lab=na}
N 1400 -320 1620 -320 {lab=na}
N 2000 -320 2000 -250 {lab=nb}
N 2000 -540 2000 -320 {lab=nb}
N 2380 -280 2380 -250 {lab=nbn}
N 2500 -220 2600 -220 {lab=nbn}
N 2640 -540 2640 -420 {lab=vlp}
N 2000 -800 2380 -800 {lab=vdd}
N 1020 -800 1400 -800 {lab=vdd}
N 760 -800 1020 -800 {lab=vdd}
N 2640 -100 2880 -100 {lab=vss}
N 2380 -100 2640 -100 {lab=vss}
N 1020 -100 1400 -100 {lab=vss}
N 760 -100 1020 -100 {lab=vss}
N 240 -100 400 -100 {lab=vss}
N 400 -340 400 -250 {lab=vrp}
N 2640 -420 2640 -250 {lab=vlp}
N 1620 -100 1780 -100 {lab=vss}
N 1400 -100 1620 -100 {lab=vss}
N 400 -100 760 -100 {lab=vss}
N 1780 -100 2000 -100 {lab=vss}
C {iopin.sym} -100 -800 2 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -100 2 0 {name=p2 lab=vss}
C {ipin.sym} 1280 -220 0 0 {name=p3 lab=vctlp}
C {ipin.sym} 2120 -220 2 0 {name=p4 lab=vctln}
C {opin.sym} 20 -520 2 0 {name=p5 lab=vctlcm}
C {ipin.sym} 0 -620 0 0 {name=p6 lab=vbp}
C {opin.sym} 1180 -420 0 0 {name=p7 lab=vtn}
C {opin.sym} 920 -420 0 0 {name=p8 lab=vfa}
C {opin.sym} 2840 -420 0 0 {name=p9 lab=vlp}
C {opin.sym} 540 -340 0 0 {name=p10 lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -620 0 0 {name=Mx
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 -430 0 0 {name=Rl
w=1u
l=53u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -220 0 1 {name=Mth
l=4u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 240 -490 0 0 {name=Ccm
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -220 0 0 {name=M15r
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -620 0 1 {name=Mpr
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 760 -730 0 0 {name=Rfa
w=1u
l=11.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -620 0 0 {name=Mfa
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -220 0 1 {name=Mfan
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 860 -390 0 0 {name=Cwfa
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -620 0 1 {name=Mpat
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=Mtn
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1120 -390 0 0 {name=Cwtn
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -620 0 0 {name=Mpa
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -220 0 0 {name=M15
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -220 0 1 {name=M15o
l=4u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -620 0 1 {name=Mpb
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -220 0 1 {name=M16
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -220 0 0 {name=M16o
l=4u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -620 0 0 {name=Mpbt
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -220 0 1 {name=Mbnd
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -220 0 0 {name=Mlpn
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -620 0 1 {name=Mlp
l=0.15u
w=5.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2740 -390 0 0 {name=Cwlp
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 120 -320 0 0 {name=l1 sig_type=std_logic lab=th}
C {lab_pin.sym} 760 -675 0 1 {name=l2 sig_type=std_logic lab=sfa}
C {lab_pin.sym} 840 -620 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -360 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1510 -320 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_wire.sym} 1890 -320 0 1 {name=l7 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1680 -220 0 1 {name=l8 sig_type=std_logic lab=vctlcm}
C {lab_pin.sym} 2380 -420 0 0 {name=l9 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 2740 -360 0 0 {name=l10 sig_type=std_logic lab=vss}
