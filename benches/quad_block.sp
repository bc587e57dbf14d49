* kokanee-quad switching quad alone, RF current at cp/cn to IF voltage across the load

vdd vdd 0 {vdd}

* Bias: the bias block's bleed and v_locm branches, fed from ideal currents
ibb pb_bleed 0 80u
xpb pb_bleed pb_bleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1
ilc vdd v_locm 40u
xsr v_locm v_locm sl 0 sg13_lv_nmos w=6u l=0.18u ng=1
xrsl sl 0 0 rppd w=0.5u l=13u m=1 b=0
cdl v_locm 0 10p

* LO, 0.3 V peak a gate around v_locm, through the LO buffer's load resistance
vlop lgp v_locm dc 0 sin(0 0.3 2.44G)
vlon lgn v_locm dc 0 sin(0 -0.3 2.44G)
rlp lgp gp 150
rln lgn gn 150

* RF current: the Gm's 1.5 mA a side with 50 uA peak of RF, behind the Gm's
* output at 2.445 GHz (690 ohm and 146 fF at tt, measured once on the gm_block
* circuit with the RF sources idle and a test current into cp). The
* resistor is AC-coupled, since the Gm's output resistance at DC is far higher.
ip sp 0 dc 1.5m sin(1.5m 50u 2.445G)
in sn 0 dc 1.5m sin(1.5m -50u 2.445G)
rop sp bp 690
ron sn bn 690
cbp bp 0 10p
cbn bn 0 10p
cop sp 0 146f
con sn 0 146f
vmp cp sp 0
vmn cn sn 0

xdut vdd 0 gp gn cp cn pb_bleed ifp ifn km_quad

* IF load
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

* irf is the RF current drawn out of the quad's sources, difference of the two sides
.control
op
tran 10p 230n 0 10p
let irf = i(vmp) - i(vmn)
let vif = v(ifp,ifn)
set wr_singlescale
set wr_vecnames
wrdata quad_block.txt irf vif
.endc
.end
