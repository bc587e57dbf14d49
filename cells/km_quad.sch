v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad with bleed and loads} -700 -540 0 0 0.4 0.4 {}
T {406 ohm at tt, the budget's load drop
(340 mV at 0.84 mA a side at tt)} -240 -250 0 0 0.2 0.2 {}
T {as XRLP} 160 -250 0 0 0.2 0.2 {}
T {1 pF IF filter in two halves, plates crossed,
so that ifp and ifn each carry one bottom
plate. 12.9 um by 25.8 um sit side by side
in the quad's width, 0.2 % above the one
25.8 um square at tt} -100 -200 0 0 0.2 0.2 {}
T {as CIFP, plates swapped} 80 -270 0 0 0.2 0.2 {}
T {error budget's choice: least gate load
whose IIP2 terms, root sum, reach +48 dBm
at the 95th percentile at both slow
corners, switch offset within half the
limit, sqrt(2) Vov inside V_LO} -400 -20 0 0 0.2 0.2 {}
T {as XM3} -180 -20 0 0 0.2 0.2 {}
T {as XM3} 20 -20 0 0 0.2 0.2 {}
T {as XM3} 220 -20 0 0 0.2 0.2 {}
T {bleeds 0.75 mA a side (0.72 mA planned),
nine 3 um fingers matched to XMPB} -400 220 0 0 0.2 0.2 {}
T {as XMBP} 20 220 0 0 0.2 0.2 {}
C {iopin.sym} -660 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -660 -430 0 1 {name=p2 lab=vss}
C {ipin.sym} -640 -380 0 0 {name=p3 lab=gp}
C {ipin.sym} -640 -350 0 0 {name=p4 lab=gn}
C {ipin.sym} -640 -320 0 0 {name=p5 lab=cp}
C {ipin.sym} -640 -290 0 0 {name=p6 lab=cn}
C {ipin.sym} -640 -260 0 0 {name=p7 lab=pb_bleed}
C {opin.sym} 560 -460 0 0 {name=p8 lab=ifp}
C {opin.sym} 560 -430 0 0 {name=p9 lab=ifn}
C {sg13g2_pr/rppd.sym} -200 -320 0 0 {name=RLP
w=4u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -290 0 1 {name=l2 sig_type=std_logic lab=ifp}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=RLN
w=4u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -290 0 1 {name=l4 sig_type=std_logic lab=ifn}
C {sg13g2_pr/cap_cmim.sym} -60 -320 0 0 {name=CIFP
model=cap_cmim
w=12.9u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} -60 -350 0 1 {name=l5 sig_type=std_logic lab=ifp}
C {lab_pin.sym} -60 -290 0 1 {name=l6 sig_type=std_logic lab=ifn}
C {sg13g2_pr/cap_cmim.sym} 60 -320 0 0 {name=CIFN
model=cap_cmim
w=12.9u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 60 -350 0 1 {name=l31 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 60 -290 0 1 {name=l32 sig_type=std_logic lab=ifp}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -90 0 0 {name=M3
l=0.18u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -320 -120 0 1 {name=l7 sig_type=std_logic lab=ifp}
C {lab_pin.sym} -360 -90 0 0 {name=l8 sig_type=std_logic lab=gp}
C {lab_pin.sym} -320 -60 0 1 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} -320 -90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -90 0 0 {name=M4
l=0.18u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 -120 0 1 {name=l11 sig_type=std_logic lab=ifn}
C {lab_pin.sym} -160 -90 0 0 {name=l12 sig_type=std_logic lab=gn}
C {lab_pin.sym} -120 -60 0 1 {name=l13 sig_type=std_logic lab=cp}
C {lab_pin.sym} -120 -90 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -90 0 0 {name=M5
l=0.18u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -120 0 1 {name=l15 sig_type=std_logic lab=ifp}
C {lab_pin.sym} 40 -90 0 0 {name=l16 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 -60 0 1 {name=l17 sig_type=std_logic lab=cn}
C {lab_pin.sym} 80 -90 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -90 0 0 {name=M6
l=0.18u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -120 0 1 {name=l19 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 240 -90 0 0 {name=l20 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 -60 0 1 {name=l21 sig_type=std_logic lab=cn}
C {lab_pin.sym} 280 -90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 150 0 0 {name=MBP
l=0.3u
w=27u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -320 180 0 1 {name=l23 sig_type=std_logic lab=cp}
C {lab_pin.sym} -360 150 0 0 {name=l24 sig_type=std_logic lab=pb_bleed}
C {lab_pin.sym} -320 120 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 150 0 0 {name=MBN
l=0.3u
w=27u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 180 0 1 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 40 150 0 0 {name=l28 sig_type=std_logic lab=pb_bleed}
C {lab_pin.sym} 80 120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l30 sig_type=std_logic lab=vdd}
