* kokanee-quad mismatch draws of the IIP2 pair deck, read back at its operating point
.include ../spice/km_mixer.spice
.include trim_codes.inc

.param polarity=1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* Two tones of 20 mV differential peak each at the sources, from 100 ohm
vrfp1 srp mp 0 sin(0 {polarity*10m} 2.460G)
vrfp2 mp 0 0 sin(0 {polarity*10m} 2.465G)
vrfn1 srn mn 0 sin(0 {-polarity*10m} 2.460G)
vrfn2 mn 0 0 sin(0 {-polarity*10m} 2.465G)
rsp srp rfp 50
rsn srn rfn 50

* LO, 400 mV differential peak through 50 ohm a side
vlop slp 0 dc 0 sin(0 0.2 2.44G)
vlon sln 0 dc 0 sin(0 -0.2 2.44G)
rlp slp lop 50
rln sln lon 50

xdut vdd 0 iref rfp rfn lop lon ifp ifn
+ trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6 km_mixer

* IF load
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

* The circuit above is the iip2_pair deck's, line for line, so that a seed draws the same
* mismatch here as there. Each device's draws and the loads' operating point are printed.
.control
op
let m1_delvto = @n.xdut.xgm.xm1.nsg13_lv_nmos[delvto]
print m1_delvto
let m1_factuo = @n.xdut.xgm.xm1.nsg13_lv_nmos[factuo]
print m1_factuo
let m1_w = @n.xdut.xgm.xm1.nsg13_lv_nmos[w]
print m1_w
let m1_l = @n.xdut.xgm.xm1.nsg13_lv_nmos[l]
print m1_l
let m2_delvto = @n.xdut.xgm.xm2.nsg13_lv_nmos[delvto]
print m2_delvto
let m2_factuo = @n.xdut.xgm.xm2.nsg13_lv_nmos[factuo]
print m2_factuo
let m2_w = @n.xdut.xgm.xm2.nsg13_lv_nmos[w]
print m2_w
let m2_l = @n.xdut.xgm.xm2.nsg13_lv_nmos[l]
print m2_l
let m3_delvto = @n.xdut.xquad.xm3.nsg13_lv_nmos[delvto]
print m3_delvto
let m3_factuo = @n.xdut.xquad.xm3.nsg13_lv_nmos[factuo]
print m3_factuo
let m3_w = @n.xdut.xquad.xm3.nsg13_lv_nmos[w]
print m3_w
let m3_l = @n.xdut.xquad.xm3.nsg13_lv_nmos[l]
print m3_l
let m4_delvto = @n.xdut.xquad.xm4.nsg13_lv_nmos[delvto]
print m4_delvto
let m4_factuo = @n.xdut.xquad.xm4.nsg13_lv_nmos[factuo]
print m4_factuo
let m4_w = @n.xdut.xquad.xm4.nsg13_lv_nmos[w]
print m4_w
let m4_l = @n.xdut.xquad.xm4.nsg13_lv_nmos[l]
print m4_l
let m5_delvto = @n.xdut.xquad.xm5.nsg13_lv_nmos[delvto]
print m5_delvto
let m5_factuo = @n.xdut.xquad.xm5.nsg13_lv_nmos[factuo]
print m5_factuo
let m5_w = @n.xdut.xquad.xm5.nsg13_lv_nmos[w]
print m5_w
let m5_l = @n.xdut.xquad.xm5.nsg13_lv_nmos[l]
print m5_l
let m6_delvto = @n.xdut.xquad.xm6.nsg13_lv_nmos[delvto]
print m6_delvto
let m6_factuo = @n.xdut.xquad.xm6.nsg13_lv_nmos[factuo]
print m6_factuo
let m6_w = @n.xdut.xquad.xm6.nsg13_lv_nmos[w]
print m6_w
let m6_l = @n.xdut.xquad.xm6.nsg13_lv_nmos[l]
print m6_l
let m3_ids = @n.xdut.xquad.xm3.nsg13_lv_nmos[ids]
print m3_ids
let m4_ids = @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
print m4_ids
let m5_ids = @n.xdut.xquad.xm5.nsg13_lv_nmos[ids]
print m5_ids
let m6_ids = @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]
print m6_ids
let m7_delvto = @n.xdut.xlo.xm7.nsg13_lv_nmos[delvto]
print m7_delvto
let m7_factuo = @n.xdut.xlo.xm7.nsg13_lv_nmos[factuo]
print m7_factuo
let m7_w = @n.xdut.xlo.xm7.nsg13_lv_nmos[w]
print m7_w
let m7_l = @n.xdut.xlo.xm7.nsg13_lv_nmos[l]
print m7_l
let m7_ids = @n.xdut.xlo.xm7.nsg13_lv_nmos[ids]
print m7_ids
let m8_delvto = @n.xdut.xlo.xm8.nsg13_lv_nmos[delvto]
print m8_delvto
let m8_factuo = @n.xdut.xlo.xm8.nsg13_lv_nmos[factuo]
print m8_factuo
let m8_w = @n.xdut.xlo.xm8.nsg13_lv_nmos[w]
print m8_w
let m8_l = @n.xdut.xlo.xm8.nsg13_lv_nmos[l]
print m8_l
let m8_ids = @n.xdut.xlo.xm8.nsg13_lv_nmos[ids]
print m8_ids
let op_v = v(xdut.xlo.op)
let on_v = v(xdut.xlo.on)
print op_v on_v
let ifp_v = v(ifp)
let ifn_v = v(ifn)
let vdd_v = v(vdd)
print ifp_v ifn_v vdd_v
.endc
.end
