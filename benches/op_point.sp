* kokanee-quad operating point of each block at balance, and V_LO from a short transient
.include ../spice/km_mixer.spice
.include trim_codes.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* RF source idle, 50 ohm a side
rsp rfp 0 50
rsn rfn 0 50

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

* The LO is AC-coupled onto the quad gates, so the DC operating point is the balanced one.
.control
op

* block currents
let tail_ua = 1e6 * @n.xdut.xgm.xmt.nsg13_lv_nmos[ids]
let lo_tail_ua = 1e6 * @n.xdut.xlo.xmtl.nsg13_lv_nmos[ids]
let idd_balance_ma = -1e3 * i(vdd)

* replica levels and the quad sources
let v_rfcm = v(xdut.v_rfcm)
let v_licm = v(xdut.v_licm)
let v_locm = v(xdut.v_locm)
let v_cp = v(xdut.cp)

* tail, Gm pair device and quad switch
let tail_vds = @n.xdut.xgm.xmt.nsg13_lv_nmos[vds]
let tail_vdsat = @n.xdut.xgm.xmt.nsg13_lv_nmos[vdss]
let gm_vds = @n.xdut.xgm.xm1.nsg13_lv_nmos[vds]
let gm_vdsat = @n.xdut.xgm.xm1.nsg13_lv_nmos[vdss]
let switch_vds = @n.xdut.xquad.xm3.nsg13_lv_nmos[vds]
let switch_vdsat = @n.xdut.xquad.xm3.nsg13_lv_nmos[vdss]

print tail_ua lo_tail_ua idd_balance_ma
print v_rfcm v_licm v_locm v_cp
print tail_vds tail_vdsat gm_vds gm_vdsat switch_vds switch_vdsat
destroy all

* LO at the quad gates and the supply current with the LO running
tran 10p 5.3n 0 10p
let vlo = v(xdut.gp,xdut.gn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata op_point_lo.txt vlo idd
.endc
.end
