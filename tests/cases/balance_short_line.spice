* wiring balance: a capacitor line without its value
.subckt pair vss a b
Cw0 a vss 1.0e-14
Cw1 b vss
.ends pair
