* kokanee-quad trim DAC alone, each knob's added conductance and capacitance on ifp and ifn by code
.include trim_codes.inc
.include ../build/wired/km_trim_full.spice

* The IF nodes sit at the mixer's DC level, about 0.3 V under vdd at tt.
.param drop=0.3

vdd vdd 0 {vdd}
vifp ifp 0 dc {vdd - drop} ac 1
vifn ifn 0 dc {vdd - drop} ac 1

xdut vdd 0 ifp ifn
+ trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6 km_trim_full

.option method=gear reltol=1e-4

* Each code gets an operating point for the DC current and one AC point at 5 MHz. The
* codes are zero, each bit of either sign and both full scales, because every reparse of the
* kit's models costs about half a second and the legs add up exactly with ifp and ifn held.
.control
set wr_singlescale
set wr_vecnames
set appendwrite

* load code, phase code at zero
foreach code 0 1 2 4 8 16 32 63 -1 -2 -4 -8 -16 -32 -63
  alterparam phase_code = 0
  alterparam load_code = $code
  reset
  op
  let across_p = v(vdd) - v(ifp)
  let across_n = v(vdd) - v(ifn)
  set idc_p = "$&i(vifp)"
  set idc_n = "$&i(vifn)"
  set across_p = "$&across_p"
  set across_n = "$&across_n"
  ac lin 1 5meg 5meg
  let code_value = $code
  let hz = real(frequency)
  let idc_p = $idc_p
  let idc_n = $idc_n
  let across_p = $across_p
  let across_n = $across_n
  let g_p = real(-i(vifp))
  let b_p = imag(-i(vifp))
  let g_n = real(-i(vifn))
  let b_n = imag(-i(vifn))
  wrdata trim_dac_load.txt code_value hz idc_p idc_n across_p across_n g_p b_p g_n b_n
  destroy all
end

* phase code, load code at zero
foreach code 0 1 2 4 8 16 32 63 -1 -2 -4 -8 -16 -32 -63
  alterparam load_code = 0
  alterparam phase_code = $code
  reset
  op
  let across_p = v(vdd) - v(ifp)
  let across_n = v(vdd) - v(ifn)
  set idc_p = "$&i(vifp)"
  set idc_n = "$&i(vifn)"
  set across_p = "$&across_p"
  set across_n = "$&across_n"
  ac lin 1 5meg 5meg
  let code_value = $code
  let hz = real(frequency)
  let idc_p = $idc_p
  let idc_n = $idc_n
  let across_p = $across_p
  let across_n = $across_n
  let g_p = real(-i(vifp))
  let b_p = imag(-i(vifp))
  let g_n = real(-i(vifn))
  let b_n = imag(-i(vifn))
  wrdata trim_dac_phase.txt code_value hz idc_p idc_n across_p across_n g_p b_p g_n b_n
  destroy all
end
.endc
.end
