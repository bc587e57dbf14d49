* kokanee-quad two-tone IM2 at 5 MHz, RF as drawn and reversed in one run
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

* Both polarities run in one ngspice session, so they share one mismatch draw.
.control
set wr_singlescale
set wr_vecnames

op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata iip2_pos.txt vrf vif

alterparam polarity = -1
reset
op
tran 10p 230n 0 10p
let vrf = v(rfp,rfn)
let vif = v(ifp,ifn)
wrdata iip2_neg.txt vrf vif
.endc
.end
