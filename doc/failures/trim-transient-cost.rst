The trim DAC slowed every transient of the mixer
================================================

Failure
-------

With km_trim in the mixer's netlist, one conv_gain run at tt took about 120 CPU seconds
against 25 without it, and the bias, yield and budget runs slowed alike. CI, whose whole
budget is 30 minutes of wall time, could not carry that.

Cause
-----

km_trim held 148 transistors (twelve switches, their NAND2 and transmission-gate decode and two
sign inverters) and 126 rppd units, against about 30 transistors in the rest of the mixer.
ngspice evaluates every PSP transistor and every rppd (each with a thermal node) at each time
step, whether its node moves or not. Runs of the conv_gain deck on copies of one netlist at tt
took 25 CPU seconds without km_trim, 45 with its rppd units alone, 107 with its transistors
alone and 128 with all of it.

Fix
---

Each knob-1 leg became one rppd as long as its units, with the contacts that the chain would
have had, which keeps the ratios and drops 114 thermal nodes. Every row of the specification is
judged at code zero, where every switch is open and the decode sits at the rails, so the rows
simulate a code-zero netlist of km_trim written by benches/trim_variants.py: every resistor,
capacitor and wire load kept, the transistors dropped, and each leg's far end on 1 Gohm to its
switch's rail. The trim benches take the whole DAC as km_trim_full. The trim_zero bench holds
the two together at tt, where ``signoff sim signoff/kokanee.toml trim_zero --corner tt`` at
commit 54c473b read 9.0e-5 dB of gain and 0.5 uV of IF level between them. conv_gain at tt then
took 36 s of wall time in signoff sim, against 78 s with the whole DAC.
