v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pf series cap, bottom plate on input} 210 -530 0 0 0.2 0.2 {}
T {43 kohm to vcmi, corner near 2 mhz} 635 -388 0 0 0.2 0.2 {}
T {2 pf series cap, bottom plate on input} 210 -130 0 0 0.2 0.2 {}
T {43 kohm to vcmi, corner near 2 mhz} 635 12 0 0 0.2 0.2 {}
N 0 -460 270 -460 {lab=inp}
N 330 -460 780 -460 {lab=outp}
N 0 -60 270 -60 {lab=inn}
N 330 -60 780 -60 {lab=outn}
C {iopin.sym} -160 120 2 0 {name=p1 lab=vss}
C {ipin.sym} 0 -460 0 0 {name=p2 lab=inp}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=inn}
C {opin.sym} 780 -460 0 0 {name=p4 lab=outp}
C {opin.sym} 780 -60 0 0 {name=p5 lab=outn}
C {ipin.sym} -160 170 0 0 {name=p6 lab=vcmi}
C {sg13g2_pr/cap_cmim.sym} 300 -460 1 0 {name=Cp
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 620 -430 0 0 {name=Rp
w=0.5u
l=14.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 -60 1 0 {name=Cn
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 620 -30 0 0 {name=Rn
w=0.5u
l=14.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 -400 0 0 {name=l3 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=vcmi}
