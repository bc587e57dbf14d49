* wrdata format check: 5 MHz sine into a resistor divider
v1 inp 0 sin(0 0.1 5e6)
r1 inp out 1k
r2 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 400n
let vin = v(inp)
let vout = v(out)
wrdata wrdata_sine.txt vin vout
quit
.endc
.end
