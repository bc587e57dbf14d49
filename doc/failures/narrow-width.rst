Mirror ratios off from narrow-width effect
==========================================

The bias copies first mixed finger widths and their currents missed the intended ratios by
several per cent, because the threshold voltage of these devices moves with finger width.
Every current mirror and its copies now share one finger width and set the ratio by the
finger count: 5 um NMOS fingers for the mirror and both 150-finger tails, 3 um PMOS fingers
for the bleed diode and the bleed pair (ratio 9), 5 um PMOS fingers for the replica feeds.

The replicas are different. XMSR (4 um) and XMCR (2 um) stand for 10 um fingers of the quad
and the CML pair, so their levels carry the same effect. We set their resistors from the
whole mixer's operating point rather than from the current density alone.
