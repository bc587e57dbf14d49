v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror and replica levels} -760 -700 0 0 0.4 0.4 {}
T {9.9 kohm, 0.2 V of cascode lift,
so the long mirror devices sit at
about 0.15 V Vds, out of triode} -660 -330 0 0 0.2 0.2 {}
T {reference cascode} -660 -80 0 0 0.2 0.2 {}
T {the unit, four 5 um fingers at
1.2 um (20.7 uA). The long gate keeps
each copy within 1 % of the reference} -660 170 0 0 0.2 0.2 {}
T {0.6 pF RF decoupling} -420 420 0 0 0.2 0.2 {}
T {as XCFT} -420 670 0 0 0.2 0.2 {}
T {as XMC0} -440 -80 0 0 0.2 0.2 {}
T {four units, 82 uA into XMPB} -440 170 0 0 0.2 0.2 {}
T {one 3 um finger, a ninth of XMBP} -440 -330 0 0 0.2 0.2 {}
T {four times XMC0} -220 -80 0 0 0.2 0.2 {}
T {four units, 86 uA into XMPF} -220 170 0 0 0.2 0.2 {}
T {PMOS reference, eight 5 um fingers,
so each copy finger carries 10.7 uA} -220 -330 0 0 0.2 0.2 {}
T {four fingers, 41 uA} 0 -330 0 0 0.2 0.2 {}
T {a tenth of a quad switch at
half the side current,
v_locm 0.76 V at tt} 0 -80 0 0 0.2 0.2 {}
T {6.7 kohm, 0.28 V under the
switch replica (cp sits near
0.31 V in the mixer)} 20 170 0 0 0.2 0.2 {}
T {0.6 pF decoupling} 680 -80 0 0 0.2 0.2 {}
T {nine fingers, 97 uA} 220 -330 0 0 0.2 0.2 {}
T {one XM1 finger of 10 um at
its 9.7 uA/um, v_rfcm 0.67 V} 220 -80 0 0 0.2 0.2 {}
T {181 ohm rsil, XRS1 times 16} 240 170 0 0 0.2 0.2 {}
T {1.4 kohm, 137 mV replica
of the Gm tail Vds} 240 420 0 0 0.2 0.2 {}
T {as XCDL} 680 170 0 0 0.2 0.2 {}
T {eight fingers, 83 uA} 440 -330 0 0 0.2 0.2 {}
T {a twentieth of XM7 (1.63 mA
a side), v_licm 0.68 V at tt} 440 -80 0 0 0.2 0.2 {}
T {1.7 kohm, 138 mV replica
of the LO tail Vds} 460 170 0 0 0.2 0.2 {}
T {as XCDL} 680 420 0 0 0.2 0.2 {}
T {28 fingers, 280 uA, near a
tenth of the Gm tail} -660 830 0 0 0.2 0.2 {}
T {340 ohm, lifts xt to the
Gm tail Vds (0.11 V)} -540 1000 0 0 0.2 0.2 {}
T {cascode diode of 15 units: a
low impedance at baseband keeps
the tail gate quiet at the IM2
frequency} -540 1220 0 0 0.2 0.2 {}
T {32 fingers, about 320 uA, a tenth
of the LO tail: the longer LO pair
needs 3.7 mA for its swing} -220 830 0 0 0.2 0.2 {}
T {440 ohm, lifts xu to the
LO tail Vds (0.15 V)} -100 1000 0 0 0.2 0.2 {}
T {as XMCT and XMBT, its own
branch so the LO tail does
not stir nb} -100 1220 0 0 0.2 0.2 {}
C {iopin.sym} -720 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} -720 -590 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=iref}
C {opin.sym} 900 -620 0 0 {name=p4 lab=nb_tail}
C {opin.sym} 900 -590 0 0 {name=p5 lab=nb_lo}
C {opin.sym} 900 -560 0 0 {name=p6 lab=pb_bleed}
C {opin.sym} 900 -530 0 0 {name=p7 lab=v_rfcm}
C {opin.sym} 900 -500 0 0 {name=p8 lab=v_licm}
C {opin.sym} 900 -470 0 0 {name=p9 lab=v_locm}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=RC
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 -430 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -600 -370 0 1 {name=l2 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=MC0
l=0.3u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -180 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -620 -150 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} -580 -120 0 1 {name=l5 sig_type=std_logic lab=x0}
C {lab_pin.sym} -580 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MB0
l=1.2u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 70 0 1 {name=l7 sig_type=std_logic lab=x0}
C {lab_pin.sym} -620 100 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} -580 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -380 350 0 0 {name=CFT
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} -380 320 0 1 {name=l13 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} -380 380 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -380 600 0 0 {name=CFL
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} -380 570 0 1 {name=l17 sig_type=std_logic lab=nb_lo}
C {lab_pin.sym} -380 630 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -150 0 0 {name=MC1
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 -180 0 1 {name=l19 sig_type=std_logic lab=pb_bleed}
C {lab_pin.sym} -400 -150 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} -360 -120 0 1 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} -360 -150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=MB1
l=1.2u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 70 0 1 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} -400 100 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} -360 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -400 0 0 {name=MPB
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 -370 0 1 {name=l27 sig_type=std_logic lab=pb_bleed}
C {lab_pin.sym} -400 -400 0 0 {name=l28 sig_type=std_logic lab=pb_bleed}
C {lab_pin.sym} -360 -430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -400 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -150 0 0 {name=MC2
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -180 0 1 {name=l31 sig_type=std_logic lab=pf}
C {lab_pin.sym} -180 -150 0 0 {name=l32 sig_type=std_logic lab=iref}
C {lab_pin.sym} -140 -120 0 1 {name=l33 sig_type=std_logic lab=x2}
C {lab_pin.sym} -140 -150 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=MB2
l=1.2u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 70 0 1 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} -180 100 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} -140 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 100 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MPF
l=0.3u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -370 0 1 {name=l39 sig_type=std_logic lab=pf}
C {lab_pin.sym} -180 -400 0 0 {name=l40 sig_type=std_logic lab=pf}
C {lab_pin.sym} -140 -430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -400 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=MPL
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -370 0 1 {name=l43 sig_type=std_logic lab=v_locm}
C {lab_pin.sym} 40 -400 0 0 {name=l44 sig_type=std_logic lab=pf}
C {lab_pin.sym} 80 -430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -150 0 0 {name=MSR
l=0.18u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -180 0 1 {name=l47 sig_type=std_logic lab=v_locm}
C {lab_pin.sym} 40 -150 0 0 {name=l48 sig_type=std_logic lab=v_locm}
C {lab_pin.sym} 80 -120 0 1 {name=l49 sig_type=std_logic lab=sl}
C {lab_pin.sym} 80 -150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=RSL
w=0.5u
l=13u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 70 0 1 {name=l51 sig_type=std_logic lab=sl}
C {lab_pin.sym} 60 130 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -150 0 0 {name=CDL
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 -180 0 1 {name=l53 sig_type=std_logic lab=v_locm}
C {lab_pin.sym} 720 -120 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -400 0 0 {name=MPR
l=0.3u
w=45u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -370 0 1 {name=l55 sig_type=std_logic lab=v_rfcm}
C {lab_pin.sym} 260 -400 0 0 {name=l56 sig_type=std_logic lab=pf}
C {lab_pin.sym} 300 -430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=MGR
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -180 0 1 {name=l59 sig_type=std_logic lab=v_rfcm}
C {lab_pin.sym} 260 -150 0 0 {name=l60 sig_type=std_logic lab=v_rfcm}
C {lab_pin.sym} 300 -120 0 1 {name=l61 sig_type=std_logic lab=sr}
C {lab_pin.sym} 300 -150 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 280 100 0 0 {name=RSR
w=0.5u
l=12.1u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 70 0 1 {name=l63 sig_type=std_logic lab=sr}
C {lab_pin.sym} 280 130 0 1 {name=l64 sig_type=std_logic lab=tr}
C {sg13g2_pr/rppd.sym} 280 350 0 0 {name=RTR
w=0.5u
l=2.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 320 0 1 {name=l65 sig_type=std_logic lab=tr}
C {lab_pin.sym} 280 380 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=CDR
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l67 sig_type=std_logic lab=v_rfcm}
C {lab_pin.sym} 720 130 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPI
l=0.3u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -370 0 1 {name=l69 sig_type=std_logic lab=v_licm}
C {lab_pin.sym} 480 -400 0 0 {name=l70 sig_type=std_logic lab=pf}
C {lab_pin.sym} 520 -430 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MCR
l=0.26u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 1 {name=l73 sig_type=std_logic lab=v_licm}
C {lab_pin.sym} 480 -150 0 0 {name=l74 sig_type=std_logic lab=v_licm}
C {lab_pin.sym} 520 -120 0 1 {name=l75 sig_type=std_logic lab=si}
C {lab_pin.sym} 520 -150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RSI
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 70 0 1 {name=l77 sig_type=std_logic lab=si}
C {lab_pin.sym} 500 130 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 350 0 0 {name=CDI
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 320 0 1 {name=l79 sig_type=std_logic lab=v_licm}
C {lab_pin.sym} 720 380 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MPT
l=0.3u
w=140u
ng=28
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 930 0 1 {name=l81 sig_type=std_logic lab=tt}
C {lab_pin.sym} -620 900 0 0 {name=l82 sig_type=std_logic lab=pf}
C {lab_pin.sym} -580 870 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -580 1030 0 0 {name=RCT
w=2u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -580 1000 0 1 {name=l85 sig_type=std_logic lab=tt}
C {lab_pin.sym} -580 1060 0 1 {name=l86 sig_type=std_logic lab=nb_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1180 0 0 {name=MCT
l=0.3u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 1150 0 1 {name=l87 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} -620 1180 0 0 {name=l88 sig_type=std_logic lab=tt}
C {lab_pin.sym} -580 1210 0 1 {name=l89 sig_type=std_logic lab=xt}
C {lab_pin.sym} -580 1180 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1330 0 0 {name=MBT
l=0.3u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 1300 0 1 {name=l91 sig_type=std_logic lab=xt}
C {lab_pin.sym} -620 1330 0 0 {name=l92 sig_type=std_logic lab=nb_tail}
C {lab_pin.sym} -580 1360 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1330 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 900 0 0 {name=MPU
l=0.3u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 930 0 1 {name=l95 sig_type=std_logic lab=tu}
C {lab_pin.sym} -180 900 0 0 {name=l96 sig_type=std_logic lab=pf}
C {lab_pin.sym} -140 870 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 900 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -140 1030 0 0 {name=RCU
w=2u
l=3.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -140 1000 0 1 {name=l99 sig_type=std_logic lab=tu}
C {lab_pin.sym} -140 1060 0 1 {name=l100 sig_type=std_logic lab=nb_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1180 0 0 {name=MCU
l=0.3u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 1150 0 1 {name=l101 sig_type=std_logic lab=nb_lo}
C {lab_pin.sym} -180 1180 0 0 {name=l102 sig_type=std_logic lab=tu}
C {lab_pin.sym} -140 1210 0 1 {name=l103 sig_type=std_logic lab=xu}
C {lab_pin.sym} -140 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1330 0 0 {name=MBU
l=0.3u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 1300 0 1 {name=l105 sig_type=std_logic lab=xu}
C {lab_pin.sym} -180 1330 0 0 {name=l106 sig_type=std_logic lab=nb_lo}
C {lab_pin.sym} -140 1360 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
