v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @ldeg=20.27u @symname ldeg=@ldeg"
template="name=x1 ldeg=20.27u"
extra="ldeg"
}
V {}
S {}
E {}
T {ota.sch    Degenerated split-tail symmetrical OTA} 0 -400 0 0 0.6 0.6 {}
T {Typed out by cells/ota_sch.py. Edit the sizes there and run it from the repository root.} 0 -350 0 0 0.3 0.3 {}
T {Gm 178 uS at tt with ldeg 20.27u, out and inputs at 0.7 V} 0 -310 0 0 0.4 0.4 {}
T {The bleeds MB1 and MB2 carry 40% of the pair current, so the degenerated load and NMOS mirrors
run at 16 uA with less noise for the same Gm.} 0 -270 0 0 0.25 0.25 {}
T {The @ldeg=20.27u token in format writes the ldeg default on the .subckt line of a top_is_subckt netlist.
extra=ldeg keeps a hierarchical netlist from writing it twice. Change the default in format and template together.} 0 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {opin.sym} -300 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 180 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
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
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 500 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 530 0 1 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair, narrow enough to keep dp 0.1 V above triode at 1.14 V} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M2
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 500 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 530 0 1 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, narrow enough to keep dp 0.1 V above triode at 1.14 V} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l17 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 70 0 1 {name=l19 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {load, short and wide to keep dp high and its pole fast} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP1C
l=0.25u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 1 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 270 0 1 {name=l23 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode, wide for a low VSD at 1.14 V} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP2
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l25 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 580 100 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 620 70 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {load, same as MP1} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP2C
l=0.25u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 1 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 270 0 1 {name=l31 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode, same as MP1C} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP3
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l33 sig_type=std_logic lab=xo}
C {lab_pin.sym} 880 100 0 0 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} 920 70 0 1 {name=l35 sig_type=std_logic lab=po}
C {lab_pin.sym} 920 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror of MP1 to out} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP3C
l=0.25u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 330 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 270 0 1 {name=l39 sig_type=std_logic lab=xo}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode for Go, wide for VSD to 1.14 V, 85 C} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP4
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l41 sig_type=std_logic lab=xf}
C {lab_pin.sym} 1180 100 0 0 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 70 0 1 {name=l43 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1220 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {mirror of MP2 to the NMOS mirror} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4C
l=0.25u
w=24u
ng=6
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
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 1 {name=l49 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 500 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 530 0 1 {name=l51 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1220 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode, wide so it stays saturated at fast} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 1 {name=l53 sig_type=std_logic lab=yn1}
C {lab_pin.sym} 1180 700 0 0 {name=l54 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1220 730 0 1 {name=l55 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {mirror input, small for a fast nt} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN2C
l=0.5u
w=8u
ng=2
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
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l61 sig_type=std_logic lab=yo}
C {lab_pin.sym} 880 700 0 0 {name=l62 sig_type=std_logic lab=nt}
C {lab_pin.sym} 920 730 0 1 {name=l63 sig_type=std_logic lab=no}
C {lab_pin.sym} 920 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {mirror output, same as MN1} 960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MB1
l=1u
w=6.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 130 0 1 {name=l65 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1480 100 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 70 0 1 {name=l67 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1520 100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {bleed, 40% of the pair current, 12 uA} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MB2
l=1u
w=6.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 130 0 1 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1780 100 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 70 0 1 {name=l71 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1820 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {bleed, same as MB1} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=MBR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 130 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 100 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 70 0 1 {name=l75 sig_type=std_logic lab=rbr}
C {lab_pin.sym} 2120 100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {bleed reference, MB1 over 1.6} 2160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MBS
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 1 {name=l77 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 700 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 730 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 700 0 1 {name=l80 sig_type=std_logic lab=vss}
T {one bias unit, 7.5 uA} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MTB
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 670 0 1 {name=l81 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2380 700 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cascode bias sink, about 1.5 uA} 2460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MPB
l=4u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 130 0 1 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2380 100 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2420 70 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 100 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {sets vcp, VSD of MP1 to MP4 0.19 to 0.24 V} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MPB2
l=4u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 130 0 1 {name=l89 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2680 100 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 70 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 100 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {copies the bias current} 2760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MNB
l=12u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 670 0 1 {name=l93 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2680 700 0 0 {name=l94 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2720 730 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 700 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sets vcn, VDS of MN1 and MN2 near 0.2 V} 2760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RDEG
w=1e-6
l=\{ldeg\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 1 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 630 0 1 {name=l98 sig_type=std_logic lab=sn}
T {degeneration, l set per instance by ldeg, dGm/dldeg about -4.5 uS/um} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RP1
w=1e-6
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -130 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -70 0 1 {name=l100 sig_type=std_logic lab=pa}
T {load degeneration, 2.1 k, cuts load noise and flicker} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RP2
w=1e-6
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -130 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -70 0 1 {name=l102 sig_type=std_logic lab=pb}
T {same as RP1} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=RP3
w=1e-6
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -130 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -70 0 1 {name=l104 sig_type=std_logic lab=po}
T {same as RP1} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RP4
w=1e-6
l=8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -70 0 1 {name=l106 sig_type=std_logic lab=pf}
T {same as RP1} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=RN2
w=1e-6
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 870 0 1 {name=l107 sig_type=std_logic lab=no}
C {lab_pin.sym} 900 930 0 1 {name=l108 sig_type=std_logic lab=vss}
T {mirror degeneration, 5.2 k} 960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RN1
w=1e-6
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 870 0 1 {name=l109 sig_type=std_logic lab=na}
C {lab_pin.sym} 1200 930 0 1 {name=l110 sig_type=std_logic lab=vss}
T {same as RN2} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RB1
w=1e-6
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -130 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -70 0 1 {name=l112 sig_type=std_logic lab=rb1}
T {bleed degeneration, cuts bleed noise} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RB2
w=1e-6
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -70 0 1 {name=l114 sig_type=std_logic lab=rb2}
T {same as RB1} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -100 0 0 {name=RBR
w=1e-6
l=64u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -130 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -70 0 1 {name=l116 sig_type=std_logic lab=rbr}
T {1.6 times RB1, as MB1 is 1.6 times MBR} 2160 -60 0 0 0.2 0.2 {}
