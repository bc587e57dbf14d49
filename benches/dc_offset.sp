* kokanee-quad IF DC offset, LO running, no RF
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

.control
op
tran 10p 130n 0 10p
let vif = v(ifp,ifn)
set wr_singlescale
set wr_vecnames
wrdata dc_offset.txt vif
.endc
.end
