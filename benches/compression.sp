* kokanee-quad input 1 dB compression, four RF levels in one deck
.include ../spice/km_mixer.spice
.include trim_codes.inc

.param arf=10m

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* RF from 100 ohm, arf is the peak of each side's source
vrfp srp 0 dc 0 sin(0 {arf} 2.445G)
vrfn srn 0 dc 0 sin(0 {-arf} 2.445G)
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

* The four levels bracket the 1 dB point at every corner.
.control
set wr_singlescale
set wr_vecnames

* 20 mV differential at the source
alterparam arf = 10m
reset
op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata compression_1.txt vrf vif
destroy all

* 110 mV
alterparam arf = 55m
reset
op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata compression_2.txt vrf vif
destroy all

* 200 mV
alterparam arf = 100m
reset
op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata compression_3.txt vrf vif
destroy all

* 300 mV
alterparam arf = 150m
reset
op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata compression_4.txt vrf vif
.endc
.end
