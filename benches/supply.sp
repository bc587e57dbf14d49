* kokanee-quad supply current, LO running, RF at 10 mV
.include ../spice/km_mixer.spice
.include trim_codes.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* RF, 10 mV differential peak from 100 ohm
vrfp srp 0 dc 0 sin(0 5m 2.445G)
vrfn srn 0 dc 0 sin(0 -5m 2.445G)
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

* The mean runs over 244 whole LO periods. The reference current is drawn from vdd too.
.control
op
tran 10p 130n 0 10p
meas tran idd_avg avg i(vdd) from=30n to=130n
let idd_ma = -1000 * idd_avg
print idd_ma
.endc
.end
