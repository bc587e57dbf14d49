IM2 through the tail gate
=========================

The first cut's IIP2 at ss_cold was set by a common-mode IM2 current that we blamed on the
Gm tail sitting below its Vdsat. Probing the 5 MHz even part of every bias node in a matched
polarity pair at ss_cold showed something else. The tail gate nb_tail was fed from the mirror
node nb through a 10.3 kohm rppd, and the LO tail gate hung on nb through another 10.3 kohm.
Both tail gates were high-impedance nodes at baseband and carried 168 uV and 254 uV of 5 MHz,
and the 3 mA tail turned its share into 5 uA of common-mode IM2 current. A 10 nF ideal
capacitor on nb_tail alone took the common-mode IM2 at the IF from 1.85 mV to 0.10 mV, while
2 pF on the tail node itself changed nothing.

We removed both filter resistors and gave each tail gate its own 300 uA wide-swing cascode
diode (XMPT to XMBT for nb_tail, XMPU to XMBU for nb_lo), a tenth of its tail. The gate nodes
now carry under 1 uV at 5 MHz and the common-mode IM2 current into the quad fell from 2.06 uA
to 0.21 uA a side (schematic, ss_cold, mismatch off), for 0.6 mA of supply current.
