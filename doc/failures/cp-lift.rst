Raising cp cost IIP2
====================

To give the Gm tail its Vdsat we raised the replica levels (XRTR 3.7 um, XRSL 18 um), which put
the tail at 0.15 V and cp at 0.35 V at ss_cold. The common-mode IM2 did not move, because a
3 mA sg13_lv tail is a poor current source at any of these levels. A single-device sweep at
ss_cold shows its current rising about 10 % per 100 mV of Vds from 0.2 V to 0.6 V, at L of
0.3 um and of 1 um alike. The quad lost the 70 mV instead, and that made things worse.

With the bias branches mended, the IM2 that is left follows the IF DC offset, about 2 uV of
IM2 per mV of offset at 18.8 mV tones, through the quad's output-side third-order term. A
matched run with a DC current forced across the IF pins gives the coefficient directly, and
ideal load resistors give the same figure. It was 5.3 uV/mV with cp at 0.35 V, 1.9 uV/mV at
the first-cut level of 0.28 V and 0.6 uV/mV near 0.2 V (40 um quad, ss_cold). So cp stays at
its first-cut level, the tail sits at the edge of saturation, and the headroom goes to the
quad.
