The trim on transistors with the corner's leverage
==================================================

Failure
-------

``make iip2-trim`` at commit 862cd7c ran km_cal on seeds 1 to 8 of the extracted Monte Carlo,
each with its recorded IM2 and the knobs' leverage from the mismatch-free trim records, and
one polarity pair at the found codes left the 5th percentile at +41.8 dBm at ss_cold and
+43.3 dBm at ss_hot, under the same seeds' untrimmed +52.1 and +44.8 dBm. The model's own
trimmed Monte Carlo read +82.6 and +75.0 dBm.

Cause
-----

A part's knob-1 leverage is not the mismatch-free one. A conductance leg lowers one load and
also raises that node's DC level, and the second effect moves the IM2 through the part's own
mismatch. The pairs moved the IM2 by a median of 2.9 times the predicted change at ss_cold, about
20 degrees away, and the code-zero and half-scale pairs of seeds 1 and 2 read a knob-1 leverage
of 0.24 and 0.23 uV per LSB at +61 and +100 degrees against the record's 0.11 uV at +16. The
trim check had also found knob 1 flattening past half scale (22.9 uV at +32 and 25.0 uV at +63
at ss_cold), which the model's g / (1 + g) does not follow. The model's trimmed figure is
therefore a figure of a part whose knobs behave as the model's do, and the transistor check
with the corner's leverage is a figure of a search that never measured the part.

Fix
---

Not finished. km_cal measures the part's own leverage at code zero and half scale before it
searches, so the transistor check must run its search on each seed's own pairs. Done that way
on seeds 1 and 2 at ss_cold, the trim read +83.8 and +69.5 dBm. The next steps are the own
leverage on every seed and at ss_hot, and a model term for knob 1's DC shift, so that the model
carries the sample dependence and the flattening.
