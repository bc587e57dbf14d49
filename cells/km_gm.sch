v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF transconductor} -760 -520 0 0 0.4 0.4 {}
T {3 pF per side, small loss against
the Gm input capacitance} -340 -240 0 0 0.2 0.2 {}
T {5.3 kohm gate bias from v_rfcm} -140 -240 0 0 0.2 0.2 {}
T {as XRB1} 60 -240 0 0 0.2 0.2 {}
T {as XCC1} 260 -240 0 0 0.2 0.2 {}
T {16 fingers of 10 um because the kit's
models go wrong above 10 um a finger.
1.56 mA a side at tt} -380 10 0 0 0.2 0.2 {}
T {as XM1} 220 10 0 0 0.2 0.2 {}
T {about 11.5 ohm, cut from 26 ohm because
each device adds about 13 ohm of its own
source resistance} -340 220 0 0 0.2 0.2 {}
T {as XRS1} 260 220 0 0 0.2 0.2 {}
T {150 fingers of 5 um copy the bias
mirror for a 3.1 mA tail} -80 450 0 0 0.2 0.2 {}
C {iopin.sym} -720 -440 0 1 {name=p1 lab=vss}
C {ipin.sym} -700 -400 0 0 {name=p2 lab=rfp}
C {ipin.sym} -700 -370 0 0 {name=p3 lab=rfn}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=v_rfcm}
C {ipin.sym} -700 -310 0 0 {name=p5 lab=nb_tail}
C {opin.sym} 620 -440 0 0 {name=p6 lab=cp}
C {opin.sym} 620 -410 0 0 {name=p7 lab=cn}
C {sg13g2_pr/cap_cmim.sym} -300 -310 0 0 {name=CC1
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} -300 -340 0 1 {name=l1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -300 -280 0 1 {name=l2 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 300 -310 0 0 {name=CC2
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -340 0 1 {name=l3 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 -280 0 1 {name=l4 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} -100 -310 0 0 {name=RB1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -340 0 1 {name=l5 sig_type=std_logic lab=g1}
C {lab_pin.sym} -100 -280 0 1 {name=l6 sig_type=std_logic lab=v_rfcm}
C {sg13g2_pr/rppd.sym} 100 -310 0 0 {name=RB2
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -340 0 1 {name=l7 sig_type=std_logic lab=g2}
C {lab_pin.sym} 100 -280 0 1 {name=l8 sig_type=std_logic lab=v_rfcm}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -70 0 0 {name=M1
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -300 -100 0 1 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} -340 -70 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} -300 -40 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} -300 -70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -70 0 0 {name=M2
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -100 0 1 {name=l13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 260 -70 0 0 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 300 -40 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 -70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} -300 150 0 0 {name=RS1
w=2u
l=2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 120 0 1 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} -300 180 0 1 {name=l18 sig_type=std_logic lab=tail}
C {sg13g2_pr/rsil.sym} 300 150 0 0 {name=RS2
w=2u
l=2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 120 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 180 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 370 0 0 {name=MT
l=0.3u
w=750u
ng=150
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 340 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 370 0 0 {name=l22 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} 0 400 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 370 0 1 {name=l24 sig_type=std_logic lab=vss}
