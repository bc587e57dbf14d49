v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 0 -170 0 -130 {}
L 4 0 130 0 170 {}
L 4 -140 0 -100 0 {}
L 4 100 -100 140 -100 {}
L 4 100 -60 140 -60 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
L 4 100 60 140 60 {}
L 4 100 100 140 100 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=nb_tail dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=nb_lo dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=pb_bleed dir=out}
B 5 137.5 17.5 142.5 22.5 {name=v_rfcm dir=out}
B 5 137.5 57.5 142.5 62.5 {name=v_licm dir=out}
B 5 137.5 97.5 142.5 102.5 {name=v_locm dir=out}
T {vdd} 5 -125 0 0 0.2 0.2 {}
T {vss} 5 110 0 0 0.2 0.2 {}
T {iref} -95 -7 0 0 0.2 0.2 {}
T {nb_tail} 95 -107 0 1 0.2 0.2 {}
T {nb_lo} 95 -67 0 1 0.2 0.2 {}
T {pb_bleed} 95 -27 0 1 0.2 0.2 {}
T {v_rfcm} 95 13 0 1 0.2 0.2 {}
T {v_licm} 95 53 0 1 0.2 0.2 {}
T {v_locm} 95 93 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
