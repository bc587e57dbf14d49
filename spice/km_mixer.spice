* kokanee-quad mixer top level
* ports: vdd vss iref rfp rfn lop lon ifp ifn trim_load0..6 trim_phase0..6

.subckt km_mixer vdd vss iref rfp rfn lop lon ifp ifn
+ trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6

* bias mirror and replica levels
xbias vdd vss iref nb_tail nb_lo pb_bleed v_rfcm v_licm v_locm km_bias

* transconductor
xgm vss rfp rfn v_rfcm nb_tail cp cn km_gm

* switching quad with loads
xquad vdd vss gp gn cp cn pb_bleed ifp ifn km_quad

* LO buffer, AC-coupled onto the quad gates
xlo vdd vss lop lon v_licm nb_lo v_locm gp gn km_lobuf

* Load trim beside the loads. It stays the last instance, so that a seed draws the
* other cells' mismatch as it did before the trim was added.
xtrim vdd vss ifp ifn trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6 km_trim

.ends km_mixer
