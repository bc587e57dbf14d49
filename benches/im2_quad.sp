* kokanee-quad switching quad with mismatch off, driven by bench currents, for IM2 coefficients
.param side=1.5m ro=690 co=146f icm=0 itone=0 polarity=1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg
xbias vdd 0 iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias

* LO, 400 mV differential peak through 50 ohm a side, buffered onto the quad gates
vlop slp 0 dc 0 sin(0 0.2 2.44G)
vlon sln 0 dc 0 sin(0 -0.2 2.44G)
rlp slp lop 50
rln sln lon 50
xlo vdd 0 lop lon v_licm nb_lo v_locm gp gn km_lobuf

* The Gm's side current behind its output impedance, a 5 MHz common-mode current of peak
* icm, and two RF tones of peak itone a side, each drawn out of the quad's sources
ip sp 0 dc {side}
in sn 0 dc {side}
icmp sp 0 dc 0 sin(0 {polarity*icm} 5Meg)
icmn sn 0 dc 0 sin(0 {polarity*icm} 5Meg)
itp1 sp 0 dc 0 sin(0 {polarity*itone} 2.460G)
itp2 sp 0 dc 0 sin(0 {polarity*itone} 2.465G)
itn1 sn 0 dc 0 sin(0 {-polarity*itone} 2.460G)
itn2 sn 0 dc 0 sin(0 {-polarity*itone} 2.465G)
rop sp bp {ro}
ron sn bn {ro}
cbp bp 0 10p
cbn bn 0 10p
cop sp 0 {co}
con sn 0 {co}
vmp cp sp 0
vmn cn sn 0

xquad vdd 0 gp gn cp cn pb_bleed ifp ifn km_quad

* IF load
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
.endc
.end
