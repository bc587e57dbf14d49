* kokanee-quad two-tone IM2 of the whole mixer with mismatch off, one device stepped at a time
.include ../spice/km_mixer.spice
.include trim_codes.inc
.param polarity=1 tone=10m

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* Two tones of 2 x tone differential peak each at the sources, from 100 ohm
vrfp1 srp mp 0 sin(0 {polarity*tone} 2.460G)
vrfp2 mp 0 0 sin(0 {polarity*tone} 2.465G)
vrfn1 srn mn 0 sin(0 {-polarity*tone} 2.460G)
vrfn2 mn 0 0 sin(0 {-polarity*tone} 2.465G)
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

* The switch currents give the load current for the offset step's known answer. They are
* saved here, because reset drops a save command given in .control.
.save all @n.xdut.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
.endc
.end
