IM2 from the LO buffer's mismatch
=================================

The first model carried the mismatch of the Gm, the switches and the IF loads and nothing of
the LO buffer. ``make model-check`` then read its 5th percentile of the 20 transistor seeds at
+61.2 dBm against +51.1 dBm at ss_cold, with a correlation of 0.07 between the seeds.

Seed 11 at ss_cold (transistors +47.8 dBm, model +62.7 dBm) was run again with mm_ok=0 on the
LO buffer alone. The kit draws in netlist order and skips a device with mm_ok=0, and the LO
buffer is the mixer's last block, so every other device kept its draw. The IM2 fell from 9.55
to 1.79 uV, the model's own figure for that seed. With the LO buffer's pair drawn and its loads
matched it read 5.0 uV. On the mismatch-free mixer a DC offset between gp and gn together with
a step on the gate of M1 adds 191 V/V^2 per V^2 beyond the two single changes: the LO buffer's
offset and load mismatch distort the LO, and the Gm's offset supplies the IM2 current that the
distorted switching brings to baseband.

The model now draws the LO pair's offset and the LO load mismatch from copies (3.6 mV and 3.1 %
at ss_cold), and takes their single and combined steps with the M1 step from the whole mixer.
The seeds' 5th percentile then reads +50.6 dBm against +51.1 dBm.
