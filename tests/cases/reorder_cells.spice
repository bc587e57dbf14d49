* hand-written: two cells whose wiring the reordered netlist moves
* km_one
.subckt km_one a b vss
XM1 a g1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XR1 s1 vss vss rppd w=0.5u l=2u
Cw0 g1 vss 1f
Cw1 s1 a 2f
Rfloat0 n_9 0 1e15
XM2 b g1 s1 vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
.ends km_one
.subckt km_two p vss
Cw0 p x 3f
XC1 x vss cap_cmim w=5u l=5u
.ends km_two
