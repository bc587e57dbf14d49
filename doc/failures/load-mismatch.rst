IF offset three times the first estimate
========================================

The first budget put the IF offset at 2.2 mV (1 sigma) and the first 50-sample run at
ss_cold read 6.14 mV. The estimate had taken the load mismatch as 1.6 mV, but the kit
does model rppd mismatch (1.5 % um on sheet resistance and 0.01 um^1.5 on W and on L, in
resistors_mod_mismatch.lib). For a 1 um by 1.6 um load that is 1.34 % a resistor, 6.7 mV at
the IF over the 0.39 V drop, against 1 mV from the switches. The budget now reads these
sigmas from the kit, and its IF-load rule picks the load width and length against the
offset limit of a 50-sample run. The loads are the term to enlarge if the offset margin
must grow.
