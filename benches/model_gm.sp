* kokanee-quad transconductor with its bias block, into the quad's input at balance
.param amp=20m rfac=0.5 testac=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg
xbias vdd 0 iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias

* RF from 100 ohm: AC for gm, a sine of differential peak amp at the source for compression
vsp srp 0 dc 0 ac {rfac} sin(0 {amp/2} 2.445G)
vsn srn 0 dc 0 ac {rfac} 180 sin(0 {-amp/2} 2.445G)
rsp srp rfp 50
rsn srn rfn 50

xgm 0 rfp rfn v_rfcm nb_tail cp cn km_gm

* Test current into cp, AC only, for the Gm's output impedance
itest 0 cp dc 0 ac {testac}

* The quad at balance is the Gm's load: both gates on v_locm, as the LO buffer's bias
* resistors hold them when the LO is idle.
vmp cp qp 0
vmn cn qn 0
xquad vdd 0 v_locm v_locm qp qn pb_bleed ifp ifn km_quad
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* operating point: side currents drawn by the Gm and the cp level
op
let side_a = -i(vmp)
let side_b = -i(vmn)
let cp_v = v(cp)
print side_a side_b cp_v

* gm into the quad at 2.445 GHz
ac lin 1 2.445G 2.445G
let idiff = i(vmp) - i(vmn)
let vrf = v(rfp) - v(rfn)
let gm_re = real(idiff / vrf)
let gm_im = imag(idiff / vrf)
print gm_re gm_im

* Gm output impedance: a test current into cp, RF idle
alterparam rfac = 0
alterparam testac = 1
reset
ac lin 1 2.445G 2.445G
let zo = v(cp) / (1 - i(vmp))
let zo_re = real(zo)
let zo_im = imag(zo)
print zo_re zo_im

* large signal at two levels for the Gm's third-order term
alterparam testac = 0
alterparam amp = 20m
reset
op
tran 2p 10.2n 0 2p
let idiff = i(vmp) - i(vmn)
let vrf = v(rfp,rfn)
wrdata gm_small.txt vrf idiff
destroy all

alterparam amp = 160m
reset
op
tran 2p 10.2n 0 2p
let idiff = i(vmp) - i(vmn)
let vrf = v(rfp,rfn)
wrdata gm_large.txt vrf idiff
.endc
.end
