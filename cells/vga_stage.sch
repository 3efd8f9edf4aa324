v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, wl 6.7 um2 for offset} 180 -294 0 0 0.2 0.2 {}
T {degeneration for noise, 0.38 kohm} 195 -688 0 0 0.2 0.2 {}
T {input-current fold and bleed, 7.1x vfa diode, trim gives the rest} 190 -584 0 0 0.2 0.2 {}
T {load-current fold, short l for headroom} 490 -584 0 0 0.2 0.2 {}
T {cmfb trim, wide for headroom at ss cold} 790 -584 0 0 0.2 0.2 {}
T {short wide cascode, its vsg at max gain sets the fold node, wide for that headroom} 490 -404 0 0 0.2 0.2 {}
T {active-inductor load, l 0.5 um} 470 -164 0 1 0.2 0.2 {}
T {gate resistor for the zero, 1.6 kohm} 595 -228 0 0 0.2 0.2 {}
T {input pair, wl 6.7 um2 for offset} -180 -294 0 1 0.2 0.2 {}
T {degeneration for noise, 0.38 kohm} -195 -688 0 1 0.2 0.2 {}
T {input-current fold and bleed, 7.1x vfa diode, trim gives the rest} -190 -584 0 1 0.2 0.2 {}
T {load-current fold, short l for headroom} -490 -584 0 1 0.2 0.2 {}
T {cmfb trim, wide for headroom at ss cold} -790 -584 0 1 0.2 0.2 {}
T {short wide cascode, its vsg at max gain sets the fold node, wide for that headroom} -490 -404 0 1 0.2 0.2 {}
T {active-inductor load, l 0.5 um} -470 -164 0 0 0.2 0.2 {}
T {gate resistor for the zero, 1.6 kohm} -595 -228 0 1 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -330 0 1 {name=M2
l=0.28u
w=24u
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
w=71.04u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -620 0 0 {name=Mfbp
l=0.15u
w=52u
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
l=118u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -330 0 0 {name=M1
l=0.28u
w=24u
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
w=71.04u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -620 0 1 {name=Mfbn
l=0.15u
w=52u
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
l=118u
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
C {lab_pin.sym} 880 -460 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -440 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l6 sig_type=std_logic lab=glp}
C {lab_pin.sym} 760 -280 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -675 0 0 {name=l8 sig_type=std_logic lab=san}
C {lab_pin.sym} -260 -620 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -320 -520 0 0 {name=l10 sig_type=std_logic lab=fn}
C {lab_pin.sym} -880 -460 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -440 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -200 0 0 {name=l13 sig_type=std_logic lab=gln}
C {lab_pin.sym} -760 -280 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 -260 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_wire.sym} 0 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -620 0 0 {name=l17 sig_type=std_logic lab=vfa}
C {lab_pin.sym} -140 -620 0 1 {name=l18 sig_type=std_logic lab=vfa}
C {lab_pin.sym} 440 -620 0 0 {name=l19 sig_type=std_logic lab=vlp}
C {lab_pin.sym} -440 -620 0 1 {name=l20 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 740 -620 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -740 -620 0 1 {name=l22 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 440 -440 0 0 {name=l23 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -440 -440 0 1 {name=l24 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -40 -200 0 0 {name=l25 sig_type=std_logic lab=vtn}
C {sg13g2_pr/rppd.sym} 780 -730 0 0 {name=Rcp
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 -620 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -675 0 1 {name=l90s sig_type=std_logic lab=scp}
T {trim degeneration, 0.33 kohm} 795 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -780 -730 0 1 {name=Rcn
w=1u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -860 -620 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -675 0 0 {name=l91s sig_type=std_logic lab=scn}
T {trim degeneration, 0.33 kohm} -795 -688 0 1 0.2 0.2 {}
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
