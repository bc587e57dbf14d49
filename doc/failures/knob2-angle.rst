No knob-2 candidate at 60 degrees on every seed
===============================================

Failure
-------

The trim's leverage record (doc/trim.rst, ``make trim-leverage`` at commit d8bad5c, extracted
core, 38 mV tones) found no second knob that stays at least 60 degrees from knob 1 on every
judged seed. The capacitor on one IF node, candidate (a), lies 73 to 89 degrees from knob 1 on
the mismatch-free mixer at tt, ss_cold and ss_hot and 74 to 87 degrees on seven of the eight
seeds at both IM2 frequencies. On ss_cold seed 36 it reads 12 degrees at 5 MHz and 21 degrees
at 10 MHz. The gate-bias candidates (b) to (d) move the IM2 by 0.02 to 1.3 uV per mV, mostly
under five times the run's floor, and stay within 30 degrees of knob 1 on most seeds, so none
of them is a knob at all.

Cause
-----

On seed 36 it is knob 1 that collapses, not the capacitor. Knob 1 reads 0.59 uV per percent of
load change at -85 degrees there, against 6.4 to 16.5 uV at 177 to 180 degrees on the other
three ss_cold seeds and 4.5 uV on the mismatch-free mixer, while the capacitor reads 12.8 uV
per pF at 83 degrees, inside the 8.0 to 12.8 uV spread of the other seeds. A conductance leg
from vdd does two things at once: it lowers one load, which turns the common-mode IM2 current
into a differential one, and it raises that node's DC level by a share of the load drop
(26 mV at a 10.6 % leg). The second part moves the IM2 through the sample's own mismatch, with
the sample's sign, and on seed 36 it nearly cancels the first. This reading comes from the
step pairs alone. The two parts were not separated by a run of their own.

Fix
---

The trim carries candidate (a) as knob 2 in spite of the rule, for two reasons. A one-knob trim
would rest on knob 1 alone, which is the knob that fails on seed 36. km_cal also measures both
leverage vectors on every part at power-up, so a part whose knobs lie close together ends with
status no-leverage and keeps the better one-knob result, never a worse one than code zero.
The record's 5th percentile with knob 1 alone (+61.1 dBm at ss_cold, +59.5 dBm at ss_hot) is
kept beside the two-knob figures.

The full scales follow the record's mismatch-free leverage: 10.6 % of the load conductance
(ss_cold) for knob 1 and 1.77 pF (ss_hot) for the capacitor. Knob 1 is set to 11 %. The
capacitor is set to 3 pF, because the seeds' own leverage asked for up to 2.81 pF at ss_hot,
and because the first-estimate model record at ss_cold, with knob 1's transistor scale of
about one half, left 63 of 2,000 samples at knob 2's range at 2 pF and 13 at 3 pF.
