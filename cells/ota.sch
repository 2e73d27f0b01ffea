v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @ldeg=23.65u @symname ldeg=@ldeg"
template="name=x1 ldeg=23.65u"
extra="ldeg"
}
V {}
S {}
E {}
T {ota.sch    Degenerated split-tail symmetrical OTA} 0 -200 0 0 0.6 0.6 {}
T {Gm 178 uS at tt with ldeg 23.65u, out and inputs at 0.7 V} 0 -150 0 0 0.4 0.4 {}
T {The @ldeg=23.65u token in format writes the ldeg default on the .subckt line of a top_is_subckt netlist.
extra=ldeg keeps a hierarchical netlist from writing it twice. Change the default in format and template together.} 0 -110 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inn}
C {opin.sym} -100 120 0 0 {name=p3 lab=out}
C {ipin.sym} -200 180 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MT1
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 1 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 180 700 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 730 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, 4 unit fingers, 30 uA} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MT2
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 1 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 700 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 730 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 4 unit fingers, 30 uA} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M1
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 500 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 530 0 1 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair, wide for low VGS at slow} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 500 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 530 0 1 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, wide for low VGS at slow} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l17 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {load, low VDSAT for the output stack} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP1C
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 1 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 270 0 1 {name=l23 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode, matches VSD of MP3} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l25 sig_type=std_logic lab=xo}
C {lab_pin.sym} 880 100 0 0 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 920 70 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror of MP1 to out} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP3C
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 330 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 270 0 1 {name=l31 sig_type=std_logic lab=xo}
C {lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode for Go, wide for headroom} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l33 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 70 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {load, same as MP1} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP2C
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 1 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 270 0 1 {name=l39 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 620 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode, same as MP1C} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP4
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l41 sig_type=std_logic lab=xf}
C {lab_pin.sym} 1180 100 0 0 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 70 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {mirror of MP2 to the NMOS mirror} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4C
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 270 0 1 {name=l47 sig_type=std_logic lab=xf}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode, same as MP3C} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN1C
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 500 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 530 0 1 {name=l51 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1220 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode, matches VDS of MN2} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 1 {name=l53 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1180 700 0 0 {name=l54 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 730 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {mirror input, high VOV for matching} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN2C
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 500 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 530 0 1 {name=l59 sig_type=std_logic lab=yo}
C {lab_pin.sym} 920 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode for Go} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l61 sig_type=std_logic lab=yo}
C {lab_pin.sym} 880 700 0 0 {name=l62 sig_type=std_logic lab=nt}
C {lab_pin.sym} 920 730 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirror output, same as MN1} 960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 700 0 0 {name=MTB
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1570 670 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1530 700 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1570 730 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 700 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode bias sink, about 1.5 uA} 1610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 100 0 0 {name=MPB
l=3.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1570 130 0 1 {name=l69 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1530 100 0 0 {name=l70 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1570 70 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {sets vcp, VSD of MP1 to MP4 near 0.25 V} 1610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 100 0 0 {name=MPB2
l=3.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1870 130 0 1 {name=l73 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1830 100 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1870 70 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {copies the bias current} 1910 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 700 0 0 {name=MNB
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1870 670 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1830 700 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1870 730 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 700 0 1 {name=l80 sig_type=std_logic lab=vss}
T {sets vcn, VDS of MN1 and MN2 near 0.3 V} 1910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RDEG
w=1e-6
l=\{ldeg\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 1 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 630 0 1 {name=l82 sig_type=std_logic lab=sn}
T {degeneration, l set per instance by ldeg, dGm/dldeg about -4.4 uS/um} 460 640 0 0 0.2 0.2 {}
