v {xschem version=3.4.8RC file_version=1.3
*------------------------------------------------------------
* ota.sch    Degenerated split-tail symmetrical OTA
*------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @ldeg=19.31u @symname ldeg=@ldeg"
template="name=x1 ldeg=19.31u"
extra="ldeg"
}
V {}
S {}
E {}
T {ota.sch    Degenerated split-tail symmetrical OTA} -1740 -330 0 0 0.6 0.6 {}
T {Gm 180.8 uS at tt with ldeg 19.31u, out and inputs at 0.7 V} -1740 -240 0 0 0.4 0.4 {}
T {The bleeds MB1 and MB2 carry 15% of the pair current, so the load mirrors run at 22 uA (17 uA at ss, 0 C):
enough for a 200 mV input at DC, little enough for the noise. The mirrors are wide and degenerated so that they
stay matched at twice that current, where g0 and g2 sit with a 200 mV step.} -300 -330 0 0 0.3 0.3 {}
T {The @ldeg=19.31u token in format writes the ldeg default on the .subckt line of a top_is_subckt netlist.
extra=ldeg keeps a hierarchical netlist from writing it twice. Change the default in format and template together.} -300 -250 0 0 0.3 0.3 {}
T {cascode and bleed bias} -1620 -70 0 0 0.4 0.4 {}
T {vcp comes from a column that copies the output branch: RC drops what RP3 drops, MPA stands where MP3 stands,
and MPB is one MP3C finger near its current density, so xo sits on the same VSG. MPA's gate is on vcp, which holds
it just out of saturation, and MP3 gets its VSD. At ff, 1.14 V, 85 C with out at 0.75 V this leaves MP3C 28 mV
above its saturation voltage (headroom bench, extracted), and MP1 to MP4 about 135 mV at tt.} -1740 -170 0 0 0.3 0.3 {}
T {tail, 4 unit fingers,
26 uA; narrow fingers
for the current} 490 735 0 0 0.2 0.2 {}
T {as MT1} -490 735 0 1 0.2 0.2 {}
T {narrow, keeps dp 0.1 V
above triode at 1.14 V} 470 535 0 1 0.2 0.2 {}
T {as M1} -470 535 0 0 0.2 0.2 {}
T {short, keeps dp high;
wide, so it stays matched
to MP3 at twice I_L} 470 245 0 1 0.2 0.2 {}
T {eight fingers of MPB's
size, wide for a low VDSAT} 470 365 0 1 0.2 0.2 {}
T {as MP1} -470 245 0 0 0.2 0.2 {}
T {as MP1C} -470 365 0 0 0.2 0.2 {}
T {mirror of MP1 to out} 870 245 0 0 0.2 0.2 {}
T {cascode for Go, keeps 28 mV over
VDSAT at ff, 1.14 V, 85 C, out 0.75 V} 870 365 0 0 0.2 0.2 {}
T {mirror of MP2 to nt} -870 245 0 1 0.2 0.2 {}
T {as MP3C} -870 365 0 1 0.2 0.2 {}
T {wide, stays saturated
at fast} -870 565 0 1 0.2 0.2 {}
T {small for a fast nt} -870 685 0 1 0.2 0.2 {}
T {as MN1C, for Go} 870 565 0 0 0.2 0.2 {}
T {as MN1} 870 685 0 0 0.2 0.2 {}
T {bleed, 15% of the
pair current, 4 uA} 170 245 0 0 0.2 0.2 {}
T {as MB1} -170 245 0 1 0.2 0.2 {}
T {bleed reference} -1550 245 0 0 0.2 0.2 {}
T {one bias unit
7.5 uA} -1570 685 0 1 0.2 0.2 {}
T {column sink, 1.7 uA; long, so
it barely follows the bias
current at the hot corners} -1310 685 0 0 0.2 0.2 {}
T {held in triode by
vcp, gives MP3 its
VSD, 0.15 to 0.18 V} -1330 245 0 1 0.2 0.2 {}
T {replica of one MP3C
finger, sets vcp} -1330 365 0 1 0.2 0.2 {}
T {with MPA, puts MP1 to MP4
near 0.13 V of VSD} -1280 135 0 0 0.2 0.2 {}
T {as MPB, feeds MNB} -1070 365 0 0 0.2 0.2 {}
T {sets vcn, VDS of
MN1 and MN2
near 0.2 V} -1070 685 0 0 0.2 0.2 {}
T {degeneration, l set per instance
by ldeg, dGm/dldeg about -4.5 uS/um} 15 635 0 0 0.2 0.2 {}
T {2.6 k, sets the mirror ratio and
cuts load noise and flicker;
drops 57 mV at tt} 465 150 0 1 0.2 0.2 {}
T {as RP1} -465 150 0 0 0.2 0.2 {}
T {as RP1} 875 150 0 0 0.2 0.2 {}
T {as RP1} -875 150 0 1 0.2 0.2 {}
T {3.1 k, short enough that n1
can fall 100 mV with 40 uA in it} 875 830 0 0 0.2 0.2 {}
T {as RN2} -875 830 0 1 0.2 0.2 {}
T {cuts bleed noise} 175 150 0 0 0.2 0.2 {}
T {as RB1} -175 150 0 1 0.2 0.2 {}
T {sets the bleed reference
with MBR} -1545 150 0 0 0.2 0.2 {}
N 480 700 540 700 {}
N -480 700 -540 700 {}
N 480 500 420 500 {}
N -480 500 -420 500 {}
N 480 210 420 210 {}
N 480 330 420 330 {}
N -480 210 -420 210 {}
N -480 330 -420 330 {}
N 860 210 920 210 {}
N 860 330 920 330 {}
N -860 210 -920 210 {}
N -860 330 -920 330 {}
N -860 530 -920 530 {}
N -860 650 -920 650 {}
N 860 530 920 530 {}
N 860 650 920 650 {}
N 160 210 220 210 {}
N -160 210 -220 210 {}
N -1560 210 -1500 210 {}
N -1560 650 -1620 650 {}
N -1320 650 -1260 650 {}
N -1320 210 -1380 210 {}
N -1080 330 -1020 330 {}
N -1080 650 -1020 650 {}
N -1700 0 860 0 {}
N -1700 880 860 880 {}
N 480 0 480 60 {}
N -480 0 -480 60 {}
N 860 0 860 60 {}
N -860 0 -860 60 {}
N 160 0 160 60 {}
N -160 0 -160 60 {}
N -1560 0 -1560 60 {}
N 480 120 480 180 {}
N 480 240 480 300 {}
N -480 120 -480 180 {}
N -480 240 -480 300 {}
N 860 120 860 180 {}
N 860 240 860 300 {}
N -860 120 -860 180 {}
N -860 240 -860 300 {}
N 160 120 160 180 {}
N -160 120 -160 180 {}
N -1560 120 -1560 180 {}
N 480 360 480 470 {}
N 160 240 160 420 {}
N 160 420 480 420 {}
N 520 210 820 210 {}
N 600 210 600 420 {}
N 600 420 480 420 {}
N -480 360 -480 470 {}
N -160 240 -160 420 {}
N -160 420 -480 420 {}
N -520 210 -820 210 {}
N -600 210 -600 420 {}
N -600 420 -480 420 {}
N 520 330 700 330 {}
N 700 330 820 330 {}
N -520 330 -700 330 {}
N -700 330 -820 330 {}
N -120 210 0 210 {}
N 0 210 120 210 {}
N 480 530 480 670 {}
N 0 560 480 560 {}
N 480 730 480 880 {}
N -480 530 -480 670 {}
N 0 620 -480 620 {}
N -480 730 -480 880 {}
N -440 700 0 700 {}
N 0 700 440 700 {}
N 520 500 580 500 {}
N -520 500 -580 500 {}
N 860 360 860 500 {}
N 860 420 1160 420 {}
N 860 560 860 620 {}
N 860 680 860 740 {}
N 860 800 860 880 {}
N -860 360 -860 500 {}
N -860 560 -860 620 {}
N -860 680 -860 740 {}
N -860 800 -860 880 {}
N -860 420 -760 420 {}
N -760 420 -760 790 {}
N -820 650 -760 650 {}
N 820 650 760 650 {}
N 760 650 760 790 {}
N 760 790 -760 790 {}
N -1560 240 -1560 620 {}
N -1600 210 -1640 210 {}
N -1640 210 -1640 420 {}
N -1640 420 -1560 420 {}
N -1560 500 -1500 500 {}
N -1560 680 -1560 880 {}
N -1520 650 -1360 650 {}
N -1700 800 -1440 800 {}
N -1440 800 -1440 650 {}
N -1320 0 -1320 60 {}
N -1320 120 -1320 180 {}
N -1320 240 -1320 300 {}
N -1320 360 -1320 620 {}
N -1320 330 -1380 330 {}
N -1280 210 -1200 210 {}
N -1280 330 -1200 330 {}
N -1200 330 -1120 330 {}
N -1200 210 -1200 420 {}
N -1200 420 -1320 420 {}
N -1320 500 -1260 500 {}
N -1320 680 -1320 880 {}
N -1080 300 -1080 270 {}
N -1080 360 -1080 620 {}
N -1120 650 -1160 650 {}
N -1160 650 -1160 500 {}
N -1160 500 -1080 500 {}
N -1080 420 -1020 420 {}
N -1080 680 -1080 880 {}
C {ipin.sym} 580 500 0 1 {name=p1 lab=inp}
C {ipin.sym} -580 500 0 0 {name=p2 lab=inn}
C {opin.sym} 1160 420 0 0 {name=p3 lab=out}
C {ipin.sym} -1700 800 0 0 {name=p4 lab=vbn}
C {iopin.sym} -1700 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1700 880 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=MT1
l=1u
w=7u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 700 0 1 {name=MT2
l=1u
w=7u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 1 {name=M1
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 500 0 0 {name=M2
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 210 0 1 {name=MP1
l=0.3u
w=60u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 330 0 1 {name=MP1C
l=0.25u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 210 0 0 {name=MP2
l=0.3u
w=60u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 330 0 0 {name=MP2C
l=0.25u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 210 0 0 {name=MP3
l=0.3u
w=60u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 330 0 0 {name=MP3C
l=0.25u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 210 0 1 {name=MP4
l=0.3u
w=60u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 330 0 1 {name=MP4C
l=0.25u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 530 0 1 {name=MN1C
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 650 0 1 {name=MN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 530 0 0 {name=MN2C
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 650 0 0 {name=MN2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 210 0 0 {name=MB1
l=3u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 210 0 1 {name=MB2
l=3u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1580 210 0 0 {name=MBR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 650 0 1 {name=MBS
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 650 0 0 {name=MTB
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 210 0 1 {name=MPA
l=2u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 330 0 1 {name=MPB
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 330 0 0 {name=MPB2
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 650 0 0 {name=MNB
l=12.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 590 0 0 {name=RDEG
w=1e-6
l=\{ldeg\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 90 0 1 {name=RP1
w=1e-6
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -480 90 0 0 {name=RP2
w=1e-6
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 860 90 0 0 {name=RP3
w=1e-6
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -860 90 0 1 {name=RP4
w=1e-6
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 860 770 0 0 {name=RN2
w=1e-6
l=12u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -860 770 0 1 {name=RN1
w=1e-6
l=12u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 160 90 0 0 {name=RB1
w=1e-6
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -160 90 0 1 {name=RB2
w=1e-6
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1320 90 0 0 {name=RC
w=1e-6
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1560 90 0 0 {name=RBR
w=1e-6
l=64u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 700 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 500 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 210 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 210 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 210 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 330 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 530 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 650 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 650 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 210 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 210 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1620 650 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1260 650 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 210 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 330 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 270 0 1 {name=l55 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -1080 270 0 1 {name=l56 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -1320 150 0 1 {name=l57 sig_type=std_logic lab=pc}
C {lab_pin.sym} -1020 650 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 330 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -700 330 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 210 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 700 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 530 0 0 {name=l29 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -820 530 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -1500 500 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1260 500 0 1 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -1020 420 0 1 {name=l33 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 480 150 0 1 {name=l34 sig_type=std_logic lab=pa}
C {lab_pin.sym} 480 270 0 1 {name=l35 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 480 440 0 1 {name=l36 sig_type=std_logic lab=dp}
C {lab_pin.sym} 480 600 0 1 {name=l37 sig_type=std_logic lab=sp}
C {lab_pin.sym} 160 150 0 0 {name=l38 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 860 150 0 0 {name=l39 sig_type=std_logic lab=po}
C {lab_pin.sym} 860 270 0 0 {name=l40 sig_type=std_logic lab=xo}
C {lab_pin.sym} 860 590 0 0 {name=l41 sig_type=std_logic lab=yo}
C {lab_pin.sym} 860 710 0 0 {name=l42 sig_type=std_logic lab=no}
C {lab_pin.sym} -480 150 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} -480 270 0 0 {name=l44 sig_type=std_logic lab=xpb}
C {lab_pin.sym} -480 440 0 0 {name=l45 sig_type=std_logic lab=dn}
C {lab_pin.sym} -480 600 0 0 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} -160 150 0 1 {name=l47 sig_type=std_logic lab=rb2}
C {lab_pin.sym} -860 150 0 1 {name=l48 sig_type=std_logic lab=pf}
C {lab_pin.sym} -860 270 0 1 {name=l49 sig_type=std_logic lab=xf}
C {lab_pin.sym} -860 590 0 1 {name=l50 sig_type=std_logic lab=yn1}
C {lab_pin.sym} -860 710 0 1 {name=l51 sig_type=std_logic lab=na}
C {lab_pin.sym} -760 460 0 1 {name=l52 sig_type=std_logic lab=nt}
C {lab_pin.sym} -1560 150 0 0 {name=l53 sig_type=std_logic lab=rbr}
