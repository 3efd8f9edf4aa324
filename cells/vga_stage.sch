v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, wl 7.6 um2 for offset} 180 -294 0 0 0.2 0.2 {}
T {degeneration for noise, 0.38 kohm} 195 -688 0 0 0.2 0.2 {}
T {input-current fold and bleed, 7.1x vfa diode, trim gives the rest} 190 -584 0 0 0.2 0.2 {}
T {load-current fold, short l for headroom} 490 -584 0 0 0.2 0.2 {}
T {cmfb trim, wide for headroom at ss cold} 790 -584 0 0 0.2 0.2 {}
T {short wide cascode, its vsg at max gain sets the fold node, wide for that headroom} 490 -404 0 0 0.2 0.2 {}
T {active-inductor load, l 0.5 um} 470 -164 0 1 0.2 0.2 {}
T {gate resistor for the zero at max gain, 3.3 kohm} 595 -228 0 0 0.2 0.2 {}
T {input pair, wl 7.6 um2 for offset} -180 -294 0 1 0.2 0.2 {}
T {degeneration for noise, 0.38 kohm} -195 -688 0 1 0.2 0.2 {}
T {input-current fold and bleed, 7.1x vfa diode, trim gives the rest} -190 -584 0 1 0.2 0.2 {}
T {load-current fold, short l for headroom} -490 -584 0 1 0.2 0.2 {}
T {cmfb trim, wide for headroom at ss cold} -790 -584 0 1 0.2 0.2 {}
T {short wide cascode, its vsg at max gain sets the fold node, wide for that headroom} -490 -404 0 1 0.2 0.2 {}
T {active-inductor load, l 0.5 um} -470 -164 0 0 0.2 0.2 {}
T {gate resistor for the zero at max gain, 3.3 kohm} -595 -228 0 1 0.2 0.2 {}
T {tail, 20.8x the vtn diode} 10 -164 0 0 0.2 0.2 {}
N -980 -800 -780 -800 {lab=vdd}
N -980 -120 -480 -120 {lab=vss}
N 120 -520 120 -360 {lab=fp}
N 120 -300 120 -260 {lab=tail}
N 160 -330 260 -330 {lab=inn}
N 180 -800 180 -760 {lab=vdd}
N 180 -700 180 -650 {lab=sap}
N 180 -620 260 -620 {lab=vdd}
N 480 -800 480 -620 {lab=vdd}
N 780 -800 780 -760 {lab=vdd}
N 780 -700 780 -650 {lab=scp}
N 780 -620 860 -620 {lab=vdd}
N 180 -590 180 -520 {lab=fp}
N 480 -590 480 -520 {lab=fp}
N 780 -590 780 -520 {lab=fp}
N 120 -520 180 -520 {lab=fp}
N 480 -440 560 -440 {lab=vdd}
N 480 -520 480 -470 {lab=fp}
N 480 -410 480 -340 {lab=outp}
N 480 -340 580 -340 {lab=outp}
N 480 -200 480 -120 {lab=vss}
N 580 -340 580 -300 {lab=outp}
N 580 -240 580 -200 {lab=glp}
N 520 -200 580 -200 {lab=glp}
N -120 -520 -120 -360 {lab=fn}
N -120 -300 -120 -260 {lab=tail}
N -120 -260 0 -260 {lab=tail}
N -260 -330 -160 -330 {lab=inp}
N -120 -330 120 -330 {lab=vss}
N -180 -800 -180 -760 {lab=vdd}
N -180 -700 -180 -650 {lab=san}
N -260 -620 -180 -620 {lab=vdd}
N -480 -800 -480 -620 {lab=vdd}
N -780 -800 -780 -760 {lab=vdd}
N -780 -700 -780 -650 {lab=scn}
N -780 -620 -860 -620 {lab=vdd}
N -180 -590 -180 -520 {lab=fn}
N -480 -590 -480 -520 {lab=fn}
N -780 -590 -780 -520 {lab=fn}
N -180 -520 -120 -520 {lab=fn}
N -560 -440 -480 -440 {lab=vdd}
N -480 -520 -480 -470 {lab=fn}
N -480 -410 -480 -340 {lab=outn}
N -580 -340 -480 -340 {lab=outn}
N -480 -200 -480 -120 {lab=vss}
N -580 -340 -580 -300 {lab=outn}
N -580 -240 -580 -200 {lab=gln}
N -580 -200 -520 -200 {lab=gln}
N 0 -260 0 -230 {lab=tail}
N 0 -200 0 -120 {lab=vss}
N -780 -800 -480 -800 {lab=vdd}
N -480 -120 0 -120 {lab=vss}
N 0 -260 120 -260 {lab=tail}
N 180 -520 480 -520 {lab=fp}
N 480 -340 480 -230 {lab=outp}
N 580 -340 900 -340 {lab=outp}
N -480 -340 -480 -230 {lab=outn}
N -180 -800 180 -800 {lab=vdd}
N -480 -800 -180 -800 {lab=vdd}
N 480 -120 980 -120 {lab=vss}
N 0 -120 480 -120 {lab=vss}
N 480 -520 780 -520 {lab=fp}
N -780 -520 -480 -520 {lab=fn}
N -480 -520 -180 -520 {lab=fn}
N -900 -340 -580 -340 {lab=outn}
N 480 -800 780 -800 {lab=vdd}
N 180 -800 480 -800 {lab=vdd}
N 780 -520 880 -520 {lab=fp}
N -880 -520 -780 -520 {lab=fn}
N 780 -800 980 -800 {lab=vdd}
C {iopin.sym} -980 -800 2 0 {name=p1 lab=vdd}
C {iopin.sym} -980 -120 2 0 {name=p2 lab=vss}
C {ipin.sym} -260 -330 0 0 {name=p3 lab=inp}
C {ipin.sym} 260 -330 2 0 {name=p4 lab=inn}
C {opin.sym} 900 -340 0 0 {name=p5 lab=outp}
C {opin.sym} -900 -340 2 0 {name=p6 lab=outn}
C {ipin.sym} -1140 -640 0 0 {name=p7 lab=vtn}
C {ipin.sym} -1140 -590 0 0 {name=p8 lab=vfa}
C {ipin.sym} -1140 -540 0 0 {name=p9 lab=vlp}
C {ipin.sym} -1140 -490 0 0 {name=p10 lab=vcmfb}
C {ipin.sym} -1140 -440 0 0 {name=p11 lab=vcg}
C {ipin.sym} -1140 -390 0 0 {name=p12 lab=vlf}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -330 0 1 {name=M2
l=0.28u
w=27u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 180 -730 0 0 {name=Rfap
w=2u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -620 0 0 {name=Mfap
l=0.5u
w=104u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -620 0 0 {name=Mfbp
l=0.15u
w=58u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -620 0 0 {name=Mcp
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -440 0 0 {name=Mkp
l=0.15u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 1 {name=Mlp
l=0.5u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 580 -270 0 0 {name=Rlp
w=0.5u
l=300u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -330 0 0 {name=M1
l=0.28u
w=27u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -180 -730 0 1 {name=Rfan
w=2u
l=2.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -620 0 1 {name=Mfan
l=0.5u
w=104u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -620 0 1 {name=Mfbn
l=0.15u
w=58u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -620 0 1 {name=Mcn
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -440 0 1 {name=Mkn
l=0.15u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=Mln
l=0.5u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} -580 -270 0 1 {name=Rln
w=0.5u
l=300u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=Mt
l=0.5u
w=104u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -675 0 1 {name=l1 sig_type=std_logic lab=sap}
C {lab_pin.sym} 260 -620 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 320 -520 0 1 {name=l3 sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 -440 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l6 sig_type=std_logic lab=glp}
C {lab_pin.sym} -180 -675 0 0 {name=l8 sig_type=std_logic lab=san}
C {lab_pin.sym} -260 -620 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -320 -520 0 0 {name=l10 sig_type=std_logic lab=fn}
C {lab_pin.sym} -560 -440 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -200 0 0 {name=l13 sig_type=std_logic lab=gln}
C {lab_wire.sym} 60 -260 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_wire.sym} 0 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -620 0 0 {name=l17 sig_type=std_logic lab=vfa}
C {lab_pin.sym} -140 -620 0 1 {name=l18 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 440 -620 0 0 {name=l19 sig_type=std_logic lab=vlf}
C {lab_pin.sym} -440 -620 0 1 {name=l20 sig_type=std_logic lab=vlf}
C {lab_pin.sym} 740 -620 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -740 -620 0 1 {name=l22 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 440 -440 0 0 {name=l23 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -440 -440 0 1 {name=l24 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -40 -200 0 0 {name=l25 sig_type=std_logic lab=vtn}
C {sg13g2_pr/rppd.sym} 780 -730 0 0 {name=Rcp
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 -620 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -675 0 1 {name=l90s sig_type=std_logic lab=scp}
T {trim degeneration, 0.16 kohm} 795 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -780 -730 0 1 {name=Rcn
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -860 -620 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -675 0 0 {name=l91s sig_type=std_logic lab=scn}
T {trim degeneration, 0.16 kohm} -795 -688 0 1 0.2 0.2 {}
T {cascode bleed, 8% of the input current: fold pole and output swing at max gain} 1010 -164 0 0 0.2 0.2 {}
T {cascode bleed, 8% of the input current: fold pole and output swing at max gain} -1010 -164 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mbp
l=0.5u
w=4.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 -200 0 0 {name=l41 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1020 -170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 1 {name=Mbn
l=0.5u
w=4.16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1020 -230 0 0 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} -980 -200 0 1 {name=l45 sig_type=std_logic lab=vtn}
C {lab_pin.sym} -1020 -170 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {load replica at 1/20 of the load current, vd is the load's vgs above ap and an} 1100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 0 {name=Mrd
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -730 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -700 0 0 {name=l102 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 1180 -670 0 1 {name=l103 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1180 -700 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -600 0 0 {name=Mdp
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -630 0 1 {name=l105 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1140 -600 0 0 {name=l106 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1180 -570 0 1 {name=l107 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1180 -600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=Mdn
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -630 0 1 {name=l130 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1260 -600 0 0 {name=l131 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1300 -570 0 1 {name=l132 sig_type=std_logic lab=an}
C {lab_pin.sym} 1300 -600 0 1 {name=l133 sig_type=std_logic lab=vss}
T {replica halves on ap and an, so vd follows their dc} 1100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -700 0 0 {name=Mrs
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -730 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -700 0 0 {name=l135 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 1480 -670 0 1 {name=l136 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1480 -700 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -600 0 0 {name=Mq
l=0.5u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -630 0 1 {name=l138 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1440 -600 0 0 {name=l139 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1480 -570 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -600 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -600 0 0 {name=Msp
l=0.5u
w=0.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -630 0 1 {name=l142 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1560 -600 0 0 {name=l143 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1600 -570 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -600 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=Msn
l=0.5u
w=0.65u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -630 0 1 {name=l146 sig_type=std_logic lab=an}
C {lab_pin.sym} 1680 -600 0 0 {name=l147 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1720 -570 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -600 0 1 {name=l149 sig_type=std_logic lab=vss}
T {sink mirror, takes the halves' current back off ap and an} 1400 -540 0 0 0.2 0.2 {}
T {damping triodes at the load's vgs, gds = n gm of the load, so the q holds at every gain} 1100 -500 0 0 0.2 0.2 {}
T {ac-coupled through 3 pf cmim, since vd + vout leaves no headroom} 1100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=C1p
w=44.7u
l=44.7u
model=cap_cmim
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -430 0 1 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 -370 0 1 {name=l110 sig_type=std_logic lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -300 0 0 {name=Mtp
l=0.5u
w=8.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -330 0 1 {name=l111 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1260 -300 0 0 {name=l112 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1300 -270 0 1 {name=l113 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1300 -300 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C2p
w=44.7u
l=44.7u
model=cap_cmim
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -230 0 1 {name=l115 sig_type=std_logic lab=glp}
C {lab_pin.sym} 1200 -170 0 1 {name=l116 sig_type=std_logic lab=bp}
C {sg13g2_pr/rhigh.sym} 1380 -300 0 0 {name=Rbp
w=0.5u
l=40u
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1380 -330 0 1 {name=l117 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1380 -270 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=C1n
w=44.7u
l=44.7u
model=cap_cmim
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -430 0 1 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 -370 0 1 {name=l120 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -300 0 0 {name=Mtn
l=0.5u
w=8.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -330 0 1 {name=l121 sig_type=std_logic lab=an}
C {lab_pin.sym} 1560 -300 0 0 {name=l122 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1600 -270 0 1 {name=l123 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1600 -300 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C2n
w=44.7u
l=44.7u
model=cap_cmim
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -230 0 1 {name=l125 sig_type=std_logic lab=gln}
C {lab_pin.sym} 1500 -170 0 1 {name=l126 sig_type=std_logic lab=bn}
C {sg13g2_pr/rhigh.sym} 1680 -300 0 0 {name=Rbn
w=0.5u
l=40u
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -330 0 1 {name=l127 sig_type=std_logic lab=an}
C {lab_pin.sym} 1680 -270 0 1 {name=l128 sig_type=std_logic lab=vss}
T {108 kohm, long since the sinks hold the dc, so the output sees less load} 1720 -310 0 0 0.2 0.2 {}
