Heavy IIP2 tail on the extracted core
=====================================

With km_gm and km_quad extracted, a transistor Monte Carlo of 40 seeds at ss_cold gave a 5th
percentile of +45.1 dBm (half-normal +46.3 dBm), against +50.5 dBm (half-normal +50.1 dBm) on
the schematic with the same seed numbers, while the model read +52.5 dBm. The median IM2 was
about the same (2.75 against 2.55 uV), but the worst extracted seeds carried 10 to 15 uV with
IF offsets under 2 mV, so the offset path was not the cause. These runs were made with
``signoff sim`` on signoff/kokanee.toml and benches/schematic.toml, seeds 1 to 40, before the
changes below.

Single-device steps on both netlists at ss_cold (one iip2_yield run each) gave nearly the same
c_lo_gm (459 and 457 V/V^2) and c_r (0.46 and 0.61 V/V^2), so no single coefficient explained
the tail. c_prod read 150 V/V^3 extracted against 15 on the schematic, but at one sigma of each
draw it adds under 0.5 uV.

Masking draws with mm_ok=0 does not work for this, because the kit skips the random draw of a
matched device and every later device then draws other values. We therefore read each bad
seed's draws back (w, l, delvto and factuo of every MOS, the drawn value of every resistor and
capacitor) and replayed them on a netlist where every device is matched and carries its own
draw explicitly. The replay reproduced each seed's IM2 phasor within 2 to 8 %, and single
groups of draws could then be removed without disturbing the others. Two products of two
draws made the tail.

- The bias block's mismatch times the switch and load mismatch (seeds 39, 24 and 33). The
  quad's DC current is the Gm tail current, copied through MB2 and MPF, less the bleed
  current, copied through MB1 and MPB, so an error in either branch reaches the quad doubled.
  Over the 40 seeds its sigma was 12 %, and the Gm tail alone spread by 185 uA (6.6 %). The
  mirror units were single 5 um fingers at 0.3 um in weak inversion. With 27 % more quad
  current, seed 39's IF common mode fell by 82 mV and the switches reached triode at the LO
  peak, which raised the IM2 per mV of offset about four times. In seed 39 the bias draws alone
  gave 0.3 uV and the switch and load draws alone 2.6 uV, but together 14.2 of its 15.0 uV.
- The Gm pair's L mismatch times the LO buffer's asymmetry (seeds 25 and 2). The kit's 2 nm L
  sigma does not shrink with area, so at 0.13 um it gives the Gm pair a 4 to 5 % current
  imbalance in these seeds. It supplies a differential baseband current that the LO buffer's
  offset and load mismatch bring to the IF. The LO pair (40 um by 0.13 um, 3.2 mV pair sigma)
  and its 1 um by 0.6 um loads (2.9 %) were the weakest matching in the chain.

The model had no bias term at all, and its draws for the LO buffer came from the small devices,
so it could not see the first product and underrated the second.

Fix
---

- The LO pair is 80 um by 0.26 um (1.5 mV pair sigma) and its loads 3 um by 2.6 um (0.8 %).
  The v_licm replica follows the pair, and the LO tail copy gained four fingers (about 3.7 mA at tt),
  because the longer pair lowered V_LO by about 10 % and with it doubled the matched mixer's IM2
  at ss_hot.
- The bias mirror units MB0, MB1 and MB2 are four 5 um fingers at 1.2 um, MB2 carries four
  units into an eight-finger MPF, and the cascode lift doubled so that the long devices stay
  out of triode. The Gm tail's spread at ss_cold fell from 185 to 80 uA.
- The model draws the quad current's deviation from copies of the bias block with the tail
  and bleed devices it sets, and carries its own IM2 term and its products with the switch VT,
  beta and load mismatch, each from a step on the gate of MB2 combined with the single steps.

The Gm pair was not lengthened. We estimate that its larger gate would cost about 1 dB of gain
through the coupling divider (not simulated), and conv_gain_tt has 0.8 dB to spare.

What is left at ss_hot
----------------------

After the fix the extracted core reads +52.6 dBm at ss_cold (half-normal +51.4 dBm) but
+44.9 dBm at ss_hot (half-normal +44.6 dBm) on 40 seeds (``make iip2-mc``, doc/iip2_mc.rst).
Replaying the three worst seeds at ss_hot (17, 6 and 5, 11 to 12 uV each) showed a third
mechanism. The switches' L draws alone, on an otherwise matched mixer, give 7.1, 8.5 and
12.3 uV, 60 to 106 % of each seed's IM2, while their VT and mobility draws give little. A few
nm of L difference within a pair (3.5 % in seed 6) give about 2.6 uV of IM2 per mV of the IF
offset that they cause, against 0.6 to 1.6 uV per mV for the VT and load mismatch, so it is
not the offset path alone. At ss_hot the switches have the least headroom (0.43 V of Vds against
0.49 V at ss_cold), and the matched mixer's own IM2 (2.7 uV) lies in phase with these seeds.
The bias product is still there at 2 to 3 uV a seed.

The model now carries the switches' length mismatch as its own term from a length step on M3.

Switch size studies at ss_hot
-----------------------------

Three sizes of the switches were tried on the extracted core, each by resizing M3 to M6 in both
the schematic and the extracted netlist of km_quad and running
``python3 benches/iip2_mc.py --samples 40 --corners ss_hot --netlists extracted --jobs 3``
(seeds 1 to 40, polarity pairs). The quad was not redrawn for them, so each keeps the drawn
core's wiring parasitics; the figures are therefore extracted-wiring estimates, not a new
layout.

.. list-table::
   :header-rows: 1

   * - Switches, each of M3 to M6
     - 5th percentile
     - half-normal
     - matched run
   * - 60 um by 0.18 um, drawn (first recorded attempt)
     - +44.91 dBm
     - +44.63 dBm
     - +57.35 dBm
   * - 84 um by 0.25 um (second recorded attempt)
     - +42.74 dBm
     - +42.03 dBm
     - +56.12 dBm (3.0 uV)
   * - 42 um by 0.18 um (third recorded attempt)
     - +46.52 dBm
     - +45.31 dBm
     - +52.27 dBm (4.6 uV)
   * - 42 um by 0.13 um (third recorded attempt, second size)
     - +47.48 dBm
     - +45.36 dBm
     - +54.76 dBm (3.5 uV)
   * - 60 um by 0.18 um, LO loads 3.3 um long instead of 2.6 um (more V_LO)
     - +45.76 dBm
     - +44.97 dBm
     - +53.78 dBm (4.0 uV)

The longer switch, which the length term suggested, made the tail worse: its ratio of L
mismatch fell, but its gate and source capacitance on cp and cn grew, the switching slowed at
the low headroom of ss_hot (conversion gain 7.4 dB against 7.9 dB), and every seed's IM2 per
unit of mismatch grew. Smaller switches go the other way and do lift the 5th percentile, but
the matched mixer's own IM2 rises with them to 3.5 to 4.6 uV, under the +55 dBm that the
wiring may cost, and the half-normal estimate, which weighs every seed, stays near +45.3 dBm.
A larger LO swing through longer LO loads also raised the matched IM2 and gained under 1 dB.

In the studies the worst seeds' IM2 phasors lie within about 15 degrees of 0 or 180 degrees,
in phase with the matched extracted mixer's IM2 of about 3 uV, so the drawn core's own
asymmetry adds a systematic part to each seed's random part rather than a quadrature one.
The extracted wiring of the differential pairs is equal within 0.1 fF on cp/cn and ifp/ifn,
but km_lobuf's input nodes carry caps to ground that differ by 0.4 to 0.8 fF a pair (in to
vss 10.0 fF against ip to vss 9.2 fF), which is the asymmetry left that these runs did not
remove.

Result: no switch size of this topology reaches the aim of +48 dBm at ss_hot by both
estimates while the matched run stays above +55 dBm. The best figure is the drawn design's,
+44.91 dBm at the 5th percentile and +44.63 dBm by the half-normal estimate. The row stays
open as unmet after three recorded attempts, with that figure. The IIP2 trim DAC of the
specification's later work, which is set per part against that part's own IM2 whatever mix of
random and systematic parts it holds, is the remedy left; it is not built yet.
