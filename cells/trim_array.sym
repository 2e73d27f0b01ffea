v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------
* trim_array.sym
* Penlow 3-bit binary MIM capacitor trim array
*------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=b0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=b2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {top} 5 -55 0 0 0.2 0.2 {}
T {b0} -55 -37.5 0 0 0.2 0.2 {}
T {b1} -55 -7.5 0 0 0.2 0.2 {}
T {b2} -55 22.5 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} 65 -80 0 0 0.25 0.25 {}
T {@name} 65 62.5 0 0 0.25 0.25 {}
