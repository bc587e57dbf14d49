* kokanee-quad transconductor with mismatch off, two tones, into the quad's input at balance
.param polarity=1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg
xbias vdd 0 iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias

* Two tones of 20 mV differential peak each at the sources, from 100 ohm
vrfp1 srp mp 0 sin(0 {polarity*10m} 2.460G)
vrfp2 mp 0 0 sin(0 {polarity*10m} 2.465G)
vrfn1 srn mn 0 sin(0 {-polarity*10m} 2.460G)
vrfn2 mn 0 0 sin(0 {-polarity*10m} 2.465G)
rsp srp rfp 50
rsn srn rfn 50

xgm 0 rfp rfn v_rfcm nb_tail cp cn km_gm

* The quad at balance is the Gm's load, gates on v_locm
vmp cp qp 0
vmn cn qn 0
xquad vdd 0 v_locm v_locm qp qn pb_bleed ifp ifn km_quad
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

* icm is the common-mode current that the Gm draws out of the quad
.control
set wr_singlescale
set wr_vecnames
.endc
.end
