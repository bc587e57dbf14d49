* Trim code pins of km_mixer at the supply's levels, each through 1 kohm
* load_code and phase_code are signed integers from -63 to 63, sign and magnitude on the pins.
* Every row of the specification runs at code zero; a deck sets another code after this include.
.param load_code=0 phase_code=0

* load code
vtl0 tl0 0 {vdd * (floor(abs(load_code) / 1) - 2 * floor(abs(load_code) / 2))}
rtl0 tl0 trim_load0 1k
vtl1 tl1 0 {vdd * (floor(abs(load_code) / 2) - 2 * floor(abs(load_code) / 4))}
rtl1 tl1 trim_load1 1k
vtl2 tl2 0 {vdd * (floor(abs(load_code) / 4) - 2 * floor(abs(load_code) / 8))}
rtl2 tl2 trim_load2 1k
vtl3 tl3 0 {vdd * (floor(abs(load_code) / 8) - 2 * floor(abs(load_code) / 16))}
rtl3 tl3 trim_load3 1k
vtl4 tl4 0 {vdd * (floor(abs(load_code) / 16) - 2 * floor(abs(load_code) / 32))}
rtl4 tl4 trim_load4 1k
vtl5 tl5 0 {vdd * (floor(abs(load_code) / 32) - 2 * floor(abs(load_code) / 64))}
rtl5 tl5 trim_load5 1k
vtl6 tl6 0 {vdd * max(0, -sgn(load_code))}
rtl6 tl6 trim_load6 1k

* phase code
vtp0 tp0 0 {vdd * (floor(abs(phase_code) / 1) - 2 * floor(abs(phase_code) / 2))}
rtp0 tp0 trim_phase0 1k
vtp1 tp1 0 {vdd * (floor(abs(phase_code) / 2) - 2 * floor(abs(phase_code) / 4))}
rtp1 tp1 trim_phase1 1k
vtp2 tp2 0 {vdd * (floor(abs(phase_code) / 4) - 2 * floor(abs(phase_code) / 8))}
rtp2 tp2 trim_phase2 1k
vtp3 tp3 0 {vdd * (floor(abs(phase_code) / 8) - 2 * floor(abs(phase_code) / 16))}
rtp3 tp3 trim_phase3 1k
vtp4 tp4 0 {vdd * (floor(abs(phase_code) / 16) - 2 * floor(abs(phase_code) / 32))}
rtp4 tp4 trim_phase4 1k
vtp5 tp5 0 {vdd * (floor(abs(phase_code) / 32) - 2 * floor(abs(phase_code) / 64))}
rtp5 tp5 trim_phase5 1k
vtp6 tp6 0 {vdd * max(0, -sgn(phase_code))}
rtp6 tp6 trim_phase6 1k
