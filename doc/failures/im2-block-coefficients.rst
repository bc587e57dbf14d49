IM2 coefficients from separate blocks
=====================================

The first iip2_yield took its IM2 coefficients from separate block runs, as the plan asked:
the Gm's common-mode IM2 current k_cm from km_gm loaded by the quad at balance, and the
quad's conversion of a 5 MHz common-mode current with one load or one gate stepped, from
km_quad with its LO buffer, driven by bench currents through the Gm's output impedance.
The whole-mixer step on M3 alone, which the plan kept as the model's check, disagreed.

On the extracted core with mismatch off, a 10 mV step on the gate of M3 moved the IM2 by
1.68 V/V^2 per volt at 18 degrees at ss_cold, where k_cm s_vt from the blocks gave 0.154 at
-180 degrees. Adding the IM2 that the quad makes of a two-tone RF current by itself (the
same gate step, in the quad block) brought the blocks to 0.73 at 127 degrees at ss_hot,
against 1.65 at 27 degrees from the whole mixer. With the block figures the 5th percentile
read +59.9 dBm at ss_cold, against +51.1 dBm from the 20-seed transistor Monte Carlo of the
schematic.

The cause is the coupling between the two blocks at cp and cn. In the mixer the quad's
sources swing at twice the LO and carry the switching asymmetry that an offset makes, and
the Gm pair, at the low drain voltage of the slow corners, turns that swing back into
current. Neither block sees it, the Gm because its load is the quad frozen at balance, the
quad because its drive is an ideal current behind a linear impedance.

The fix takes every mismatch coefficient from the whole mixer with mismatch off, one
device stepped at a time (the gate of M3, the width of M3, the ifp load, the gate of M1,
and M1 with M3 together for the product term), each IM2 the even part of an RF polarity
pair. The gain, compression, LO and feedthrough parameters of the model still come from
the block runs of model_gain.
