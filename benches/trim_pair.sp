* kokanee-quad two-tone IM2 with the trim candidates at the IF, one polarity pair a step
.include ../spice/km_mixer.spice
.include trim_codes.inc
.param polarity=1 tone=20m second=2.465G rleg=1e12 cknob=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* Two tones of 2 x tone differential peak each at the sources, from 100 ohm
vrfp1 srp mp 0 sin(0 {polarity*tone} 2.460G)
vrfp2 mp 0 0 sin(0 {polarity*tone} {second})
vrfn1 srn mn 0 sin(0 {-polarity*tone} 2.460G)
vrfn2 mn 0 0 sin(0 {-polarity*tone} {second})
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

* Knob 1 as a leg from vdd onto ifp, candidate (a) as a capacitor on ifp. Both stay in the
* netlist at every step, so that each pair is solved on the same matrix.
rleg vdd ifp {rleg}
cknob ifp 0 {cknob}

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
