v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 80 0 120 {}
L 4 -140 -50 -100 -50 {}
L 4 -140 -20 -100 -20 {}
L 4 -140 20 -100 20 {}
L 4 -140 50 -100 50 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=rfp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rfn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=v_rfcm dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=nb_tail dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=cp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=cn dir=out}
T {vss} 5 60 0 0 0.2 0.2 {}
T {rfp} -95 -57 0 0 0.2 0.2 {}
T {rfn} -95 -27 0 0 0.2 0.2 {}
T {v_rfcm} -95 13 0 0 0.2 0.2 {}
T {nb_tail} -95 43 0 0 0.2 0.2 {}
T {cp} 95 -27 0 1 0.2 0.2 {}
T {cn} 95 13 0 1 0.2 0.2 {}
T {@symname} -35 -15 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
