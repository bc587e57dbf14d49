* wiring balance: p exceeds n by 0.6 fF, r exceeds q by 0.6 fF, s and t differ by exactly 0.5 fF
.subckt pairs vss p n q r s t
Cw0 p vss 10.6f
Cw1 n vss 10.0f
Cw2 p n 1.0f
Cw3 q vss 20.0f
Cw4 r vss 20.6f
Cw5 s vss 4.5f
Cw6 t vss 4.0f
.ends pairs
