v {xschem version=3.4.8RC file_version=1.3
*------------------------------------------------------------
* bias.sch    constant-gm bias with start-up
*------------------------------------------------------------
* Typed out by cells/bias_sch.py; edit the size table there.
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 100 -520 0 0 {name=p1 lab=vbn}
C {iopin.sym} 100 -480 0 0 {name=p2 lab=vdd}
C {iopin.sym} 100 -440 0 0 {name=p3 lab=vss}
T {beta multiplier core} 60 -400 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP1
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -250 0 1 {name=l1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 120 -310 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -280 0 0 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 120 -280 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {l=2u for output resistance} 40 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -280 0 0 {name=MP2
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -250 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 -310 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -280 0 0 {name=l7 sig_type=std_logic lab=vp}
C {lab_pin.sym} 370 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches mp1} 290 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=MN2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 1 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} 120 -90 0 1 {name=l10 sig_type=std_logic lab=nr}
C {lab_pin.sym} 80 -120 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K=4, 8 unit fingers} 40 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -120 0 0 {name=MN1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 -150 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 -90 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 -120 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 unit fingers, 7.5 uA each} 290 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 10 0 0 {name=R1
w=1e-6
l=22.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -20 0 1 {name=l17 sig_type=std_logic lab=nr}
C {lab_pin.sym} 100 40 0 1 {name=l18 sig_type=std_logic lab=vss}
T {trimmed for 7.5 uA per finger at tt} 40 60 0 0 0.25 0.25 {}
T {start-up} 620 -400 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -280 0 0 {name=MS1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 670 -250 0 1 {name=l19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 670 -310 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 -280 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -280 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {pull-up, about 1.5 uA} 590 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -120 0 0 {name=MS4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 -150 0 1 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 670 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 -120 0 0 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} 670 -120 0 1 {name=l26 sig_type=std_logic lab=vss}
T {kick diode, unit for ms3 and ms5} 590 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MS2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -150 0 1 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 -90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -120 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {one unit finger, takes the} 840 -70 0 0 0.25 0.25 {}
T {pull-up current once vbn is up} 840 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -120 0 0 {name=MS3
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 -150 0 1 {name=l31 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1170 -90 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 -120 0 0 {name=l33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1170 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
T {injector, 20x ms4} 1090 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MS5
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -150 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -90 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -120 0 0 {name=l37 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {hold-off sink, 8x ms4} 1340 -70 0 0 0.25 0.25 {}
T {ms5 holds vbn at zero while the core is off, because leakage alone starts the bare} 590 10 0 0 0.25 0.25 {}
T {core within microseconds at most corners. It sinks 8x and ms3 injects 20x the kick current.} 590 30 0 0 0.25 0.25 {}
