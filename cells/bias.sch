v {xschem version=3.4.8RC file_version=1.3
*------------------------------------------------------------
* bias.sch    constant-gm bias with start-up
*------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Constant-gm bias with start-up} -100 -720 0 0 0.6 0.6 {}
T {MS5 holds vbn at zero while the core is off, because leakage alone starts the bare core
within microseconds at most corners. It sinks 8x and MS3 injects 20x the kick current.} -100 -640 0 0 0.3 0.3 {}
T {beta multiplier core} -40 -520 0 0 0.4 0.4 {}
T {start-up} 590 -520 0 0 0.4 0.4 {}
T {l=2u for output
resistance} 90 -285 0 1 0.2 0.2 {}
T {matches MP1} 410 -285 0 0 0.2 0.2 {}
T {K=4, 8 unit fingers} 90 -45 0 1 0.2 0.2 {}
T {2 unit fingers,
7.5 uA each} 410 -45 0 0 0.2 0.2 {}
T {trimmed for 7.5 uA
per finger at tt} 85 90 0 1 0.2 0.2 {}
T {pull-up, about 1.5 uA} 880 -285 0 0 0.2 0.2 {}
T {kick diode, unit
for MS3 and MS5} 880 -45 0 0 0.2 0.2 {}
T {one unit finger, takes
the pull-up current
once vbn is up} 1100 -45 0 0 0.2 0.2 {}
T {injector, 20x MS4} 640 -45 0 1 0.2 0.2 {}
T {hold-off sink, 8x MS4} 1320 -45 0 0 0.2 0.2 {}
N 100 -320 40 -320 {}
N 400 -320 460 -320 {}
N 100 -80 40 -80 {}
N 400 -80 460 -80 {}
N 870 -320 930 -320 {}
N 870 -80 930 -80 {}
N 1090 -80 1150 -80 {}
N 650 -80 590 -80 {}
N 1310 -80 1370 -80 {}
N -100 -440 870 -440 {}
N -100 140 1310 140 {}
N 100 -440 100 -350 {}
N 400 -440 400 -350 {}
N 870 -440 870 -350 {}
N 100 -290 100 -110 {}
N 400 -290 400 -110 {}
N 140 -320 360 -320 {}
N 200 -320 200 -180 {}
N 200 -180 100 -180 {}
N 140 -80 360 -80 {}
N 300 -80 300 -180 {}
N 300 -180 400 -180 {}
N 100 -50 100 0 {}
N 100 60 100 140 {}
N 400 -50 400 140 {}
N 400 -180 1480 -180 {}
N 650 -110 650 -400 {}
N 650 -400 250 -400 {}
N 250 -400 250 -320 {}
N 690 -80 830 -80 {}
N 770 -80 770 -230 {}
N 770 -230 870 -230 {}
N 870 -290 870 -110 {}
N 870 -230 1210 -230 {}
N 1210 -230 1210 -80 {}
N 1210 -80 1270 -80 {}
N 1090 -110 1090 -230 {}
N 1050 -80 1010 -80 {}
N 1010 -80 1010 -180 {}
N 1310 -110 1310 -180 {}
N 650 -50 650 140 {}
N 870 -50 870 140 {}
N 1090 -50 1090 140 {}
N 1310 -50 1310 140 {}
C {opin.sym} 1480 -180 0 0 {name=p1 lab=vbn}
C {iopin.sym} -100 -440 0 1 {name=p2 lab=vdd}
C {iopin.sym} -100 140 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 1 {name=MP1
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -320 0 0 {name=MP2
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -80 0 1 {name=MN2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -80 0 0 {name=MN1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 100 30 0 1 {name=R1
w=1e-6
l=22.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -320 0 0 {name=MS1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -80 0 0 {name=MS4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 -80 0 0 {name=MS2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 -80 0 1 {name=MS3
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -80 0 0 {name=MS5
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -320 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 -320 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 -80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 -80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 -80 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 -80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -220 0 0 {name=l10 sig_type=std_logic lab=vp}
C {lab_pin.sym} 100 -20 0 0 {name=l11 sig_type=std_logic lab=nr}
C {lab_pin.sym} 830 -320 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -260 0 1 {name=l13 sig_type=std_logic lab=kick}
