v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref copy into the diode} 140 -1700 0 0 0.2 0.2 {}
T {weak-inversion pair, 8:1} 140 -1450 0 0 0.2 0.2 {}
T {8x ma, common centroid} 540 -1450 0 0 0.2 0.2 {}
T {rsil cancels ut's tc} 540 -1300 0 0 0.2 0.2 {}
T {cascode holds mb's drain} 540 -1650 0 0 0.2 0.2 {}
T {cascode bias current} 940 -1700 0 0 0.2 0.2 {}
T {cascode bias diode} 940 -1450 0 0 0.2 0.2 {}
T {mirror diode} 1340 -1700 0 0 0.2 0.2 {}
T {short rhigh, small negative tc of the overdrive} 340 -550 0 0 0.2 0.2 {}
T {string current, matched to mq} 140 -850 0 0 0.2 0.2 {}
T {vctlcm tap, lifts the level-shift sources} 140 -700 0 0 0.2 0.2 {}
T {string drop sets control overdrive} 140 -550 0 0 0.2 0.2 {}
T {threshold replica at l 1 um, its offset to the 4 um pair narrows the ratio spread} 140 -400 0 0 0.2 0.2 {}
T {reference decoupling} 140 -250 0 0 0.2 0.2 {}
T {m15 replica at the reference} 540 -400 0 0 0.2 0.2 {}
T {raises vrp to the vcmi replica's density at hot and fast} 740 -400 0 0 0.2 0.2 {}
T {reference-current diode} 540 -850 0 0 0.2 0.2 {}
T {level shift, twice rlt} 940 -700 0 0 0.2 0.2 {}
T {level shift, twice rlt} 1340 -700 0 0 0.2 0.2 {}
T {level-shift source, long for matching} 940 -850 0 0 0.2 0.2 {}
T {level-shift source, long for matching} 1340 -850 0 0 0.2 0.2 {}
T {gate common-mode sense, about 25x the level shift} 940 -550 0 0 0.2 0.2 {}
T {gate common-mode sense, about 25x the level shift} 1340 -550 0 0 0.2 0.2 {}
T {sense bypass} 1040 -550 0 0 0.2 0.2 {}
T {sense bypass} 1440 -550 0 0 0.2 0.2 {}
T {r times w equals the stage fold} 1840 -1000 0 0 0.2 0.2 {}
T {vfa diode, stage fold is 7.1x} 1840 -850 0 0 0.2 0.2 {}
T {copies input current to vfa} 1840 -400 0 0 0.2 0.2 {}
T {copies input current to vtn} 2240 -850 0 0 0.2 0.2 {}
T {tail diode, l as stage tail} 2240 -400 0 0 0.2 0.2 {}
T {wide diode, low vsg keeps pair saturated} 2640 -850 0 0 0.2 0.2 {}
T {control pair, l 4 um for square law} 2640 -400 0 0 0.2 0.2 {}
T {offset current, w 1:11 to pair, as the mirrors add to i_b} 2940 -400 0 0 0.2 0.2 {}
T {offset current, w 1:11 to pair, as the mirrors add to i_b} 3240 -400 0 0 0.2 0.2 {}
T {control pair, l 4 um for square law} 3540 -400 0 0 0.2 0.2 {}
T {wide diode, low vsg keeps pair saturated} 3540 -850 0 0 0.2 0.2 {}
T {copies load current to nbn} 3940 -850 0 0 0.2 0.2 {}
T {load-current diode, l 2 um} 3940 -400 0 0 0.2 0.2 {}
T {l 2 um against drain-voltage error} 4340 -400 0 0 0.2 0.2 {}
T {vlp diode, l 0.5 um as every vlp replica} 4340 -850 0 0 0.2 0.2 {}
T {copies load current to vlf} 4740 -400 0 0 0.2 0.2 {}
T {feed-forward diode, l as the fold parts} 4740 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1650 0 0 {name=Mi1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1680 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -1650 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -1620 0 1 {name=l117 sig_type=std_logic lab=dva}
C {lab_pin.sym} 120 -1650 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1400 0 0 {name=Ma
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1430 0 1 {name=l119 sig_type=std_logic lab=dva}
C {lab_pin.sym} 80 -1400 0 0 {name=l120 sig_type=std_logic lab=dva}
C {lab_pin.sym} 120 -1370 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -1400 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1400 0 0 {name=Mb
l=2u
w=320u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -1430 0 1 {name=l123 sig_type=std_logic lab=dvb}
C {lab_pin.sym} 480 -1400 0 0 {name=l124 sig_type=std_logic lab=dva}
C {lab_pin.sym} 520 -1370 0 1 {name=l125 sig_type=std_logic lab=dvs}
C {lab_pin.sym} 520 -1400 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 500 -1250 0 0 {name=Rs
w=0.5u
l=188u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -1280 0 1 {name=l127 sig_type=std_logic lab=dvs}
C {lab_pin.sym} 500 -1220 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1600 0 0 {name=Mbc
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -1630 0 1 {name=l129 sig_type=std_logic lab=dvq}
C {lab_pin.sym} 480 -1600 0 0 {name=l130 sig_type=std_logic lab=dvc}
C {lab_pin.sym} 520 -1570 0 1 {name=l131 sig_type=std_logic lab=dvb}
C {lab_pin.sym} 520 -1600 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1650 0 0 {name=Mi2
l=1u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -1680 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -1650 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -1620 0 1 {name=l135 sig_type=std_logic lab=dvc}
C {lab_pin.sym} 920 -1650 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1400 0 0 {name=Mcd
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -1430 0 1 {name=l137 sig_type=std_logic lab=dvc}
C {lab_pin.sym} 880 -1400 0 0 {name=l138 sig_type=std_logic lab=dvc}
C {lab_pin.sym} 920 -1370 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -1400 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1650 0 0 {name=Mq
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -1680 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -1650 0 0 {name=l142 sig_type=std_logic lab=dvq}
C {lab_pin.sym} 1320 -1620 0 1 {name=l143 sig_type=std_logic lab=dvq}
C {lab_pin.sym} 1320 -1650 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=Mx
l=2u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -800 0 0 {name=l2 sig_type=std_logic lab=dvq}
C {lab_pin.sym} 120 -770 0 1 {name=l3 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 120 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 100 -650 0 0 {name=Rlt
w=1u
l=23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -680 0 1 {name=l5 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 100 -620 0 1 {name=l6 sig_type=std_logic lab=vctlcm}
C {sg13g2_pr/rppd.sym} 100 -500 0 0 {name=Rl
w=1u
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -530 0 1 {name=l7 sig_type=std_logic lab=vctlcm}
C {lab_pin.sym} 100 -470 0 1 {name=l8 sig_type=std_logic lab=rlh}
C {sg13g2_pr/rhigh.sym} 300 -500 0 0 {name=Rh
w=1u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -530 0 1 {name=l145 sig_type=std_logic lab=rlh}
C {lab_pin.sym} 300 -470 0 1 {name=l146 sig_type=std_logic lab=th}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=Mth
l=1u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -380 0 1 {name=l9 sig_type=std_logic lab=th}
C {lab_pin.sym} 80 -350 0 0 {name=l10 sig_type=std_logic lab=th}
C {lab_pin.sym} 120 -320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -350 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=Ccm
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -230 0 1 {name=l13 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 100 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M15r
l=4u
w=4.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -380 0 1 {name=l15 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 480 -350 0 0 {name=l16 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 520 -320 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -350 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=M15v
l=4u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -380 0 1 {name=l19 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 680 -350 0 0 {name=l20 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 720 -320 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -350 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=Mpr
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -830 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l24 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 520 -770 0 1 {name=l25 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 520 -800 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -650 0 0 {name=Rlsp
w=1u
l=46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -680 0 1 {name=l27 sig_type=std_logic lab=vctlp}
C {lab_pin.sym} 900 -620 0 1 {name=l28 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1300 -650 0 0 {name=Rlsn
w=1u
l=46u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -680 0 1 {name=l29 sig_type=std_logic lab=vctln}
C {lab_pin.sym} 1300 -620 0 1 {name=l30 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=Msp
l=4u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -830 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l32 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 920 -770 0 1 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 -800 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -800 0 0 {name=Msn
l=4u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -830 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -800 0 0 {name=l36 sig_type=std_logic lab=vsk}
C {lab_pin.sym} 1320 -770 0 1 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1320 -800 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 -500 0 0 {name=Rsp
w=0.5u
l=110u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -530 0 1 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 -470 0 1 {name=l40 sig_type=std_logic lab=cms}
C {sg13g2_pr/rhigh.sym} 1300 -500 0 0 {name=Rsn
w=0.5u
l=110u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -530 0 1 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 -470 0 1 {name=l42 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=Csp
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -530 0 1 {name=l43 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1000 -470 0 1 {name=l44 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=Csn
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -530 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 -470 0 1 {name=l46 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1000 -380 0 1 {name=l47 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1000 -320 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -380 0 1 {name=l49 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 -320 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -950 0 0 {name=Rfa
w=1u
l=11.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -980 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -920 0 1 {name=l52 sig_type=std_logic lab=sfa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=Mfa
l=0.5u
w=14.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -830 0 1 {name=l53 sig_type=std_logic lab=sfa}
C {lab_pin.sym} 1780 -800 0 0 {name=l54 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 1820 -770 0 1 {name=l55 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 1820 -800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=Mfan
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -380 0 1 {name=l57 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 1780 -350 0 0 {name=l58 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1820 -320 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -350 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -530 0 1 {name=l61 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 1900 -470 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -800 0 0 {name=Mpat
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -830 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -800 0 0 {name=l64 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 -770 0 1 {name=l65 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2220 -800 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -350 0 0 {name=Mtn
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -380 0 1 {name=l67 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2180 -350 0 0 {name=l68 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2220 -320 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -530 0 1 {name=l71 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2300 -470 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -800 0 0 {name=Mpa
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -830 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -800 0 0 {name=l74 sig_type=std_logic lab=na}
C {lab_pin.sym} 2620 -770 0 1 {name=l75 sig_type=std_logic lab=na}
C {lab_pin.sym} 2620 -800 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -350 0 0 {name=M15
l=4u
w=4.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -380 0 1 {name=l77 sig_type=std_logic lab=na}
C {lab_pin.sym} 2580 -350 0 0 {name=l78 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2620 -320 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -350 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -350 0 0 {name=M15o
l=4u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -380 0 1 {name=l81 sig_type=std_logic lab=na}
C {lab_pin.sym} 2880 -350 0 0 {name=l82 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 2920 -320 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -350 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -350 0 0 {name=M16o
l=4u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -380 0 1 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3180 -350 0 0 {name=l86 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 3220 -320 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -350 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -350 0 0 {name=M16
l=4u
w=4.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -380 0 1 {name=l89 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3480 -350 0 0 {name=l90 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3520 -320 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -350 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -800 0 0 {name=Mpb
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -830 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 -800 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3520 -770 0 1 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3520 -800 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -800 0 0 {name=Mpbt
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3920 -830 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -800 0 0 {name=l98 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3920 -770 0 1 {name=l99 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 3920 -800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -350 0 0 {name=Mbnd
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3920 -380 0 1 {name=l101 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 3880 -350 0 0 {name=l102 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 3920 -320 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -350 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -350 0 0 {name=Mlpn
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4320 -380 0 1 {name=l105 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 4280 -350 0 0 {name=l106 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4320 -320 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 -350 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -800 0 0 {name=Mlp
l=0.5u
w=18.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4320 -830 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 -800 0 0 {name=l110 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 4320 -770 0 1 {name=l111 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 4320 -800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4400 -530 0 1 {name=l113 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 4400 -470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -350 0 0 {name=Mlfn
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4720 -380 0 1 {name=l147 sig_type=std_logic lab=vlf}
C {lab_pin.sym} 4680 -350 0 0 {name=l148 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4720 -320 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 -350 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -800 0 0 {name=Mlf
l=0.15u
w=5.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4720 -830 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 -800 0 0 {name=l152 sig_type=std_logic lab=vlf}
C {lab_pin.sym} 4720 -770 0 1 {name=l153 sig_type=std_logic lab=vlf}
C {lab_pin.sym} 4720 -800 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -1000 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -960 2 0 {name=p2 lab=vss}
C {ipin.sym} -200 -900 0 0 {name=p3 lab=vctlp}
C {ipin.sym} -200 -860 0 0 {name=p4 lab=vctln}
C {opin.sym} -200 -820 0 0 {name=p5 lab=vctlcm}
C {ipin.sym} -200 -780 0 0 {name=p6 lab=vbp}
C {opin.sym} -200 -720 0 0 {name=p7 lab=vtn}
C {opin.sym} -200 -680 0 0 {name=p8 lab=vfa}
C {opin.sym} -200 -640 0 0 {name=p9 lab=vlp}
C {opin.sym} -200 -600 0 0 {name=p10 lab=vrp}
C {opin.sym} -200 -560 0 0 {name=p11 lab=vcr}
C {opin.sym} -200 -520 0 0 {name=p12 lab=cms}
C {ipin.sym} -200 -480 0 0 {name=p13 lab=vsk}
C {opin.sym} -200 -440 0 0 {name=p14 lab=vlf}
