v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @ldeg=19.31u @symname ldeg=@ldeg"
template="name=x1 ldeg=19.31u"
extra="ldeg"
}
V {}
S {}
E {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -47 {}
L 4 -20 47 -20 80 {}
L 4 20 -80 20 -23 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=vbn dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {+} -52 -50 0 0 0.3 0.3 {}
T {-} -52 30 0 0 0.3 0.3 {}
T {inp} -75 -60 0 0 0.2 0.2 {}
T {inn} -75 45 0 0 0.2 0.2 {}
T {out} 65 -20 0 0 0.2 0.2 {}
T {vbn} 25 -95 0 0 0.2 0.2 {}
T {vdd} -45 -95 0 0 0.2 0.2 {}
T {vss} -45 85 0 0 0.2 0.2 {}
T {@name} 30 30 0 0 0.25 0.25 {}
T {ldeg=@ldeg} 30 50 0 0 0.2 0.2 {}
