IF offset three times the first estimate
========================================

The first budget put the IF offset at 2.2 mV (1 sigma) and the first 50-sample run at
ss_cold read 6.14 mV. The estimate had taken the load mismatch as 1.6 mV, but the kit
does model rppd mismatch (1.5 % um on sheet resistance and 0.01 um^1.5 on W and on L, in
resistors_mod_mismatch.lib). For a 1 um by 1.6 um load that is 1.34 % a resistor, 6.7 mV at
the IF over the 0.39 V drop, against 1 mV from the switches. The budget now reads these
sigmas from the kit. The loads later grew to 4 um by 6 um for IIP2, since the IF offset also
sets most of the IM2 that is left, and the 50-sample run now reads 2.18 mV (signoff run,
ss_cold).
