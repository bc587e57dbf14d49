v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer, AC-coupled onto the quad gates} -1000 -540 0 0 0.4 0.4 {}
T {0.49 pF input coupling,
62 MHz corner with XRIP} -740 -50 0 0 0.2 0.2 {}
T {as XCIP} -540 -50 0 0 0.2 0.2 {}
T {5.3 kohm bias from v_licm} -740 170 0 0 0.2 0.2 {}
T {as XRIP} -540 170 0 0 0.2 0.2 {}
T {247 ohm at tt (225 at res bcs), 3 um
wide for 0.8 % pair matching} -240 -270 0 0 0.2 0.2 {}
T {as XRLOP} 160 -270 0 0 0.2 0.2 {}
T {CML pair, eight 10 um fingers at
0.26 um, 1.5 mV pair offset, 1.63 mA
a side at tt} -280 -40 0 0 0.2 0.2 {}
T {as XM7} 120 -40 0 0 0.2 0.2 {}
T {150 fingers of 5 um copy the bias
mirror, 3.4 mA at tt} -80 180 0 0 0.2 0.2 {}
T {2 pF output coupling
to the quad gates} 460 -50 0 0 0.2 0.2 {}
T {as XCOP} 660 -50 0 0 0.2 0.2 {}
T {5.3 kohm bias from v_locm} 460 170 0 0 0.2 0.2 {}
T {as XROP} 660 170 0 0 0.2 0.2 {}
C {iopin.sym} -960 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -960 -430 0 1 {name=p2 lab=vss}
C {ipin.sym} -940 -380 0 0 {name=p3 lab=lop}
C {ipin.sym} -940 -350 0 0 {name=p4 lab=lon}
C {ipin.sym} -940 -320 0 0 {name=p5 lab=v_licm}
C {ipin.sym} -940 -290 0 0 {name=p6 lab=nb_lo}
C {ipin.sym} -940 -260 0 0 {name=p7 lab=v_locm}
C {opin.sym} 820 -460 0 0 {name=p8 lab=gp}
C {opin.sym} 820 -430 0 0 {name=p9 lab=gn}
C {sg13g2_pr/cap_cmim.sym} -700 -120 0 0 {name=CIP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} -700 -150 0 1 {name=l1 sig_type=std_logic lab=lop}
C {lab_pin.sym} -700 -90 0 1 {name=l2 sig_type=std_logic lab=ip}
C {sg13g2_pr/cap_cmim.sym} -500 -120 0 0 {name=CIN
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} -500 -150 0 1 {name=l3 sig_type=std_logic lab=lon}
C {lab_pin.sym} -500 -90 0 1 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} -700 100 0 0 {name=RIP
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -700 70 0 1 {name=l5 sig_type=std_logic lab=ip}
C {lab_pin.sym} -700 130 0 1 {name=l6 sig_type=std_logic lab=v_licm}
C {sg13g2_pr/rppd.sym} -500 100 0 0 {name=RIN
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -500 70 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} -500 130 0 1 {name=l8 sig_type=std_logic lab=v_licm}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -110 0 0 {name=M7
l=0.26u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 -140 0 1 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} -240 -110 0 0 {name=l10 sig_type=std_logic lab=ip}
C {lab_pin.sym} -200 -80 0 1 {name=l11 sig_type=std_logic lab=ls}
C {lab_pin.sym} -200 -110 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -110 0 0 {name=M8
l=0.26u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -140 0 1 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} 160 -110 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 -80 0 1 {name=l15 sig_type=std_logic lab=ls}
C {lab_pin.sym} 200 -110 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 110 0 0 {name=MTL
l=0.3u
w=750u
ng=150
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 80 0 1 {name=l17 sig_type=std_logic lab=ls}
C {lab_pin.sym} -40 110 0 0 {name=l18 sig_type=std_logic lab=nb_lo}
C {lab_pin.sym} 0 140 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 -340 0 0 {name=RLOP
w=3u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -310 0 1 {name=l22 sig_type=std_logic lab=op}
C {sg13g2_pr/rppd.sym} 200 -340 0 0 {name=RLON
w=3u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -310 0 1 {name=l24 sig_type=std_logic lab=on}
C {sg13g2_pr/cap_cmim.sym} 500 -120 0 0 {name=COP
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 500 -90 0 1 {name=l26 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=CON
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -150 0 1 {name=l27 sig_type=std_logic lab=on}
C {lab_pin.sym} 700 -90 0 1 {name=l28 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=ROP
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 70 0 1 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 130 0 1 {name=l30 sig_type=std_logic lab=v_locm}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RON
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 70 0 1 {name=l31 sig_type=std_logic lab=gn}
C {lab_pin.sym} 700 130 0 1 {name=l32 sig_type=std_logic lab=v_locm}
