The model's sigmas from too few copies
=======================================

Failure
-------

After the bias and switch-length terms, ``make model-check`` at commit 74e6b35 put the model's
Monte Carlo on the extracted netlist at +47.96 and +48.00 dBm at ss_hot against the extracted
transistors' +44.91 dBm (5th percentile) and +44.63 dBm (half-normal): 3.05 and 3.33 dB high,
outside the 3 dB that the model is held to. At ss_cold it read -1.64 and -0.39 dB. From the
40 seeds' own read-back draws the model predicted their 5th percentile within 0.01 dB at
ss_hot, so the coefficients were not at fault.

Cause
-----

- Each sigma came from 40 independent copies of the pair. A standard deviation from n samples
  carries a relative error of about 1 / sqrt(2 (n - 1)), 11 % at 40 copies, and the IM2 of
  the products (c_lo_gm Vos_LO Vos_gm, the bias terms) moves with two such errors at once.
  At ss_hot the 40 copies read the Gm pair at 3.10 mV, the LO pair at 0.96 mV and the IF
  load pair at 0.40 %.
- The sigma of dI/I came from copies of the bias block each feeding one Gm tail device with
  its drain held at 0.11 V, not the whole km_gm that sets the tail's drain and carries the
  current into the quad. It read 4.06 % at ss_cold and 2.77 % at ss_hot.

Fix
---

The iip2_yield bench draws 200 copies of each pair (about 5 % relative error of a sigma), and
each bias copy feeds a whole km_gm of the netlist that the configuration simulates, with the
two bleed devices and the quad's sources held at their level at ss_cold. At ss_hot, seed 1, the
Gm pair now reads 3.38 mV, the LO pair 1.12 mV, the IF load pair 0.45 % and dI/I 3.53 %
(4.68 % at ss_cold). ``make model-check`` at commit eacb93b (doc/model_check.rst) puts the
model's Monte Carlo at +47.63 and +47.45 dBm at ss_hot, +2.54 and +2.82 dB from the extracted
transistors, and at +51.17 and +51.18 dBm at ss_cold, -1.44 and -0.19 dB; the coefficients
are the same as before. Each iip2_yield run on the extracted netlist took 13 to 15 minutes in
that comparison, eight runs sharing eight cores.
