v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
L 4 -140 -60 -100 -60 {}
L 4 -140 -30 -100 -30 {}
L 4 -140 0 -100 0 {}
L 4 -140 30 -100 30 {}
L 4 -140 60 -100 60 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=lop dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=lon dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=v_licm dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=nb_lo dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=v_locm dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=gp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=gn dir=out}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {lop} -95 -67 0 0 0.2 0.2 {}
T {lon} -95 -37 0 0 0.2 0.2 {}
T {v_licm} -95 -7 0 0 0.2 0.2 {}
T {nb_lo} -95 23 0 0 0.2 0.2 {}
T {v_locm} -95 53 0 0 0.2 0.2 {}
T {gp} 95 -27 0 1 0.2 0.2 {}
T {gn} 95 13 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
