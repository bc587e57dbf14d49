* wiring balance: a carries 13.5 fF and b 13.4 fF, the cap_cmim between them is a device
.subckt pair vdd vss a b c
XC1 a b cap_cmim l=10u w=10u
XM1 a c vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Cw0 a vss 1e-14
Cw1 b vss 9.8f
Cw2 a b 2.0e-15
Cw3 a c
+ 1.5e-15
Cw4 b c 1.6f
Cw5 c vss 5e-15
Cw6 vdd vss 3e-15
.ends pair
