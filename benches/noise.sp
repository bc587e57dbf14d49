* kokanee-quad DSB noise figure at 5 MHz IF, an estimate from .noise
.include ../spice/km_mixer.spice
.include trim_codes.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* LO swing, real buffer on the real quad, RF idle. This copy only sets V_LO and is
* not connected to the noise outputs.
irefl vdd irefl 20u
rrefl vdd irefl 1Meg
rspl rfpl 0 50
rsnl rfnl 0 50
vlop slp 0 dc 0 sin(0 0.2 2.44G)
vlon sln 0 dc 0 sin(0 -0.2 2.44G)
rlp slp lop 50
rln sln lon 50
xmix vdd 0 irefl rfpl rfnl lop lon ifpl ifnl
+ trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6 km_mixer
rifl ifpl ifnl 10k
cifpl ifpl 0 2p
cifnl ifnl 0 2p

* RF source, 50 ohm a side
vrfp srp 0 dc 0 ac 0.5
vrfn srn 0 dc 0 ac 0.5 180
rsp srp rfp 50
rsn srn rfn 50

* Gm side and quad. The gates are held by bench sources because with the LO AC-coupled
* every frozen phase would sit at the balanced point. vsp/vsn sense the current into the quad.
xbias vdd 0 iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias
xgm 0 rfp rfn v_rfcm nb_tail gcp gcn km_gm
vsp gcp cp 0
vsn gcn cn 0
xquad vdd 0 gp gn cp cn pb_bleed ifp ifn km_quad
vgp gp 0 0.8
vgn gn 0 0.8

* IF load
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

* KLU breaks .noise, so keep the sparse solver whatever the build's default.
.option method=gear reltol=1e-4 sparse

.control
* LO amplitude per gate from four whole periods after 2 ns
op
tran 5p 3.7n 0 5p
let lo_diff = v(xmix.gp) - v(xmix.gn)
meas tran lo_pp pp lo_diff from=2n to=3.639344n
let vlo = lo_pp / 4
set vlo = $&vlo
destroy all

* gate bias of the quad
op
let vlocm = v(v_locm)
set vlocm = $&vlocm
echo v_lo = $vlo > noise_lo.txt
echo v_locm = $vlocm >> noise_lo.txt
destroy all

* Gm side at the sidebands of LO harmonics 1 to 7, quad balanced. The .ac gives the
* quad's input admittance, which turns v(cp,cn) noise into switch current.
alter vgp dc = $vlocm
alter vgn dc = $vlocm
echo > noise_rf.txt
foreach f 2.435e9 2.445e9 7.315e9 7.325e9 12.195e9 12.205e9 17.075e9 17.085e9
  noise v(cp,cn) vrfp lin 1 $f $f 1
  echo block $f >> noise_rf.txt
  print all >> noise_rf.txt
  destroy all
  ac lin 1 $f $f
  print v(cp,cn) i(vsp) i(vsn) v(rfp,rfn) >> noise_rf.txt
  destroy all
end

* quad and loads at 16 frozen LO phases, and the transimpedance from the quad input to the IF
echo > noise_if.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let swing = $vlo * cos(2 * pi * $k / 16)
  let high = $vlocm + swing
  let low = $vlocm - swing
  alter vgp dc = $&high
  alter vgn dc = $&low
  noise v(ifp,ifn) vrfp lin 1 5e6 5e6 1
  echo block $k >> noise_if.txt
  print all >> noise_if.txt
  destroy all
  ac lin 1 5e6 5e6
  print v(ifp,ifn) i(vsp) i(vsn) >> noise_if.txt
  destroy all
end
.endc
.end
