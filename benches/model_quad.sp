* kokanee-quad switching quad with its loads and the LO buffer, driven by bench currents
.param side=1.5m rfi=50u ro=690 co=146f iif=20u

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

* RF current: the Gm's side current with rfi peak at 2.445 GHz, behind the Gm's output
* impedance. The resistor is AC-coupled, since the Gm's output resistance at DC is far higher.
ip sp 0 dc {side} sin({side} {rfi} 2.445G)
in sn 0 dc {side} sin({side} {-rfi} 2.445G)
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

* Differential test current into the IF at 40 MHz, for the output impedance with the LO
* running. An AC analysis would see the quad at balance, where each pair shorts ifp to ifn.
iifp 0 ifp dc 0 sin(0 {iif} 40Meg)
iifn 0 ifn dc 0 sin(0 {-iif} 40Meg)

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* switch current of a side: the bench's side current less the bleed
op
let bleed_a = abs(@n.xquad.xmbp.nsg13_lv_pmos[ids])
let bleed_b = abs(@n.xquad.xmbn.nsg13_lv_pmos[ids])
print bleed_a bleed_b

tran 10p 230n 0 10p
let irf = i(vmp) - i(vmn)
let vif = v(ifp,ifn)
let vlo = v(gp,gn)
let vpin = v(lop,lon)
let vcm = (v(ifp) + v(ifn)) / 2
wrdata quad.txt irf vif vlo vpin vcm
.endc
.end
