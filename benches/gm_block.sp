* kokanee-quad transconductor alone, effective transconductance at 2.445 GHz into the quad's input

vdd vdd 0 {vdd}

* Bias: the bias block's own branches for the tail gate and v_rfcm, each fed
* from an ideal current in place of its PMOS copy. The tail gate comes from a
* wide-swing diode, so that its lower device sits at the tail's low Vds.
ibt vdd tt 280u
xrct tt nb_tail 0 rppd w=2u l=2.6u m=1 b=0
xmct nb_tail tt xt 0 sg13_lv_nmos w=75u l=0.3u ng=15
xmbt xt nb_tail 0 0 sg13_lv_nmos w=75u l=0.3u ng=15
ibr vdd v_rfcm 90u
xgr v_rfcm v_rfcm sr 0 sg13_lv_nmos w=10u l=0.13u ng=1
xrsr sr tr 0 rsil w=0.5u l=12.1u m=1 b=0
xrtr tr 0 0 rppd w=0.5u l=2.5u m=1 b=0
cdr v_rfcm 0 1p

* RF, 1 V differential from 100 ohm
vsp srp 0 dc 0 ac 0.5
vsn srn 0 dc 0 ac 0.5 180
rsp srp rfp 50
rsn srn rfn 50

xdut 0 rfp rfn v_rfcm nb_tail cp cn km_gm

* The quad's input at balance: each side's two switches in parallel, gates on a
* v_locm replica, drains at the IF level, and the bleed into the same node.
vmp cp qp 0
vmn cn qn 0
ilc vdd v_locm 40u
xsr v_locm v_locm sl 0 sg13_lv_nmos w=6u l=0.18u ng=1
xrsl sl 0 0 rppd w=0.5u l=13u m=1 b=0
cdl v_locm 0 1p
vif ifl 0 {vdd - 0.3}
xqp ifl v_locm qp 0 sg13_lv_nmos w=120u l=0.18u ng=12
xqn ifl v_locm qn 0 sg13_lv_nmos w=120u l=0.18u ng=12
ibb pb_bleed 0 80u
xpb pb_bleed pb_bleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1
xbp qp pb_bleed vdd vdd sg13_lv_pmos w=27u l=0.3u ng=9
xbn qn pb_bleed vdd vdd sg13_lv_pmos w=27u l=0.3u ng=9

.option method=gear reltol=1e-4

* The output current is taken as the difference of the two sides per volt of
* differential input at the RF pins.
.control
op
let tail_ma = 1000 * (i(vmp) + i(vmn))
let cp_v = v(cp)
print tail_ma cp_v
ac lin 1 2.445G 2.445G
let gm_ms = 1000 * mag(i(vmp) - i(vmn)) / mag(v(rfp) - v(rfn))
print gm_ms
.endc
.end
