* kokanee-quad mixer top level
* ports: vdd vss iref rfp rfn lop lon ifp ifn

.subckt km_mixer vdd vss iref rfp rfn lop lon ifp ifn

* bias mirror and replica levels
xbias vdd vss iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias

* transconductor
xgm vss rfp rfn v_rfcm nb_tail cp cn km_gm

* switching quad with loads
xquad vdd vss gp gn cp cn pb_bleed ifp ifn km_quad

* LO buffer, AC-coupled onto the quad gates
xlo vdd vss lop lon v_licm nb_lo v_locm gp gn km_lobuf

.ends km_mixer
