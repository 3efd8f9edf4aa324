v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref input diode} 110 -164 0 1 0.2 0.2 {}
T {copies iref into the vbp diode} 370 -164 0 0 0.2 0.2 {}
T {wide cascode on iref holds mbn2 vds against the supply} 370 -344 0 0 0.2 0.2 {}
T {vbp diode, 1:1 with mx and mcf} 350 -524 0 1 0.2 0.2 {}
T {replica load current from vlp, 2x so the diode draw stays small} 730 -524 0 0 0.2 0.2 {}
T {replica load at the load current density} 710 -164 0 1 0.2 0.2 {}
T {wide pmos diode in its own well, weak inversion: vcg follows the cascode vsg} 910 -384 0 0 0.2 0.2 {}
T {diode sink, 2.5 ua from iref} 910 -164 0 0 0.2 0.2 {}
T {estimated wire load} 1035 -260 0 0 0.2 0.2 {}
T {drop current, 2x iref} 1310 -524 0 0 0.2 0.2 {}
T {feeds replica at max-gain density, strong enough to charge the coupling at power-up} 1510 -524 0 0 0.2 0.2 {}
T {input replica at maximum-gain density} 1490 -364 0 0 0.2 0.2 {}
T {tail drop, rppd part} 1495 -188 0 0 0.2 0.2 {}
T {vcmi decoupling} 1655 -422 0 0 0.2 0.2 {}
T {estimated wire load} 1795 -430 0 0 0.2 0.2 {}
N -60 -700 360 -700 {lab=vdd}
N -60 -100 120 -100 {lab=vss}
N 0 -400 120 -400 {lab=iref}
N 120 -400 120 -260 {lab=iref}
N 160 -200 240 -200 {lab=iref}
N 240 -260 240 -200 {lab=iref}
N 120 -260 240 -260 {lab=iref}
N 360 -530 360 -480 {lab=vbp}
N 400 -560 440 -560 {lab=vbp}
N 440 -560 440 -480 {lab=vbp}
N 360 -480 440 -480 {lab=vbp}
N 440 -480 540 -480 {lab=vbp}
N 600 -560 680 -560 {lab=vlp}
N 720 -530 720 -420 {lab=ra}
N 760 -260 760 -200 {lab=ra}
N 720 -260 760 -260 {lab=ra}
N 900 -390 900 -310 {lab=vcg}
N 900 -310 1140 -310 {lab=vcg}
N 1020 -250 1020 -100 {lab=vss}
N 1300 -530 1300 -320 {lab=tr}
N 1300 -320 1480 -320 {lab=tr}
N 1520 -560 1600 -560 {lab=vrp}
N 1480 -400 1560 -400 {lab=vss}
N 1440 -460 1440 -400 {lab=vcmi}
N 1440 -460 1480 -460 {lab=vcmi}
N 1480 -530 1480 -480 {lab=vcmi}
N 1480 -370 1480 -320 {lab=tr}
N 1480 -200 1480 -100 {lab=vss}
N 1480 -480 1880 -480 {lab=vcmi}
N 1640 -420 1640 -100 {lab=vss}
N 1780 -420 1780 -100 {lab=vss}
N 120 -200 120 -100 {lab=vss}
N 360 -200 360 -100 {lab=vss}
N 720 -200 720 -100 {lab=vss}
N 900 -200 900 -100 {lab=vss}
N 360 -700 360 -560 {lab=vdd}
N 720 -700 720 -560 {lab=vdd}
N 1300 -700 1300 -560 {lab=vdd}
N 1480 -700 1480 -560 {lab=vdd}
N 900 -700 1300 -700 {lab=vdd}
N 360 -700 720 -700 {lab=vdd}
N 1640 -100 1780 -100 {lab=vss}
N 120 -100 360 -100 {lab=vss}
N 120 -260 120 -230 {lab=iref}
N 240 -200 320 -200 {lab=iref}
N 360 -480 360 -330 {lab=vbp}
N 360 -270 360 -230 {lab=nbc}
N 720 -260 720 -230 {lab=ra}
N 720 -420 720 -260 {lab=ra}
N 900 -310 900 -230 {lab=vcg}
N 1480 -460 1480 -430 {lab=vcmi}
N 1480 -480 1480 -460 {lab=vcmi}
N 1300 -700 1480 -700 {lab=vdd}
N 720 -700 900 -700 {lab=vdd}
N 1780 -100 1980 -100 {lab=vss}
N 1020 -100 1480 -100 {lab=vss}
N 720 -100 900 -100 {lab=vss}
N 360 -100 720 -100 {lab=vss}
N 1480 -700 1980 -700 {lab=vdd}
N 1480 -100 1640 -100 {lab=vss}
N 900 -100 1020 -100 {lab=vss}
C {iopin.sym} -60 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} -60 -100 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=iref}
C {ipin.sym} 600 -560 0 0 {name=p4 lab=vlp}
C {ipin.sym} 1600 -560 2 0 {name=p5 lab=vrp}
C {opin.sym} 540 -480 0 0 {name=p6 lab=vbp}
C {opin.sym} 1140 -310 0 0 {name=p7 lab=vcg}
C {opin.sym} 1880 -480 0 0 {name=p8 lab=vcmi}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -200 0 1 {name=Mbn
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -200 0 0 {name=Mbn2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -300 0 0 {name=Mbnc
l=1u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 360 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 360 -250 0 1 {name=l9 sig_type=std_logic lab=nbc}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -560 0 1 {name=Mbp
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=Mrs
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 1 {name=Mrl
l=0.5u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=Mss
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1020 -280 0 0 {name=Cwcg
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -560 0 0 {name=Mcf
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 1 {name=Mcs
l=1u
w=30u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -400 0 0 {name=Mci
l=0.28u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1480 -230 0 0 {name=Rt
w=1u
l=13.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1640 -450 0 0 {name=Ccmi
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1780 -450 0 0 {name=Cwcm
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 860 -200 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1260 -560 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1380 -320 0 1 {name=l5 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1560 -400 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -420 0 0 {name=Mkd
l=0.15u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -420 0 0 {name=l114 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 900 -450 0 0 {name=l115 sig_type=std_logic lab=sk}
C {lab_pin.sym} 900 -420 0 1 {name=l116 sig_type=std_logic lab=sk}
C {sg13g2_pr/rppd.sym} 780 -480 0 0 {name=Roff
w=1u
l=115.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -510 0 0 {name=l117 sig_type=std_logic lab=ra}
C {lab_pin.sym} 780 -450 0 0 {name=l118 sig_type=std_logic lab=sk}
T {sets the cascode margin, 28 kohm} 795 -488 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -260 0 0 {name=l119 sig_type=std_logic lab=trs}
C {sg13g2_pr/rsil.sym} 1600 -290 0 0 {name=Rts
w=0.5u
l=235u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -320 0 0 {name=l120 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1600 -260 0 0 {name=l121 sig_type=std_logic lab=trs}
T {tail drop, rsil part for a rising drop at hot} 1615 -298 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -420 0 1 {name=l130 sig_type=std_logic lab=ra}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=Mcr
l=1u
w=7.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 -590 2020 -560 {lab=vdd}
C {lab_pin.sym} 2020 -590 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -560 0 0 {name=l142 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 2020 -530 0 0 {name=l143 sig_type=std_logic lab=vcr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=Mcd
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 -200 2020 -170 {lab=vss}
C {lab_pin.sym} 2020 -170 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 0 {name=l145 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 2020 -230 0 0 {name=l146 sig_type=std_logic lab=vcr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=Mck
l=1u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 -200 2220 -170 {lab=vss}
C {lab_pin.sym} 2220 -170 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -200 0 0 {name=l148 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 2220 -230 0 0 {name=l149 sig_type=std_logic lab=tr}
T {quarter copy of the replica current} 2040 -524 0 0 0.2 0.2 {}
T {takes the replica current out of the drop, so rt carries iref alone} 2240 -164 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=Mcb
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -590 2420 -560 {lab=vdd}
C {lab_pin.sym} 2420 -590 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -560 0 0 {name=l162 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 2420 -530 0 0 {name=l163 sig_type=std_logic lab=vbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=Mbd
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 -200 2420 -170 {lab=vss}
C {lab_pin.sym} 2420 -170 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -200 0 0 {name=l165 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2420 -230 0 0 {name=l166 sig_type=std_logic lab=vbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=Mbk
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2620 -200 2620 -170 {lab=vss}
C {lab_pin.sym} 2620 -170 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l168 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2620 -230 0 0 {name=l169 sig_type=std_logic lab=tr}
T {copy of the load current} 2440 -524 0 0 0.2 0.2 {}
T {lowers the drop toward minimum gain, where tail vds raises the tail current} 2640 -164 0 0 0.2 0.2 {}
