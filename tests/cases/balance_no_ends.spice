* wiring balance: cut off before .ends
.subckt pair vss a b
Cw0 a vss 1.0e-14
Cw1 b vss 1.0e-14
