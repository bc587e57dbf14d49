* a two-leg km_trim in the wired netlist's form, written for the trim variants' tests
.subckt km_trim vdd vss ifp ifn trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6
XMAP0 drive_p0 trim_load0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSP0 leg_p0 drive_p0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRP0 leg_p0 ifp vss rppd w=0.5u l=400u m=1 b=0
XCCN0_1 ifn plate_cn0 cap_cmim w=5.58u l=5.58u m=1
XMSCN0 plate_cn0 gate_cn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMTCN0N trim_phase0 trim_phase6 gate_cn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* estimated wire loads
CWTP ifp vss 15f
.ends
