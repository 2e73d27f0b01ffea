v {xschem version=3.4.8RC file_version=1.3
*------------------------------------------------------------
* bias.sym    cascoded constant-gm bias symbol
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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {en} -55 -5 0 0 0.2 0.2 {}
T {vbn} 55 -5 0 1 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {vss} 5 22 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
