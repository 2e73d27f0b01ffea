v {xschem version=3.4.8RC file_version=1.3
*------------------------------------------------------------
* bias.sch    cascoded constant-gm bias with start-up and enable
*------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Cascoded constant-gm bias with start-up and enable} -400 -900 0 0 0.6 0.6 {}
T {Both mirrors are cascoded, so the tail current moves under 0.5% from 1.14 to 1.32 V. vnc is vbn plus
the bias current through RC, seven units of R1, so the NMOS cascodes track VDSAT over process and temperature.} -400 -820 0 0 0.3 0.3 {}
T {MS1 pulls up only while the core is dead: MS8 turns it off through lv once vp falls, so no pull-up
current follows the supply. MS5 holds vbn at zero until the start-up branch releases it, because leakage alone
starts the bare core.} -400 -740 0 0 0.3 0.3 {}
T {en low pulls vbn, kick and lv to vss and vp, vpc to vdd, and MSE opens the pull-up, so every current stops.} -400 -660 0 0 0.3 0.3 {}
T {beta multiplier core} -20 -520 0 0 0.4 0.4 {}
T {start-up} 1180 -520 0 0 0.4 0.4 {}
T {power-down} 2780 -520 0 0 0.4 0.4 {}
T {K = 4,
sets vp} 60 -470 0 0 0.2 0.2 {}
T {as MP1} 460 -470 0 0 0.2 0.2 {}
T {cascodes at 16/1,
VDSAT margin at ss 0 C} 60 -270 0 0 0.2 0.2 {}
T {8 unit fingers} 60 -70 0 0 0.2 0.2 {}
T {2 unit fingers, vbn diode,
7.5 uA a finger} 460 130 0 0 0.2 0.2 {}
T {R1, four 5.91 um units,
29.9 uA a tail at tt} -340 250 0 0 0.2 0.2 {}
T {RC, seven units of R1} 700 -330 0 0 0.2 0.2 {}
T {vpc diode and its
feed, about 4 uA} 860 -470 0 0 0.2 0.2 {}
T {pull-up, 0.3/4, strong enough for
gmin stepping at ss, 0 C} 1660 -270 0 0 0.2 0.2 {}
T {cuts the pull-up
when en is low} 1660 -470 0 0 0.2 0.2 {}
T {lv high once live} 1260 -470 0 0 0.2 0.2 {}
T {kick diode, unit} 1260 130 0 0 0.2 0.2 {}
T {releases kick
once live} 1460 130 0 0 0.2 0.2 {}
T {injector, 20x} 1660 130 0 0 0.2 0.2 {}
T {hold-off sink, 8x} 1860 130 0 0 0.2 0.2 {}
T {vpc pull-down, 0.5x} 2060 130 0 0 0.2 0.2 {}
T {lv low while dead} 2260 130 0 0 0.2 0.2 {}
T {leaks lv to vss
in the dead state} 2460 130 0 0 0.2 0.2 {}
T {enable inverter} 2060 -470 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {opin.sym} 3400 -600 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -520 0 1 {name=p4 lab=vss}
N -400 -600 -340 -600 {}
N 3340 -600 3400 -600 {}
N -400 -560 -340 -560 {}
N -400 -520 -340 -520 {}
C {lab_pin.sym} -340 -600 0 1 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 3340 -600 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -340 -560 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -520 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -400 40 -400 {}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 40 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1C
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -200 40 -200 {}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=vp}
C {lab_pin.sym} 40 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2C
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 0 40 0 {}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=nc}
C {lab_pin.sym} 40 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 200 40 200 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 40 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 300 0 0 {name=R1A
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 270 0 0 {name=l21 sig_type=std_logic lab=nr}
C {lab_pin.sym} -200 330 0 0 {name=l22 sig_type=std_logic lab=r1b}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=R1B
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 370 0 0 {name=l23 sig_type=std_logic lab=r1b}
C {lab_pin.sym} -200 430 0 0 {name=l24 sig_type=std_logic lab=r1c}
C {sg13g2_pr/rppd.sym} -200 500 0 0 {name=R1C
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 470 0 0 {name=l25 sig_type=std_logic lab=r1c}
C {lab_pin.sym} -200 530 0 0 {name=l26 sig_type=std_logic lab=r1d}
C {sg13g2_pr/rppd.sym} -200 600 0 0 {name=R1D
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 570 0 0 {name=l27 sig_type=std_logic lab=r1d}
C {lab_pin.sym} -200 630 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -400 440 -400 {}
C {lab_pin.sym} 420 -430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l30 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 -370 0 1 {name=l31 sig_type=std_logic lab=pc}
C {lab_pin.sym} 440 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2C
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -200 440 -200 {}
C {lab_pin.sym} 420 -230 0 1 {name=l33 sig_type=std_logic lab=pc}
C {lab_pin.sym} 380 -200 0 0 {name=l34 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 420 -170 0 1 {name=l35 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 440 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RCA
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -330 0 0 {name=l37 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 700 -270 0 0 {name=l38 sig_type=std_logic lab=rcb}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RCB
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -230 0 0 {name=l39 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 700 -170 0 0 {name=l40 sig_type=std_logic lab=rcc}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RCC
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -130 0 0 {name=l41 sig_type=std_logic lab=rcc}
C {lab_pin.sym} 700 -70 0 0 {name=l42 sig_type=std_logic lab=rcd}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RCD
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -30 0 0 {name=l43 sig_type=std_logic lab=rcd}
C {lab_pin.sym} 700 30 0 0 {name=l44 sig_type=std_logic lab=rce}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RCE
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 70 0 0 {name=l45 sig_type=std_logic lab=rce}
C {lab_pin.sym} 700 130 0 0 {name=l46 sig_type=std_logic lab=rcf}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RCF
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 170 0 0 {name=l47 sig_type=std_logic lab=rcf}
C {lab_pin.sym} 700 230 0 0 {name=l48 sig_type=std_logic lab=rcg}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RCG
w=1e-6
l=5.91e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 270 0 0 {name=l49 sig_type=std_logic lab=rcg}
C {lab_pin.sym} 700 330 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1C
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 0 440 0 {}
C {lab_pin.sym} 420 -30 0 1 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l52 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 420 30 0 1 {name=l53 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 200 440 200 {}
C {lab_pin.sym} 420 170 0 1 {name=l55 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 200 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPB
l=3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -400 940 -400 {}
C {lab_pin.sym} 920 -430 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l60 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 -370 0 1 {name=l61 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 940 -400 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 200 940 200 {}
C {lab_pin.sym} 920 170 0 1 {name=l63 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 880 200 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 230 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MS8
l=8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l68 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 -370 0 1 {name=l69 sig_type=std_logic lab=lv}
C {lab_pin.sym} 1240 -400 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MSE
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -400 1640 -400 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -370 0 1 {name=l73 sig_type=std_logic lab=su}
C {lab_pin.sym} 1640 -400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MS1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -200 1640 -200 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l75 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 -200 0 0 {name=l76 sig_type=std_logic lab=lv}
C {lab_pin.sym} 1620 -170 0 1 {name=l77 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1640 -200 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 200 1240 200 {}
C {lab_pin.sym} 1220 170 0 1 {name=l79 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1180 200 0 0 {name=l80 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 230 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MS2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 200 1440 200 {}
C {lab_pin.sym} 1420 170 0 1 {name=l83 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1380 200 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 200 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MS3
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 200 1640 200 {}
C {lab_pin.sym} 1620 170 0 1 {name=l87 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1580 200 0 0 {name=l88 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS5
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 200 1840 200 {}
C {lab_pin.sym} 1820 170 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 200 0 0 {name=l92 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1820 230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MS6
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 200 2040 200 {}
C {lab_pin.sym} 2020 170 0 1 {name=l95 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1980 200 0 0 {name=l96 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MS7
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 200 2240 200 {}
C {lab_pin.sym} 2220 170 0 1 {name=l99 sig_type=std_logic lab=lv}
C {lab_pin.sym} 2180 200 0 0 {name=l100 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2220 230 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 200 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 200 2440 200 {}
C {lab_pin.sym} 2420 170 0 1 {name=l103 sig_type=std_logic lab=lv}
C {lab_pin.sym} 2380 200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MIP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2220 -400 2240 -400 {}
C {lab_pin.sym} 2220 -430 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -370 0 1 {name=l109 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2240 -400 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MIN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 -200 2240 -200 {}
C {lab_pin.sym} 2220 -230 0 1 {name=l111 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 -200 0 0 {name=l112 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -170 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MDP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 -400 2840 -400 {}
C {lab_pin.sym} 2820 -430 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 -370 0 1 {name=l117 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2840 -400 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MDC
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 -400 3040 -400 {}
C {lab_pin.sym} 3020 -430 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=l120 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 -370 0 1 {name=l121 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3040 -400 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MDN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 200 2840 200 {}
C {lab_pin.sym} 2820 170 0 1 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 200 0 0 {name=l124 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 230 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 200 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MDK
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 200 3040 200 {}
C {lab_pin.sym} 3020 170 0 1 {name=l127 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2980 200 0 0 {name=l128 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 230 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MDL
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 200 3240 200 {}
C {lab_pin.sym} 3220 170 0 1 {name=l131 sig_type=std_logic lab=lv}
C {lab_pin.sym} 3180 200 0 0 {name=l132 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3220 230 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 200 0 1 {name=l134 sig_type=std_logic lab=vss}
