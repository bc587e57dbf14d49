* the same cell as Magic writes it, top plate first
.subckt cell vdd p n
X0 n p cap_cmim l=25.8u w=12.9u
X1 p vdd vdd rppd l=6u w=4u
X2 p n cap_cmim l=25.8u w=12.9u
Cw0 n p 1.9e-14
.ends cell
