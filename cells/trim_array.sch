v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------
* trim_array.sch
* Penlow 3-bit binary MIM capacitor trim array
*------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -330 0 0 {name=p1 lab=top}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=b2}
C {iopin.sym} -420 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C0
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -230 1 0 {name=l_top0 sig_type=std_logic lab=top}
N 0 -170 0 -140 {lab=bottom0}
C {lab_wire.sym} 0 -155 0 0 {name=l_bottom0 sig_type=std_logic lab=bottom0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -110 0 0 {name=M0
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -40 -110 0 0 {name=l_gate0 sig_type=std_logic lab=b0}
C {lab_pin.sym} 0 -110 2 0 {name=l_body0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -80 3 0 {name=l_source0 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -230 1 0 {name=l_top1 sig_type=std_logic lab=top}
N 200 -170 200 -140 {lab=bottom1}
C {lab_wire.sym} 200 -155 0 0 {name=l_bottom1 sig_type=std_logic lab=bottom1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -110 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 -110 0 0 {name=l_gate1 sig_type=std_logic lab=b1}
C {lab_pin.sym} 200 -110 2 0 {name=l_body1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -80 3 0 {name=l_source1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -230 1 0 {name=l_top2 sig_type=std_logic lab=top}
N 400 -170 400 -140 {lab=bottom2}
C {lab_wire.sym} 400 -155 0 0 {name=l_bottom2 sig_type=std_logic lab=bottom2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -110 0 0 {name=M2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 -110 0 0 {name=l_gate2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 -110 2 0 {name=l_body2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -80 3 0 {name=l_source2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C3
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -230 1 0 {name=l_top3 sig_type=std_logic lab=top}
N 600 -170 600 -140 {lab=bottom3}
C {lab_wire.sym} 600 -155 0 0 {name=l_bottom3 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -110 0 0 {name=M3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 -110 0 0 {name=l_gate3 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 -110 2 0 {name=l_body3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -80 3 0 {name=l_source3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C4
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -230 1 0 {name=l_top4 sig_type=std_logic lab=top}
N 800 -170 800 -140 {lab=bottom4}
C {lab_wire.sym} 800 -155 0 0 {name=l_bottom4 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -110 0 0 {name=M4
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 760 -110 0 0 {name=l_gate4 sig_type=std_logic lab=b2}
C {lab_pin.sym} 800 -110 2 0 {name=l_body4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -80 3 0 {name=l_source4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C5
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -230 1 0 {name=l_top5 sig_type=std_logic lab=top}
N 1000 -170 1000 -140 {lab=bottom5}
C {lab_wire.sym} 1000 -155 0 0 {name=l_bottom5 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -110 0 0 {name=M5
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 960 -110 0 0 {name=l_gate5 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1000 -110 2 0 {name=l_body5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -80 3 0 {name=l_source5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C6
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -230 1 0 {name=l_top6 sig_type=std_logic lab=top}
N 1200 -170 1200 -140 {lab=bottom6}
C {lab_wire.sym} 1200 -155 0 0 {name=l_bottom6 sig_type=std_logic lab=bottom6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -110 0 0 {name=M6
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 -110 0 0 {name=l_gate6 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1200 -110 2 0 {name=l_body6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -80 3 0 {name=l_source6 sig_type=std_logic lab=vss}
T {bit b0 (1 unit)} -40 -300 0 0 0.3 0.3 {}
T {bit b1 (2 units)} 160 -300 0 0 0.3 0.3 {}
T {bit b2 (4 units)} 560 -300 0 0 0.3 0.3 {}
T {Unit cap 10.9 x 10.9 um is 180 fF at tt, 0.09 of C2
(1.5 fF/um2 plus 40 aF/um edge).} -420 -160 0 0 0.2 0.2 {}
T {Switch w=2u ng=2 l=0.13u per unit keeps
Ron*C*2pi*40MHz near 0.02 at slow and the
off residual under 1% of the unit.
Two fingers share one drain, which halves
the bottom plate junction.} -420 -60 0 0 0.2 0.2 {}
T {One switch per unit keeps Ron*C equal over the bits.} -420 40 0 0 0.2 0.2 {}
