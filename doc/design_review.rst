Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification
and the plan. They worked concrete cases through it by hand; nothing was simulated. A second
reading of the revised plan added three cases on the IIP2 yield, and the first cut was then
run and read as netlists and operating points. These tables keep each finding with its
severity, what was done about it and the run or test that covers it. Figures come from the
schematic unless a row says otherwise, and each names its run. The first two tables quote the
first cut, the third quotes the circuit as it stands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The bleed clips the switch current before the pair compresses, so the onset
       2 I_sw / gm_eff is near 80 mV at ff_cold and the 1 dB point could miss 100 mV.
     - high
     - Compression carries both causes. The bleed takes half of a 1.5 mA side at gm/Id
       near 13. The budget prints the onset and the combined 1 dB point at ff_cold.
     - compression at every corner in CI: 129.9 mV worst, at ss_cold, 151.5 mV at ff_cold. make budget prints an onset near 88 mV and a 1 dB point of 137 mV at ff_cold
   * - 2
     - A step on the shared gate net gp moves both pairs, so DC feedthrough does not move
       and the switch coefficient reads zero. The product term follows the sum of the pair
       offsets.
     - high
     - Steps go on M3 alone, in a variant written from the netlist (benches/step_variant.py).
       The model writes the product with Voff_A + Voff_B.
     - make offset-step at every corner, below. iip2_yield fails its run unless the M3 step
       moves the IF offset by the recorded ratio within 15 % (1.74 against 1.59 at ss_cold,
       1.48 against 1.39 at ss_hot on the extracted core). tests/test_yield_fit.py fits
       synthetic phasors, the product term included
   * - 3
     - The plan did not say how rows 2 and 3 reach extracted netlists or where DRC and LVS
       are judged.
     - high
     - Layout keys in the models configuration once km_gm and km_quad are drawn, and one
       analog configuration each with DRC, LVS and one row.
     - signoff/kokanee.toml simulates km_gm and km_quad as extracted (capacitance only):
       conv_gain 7.62 dB worst at ff_hot and ip1db 126.0 mV worst at ss_cold. DRC and LVS in
       signoff/km_gm.toml and signoff/km_quad.toml, clean. The bias block and the LO buffer
       are not drawn yet
   * - 4
     - Gain was referred to the Gm gates. A 1 pF Cc against the Gm input capacitance and the
       cp/cn pole took typical gain to 7.2 to 8.4 dB.
     - medium
     - Gain is referred to the RF pins. Cc is 3 pF per side (cap_cmim 44.7 um square), the
       Gm runs near gm/Id 13, and the gain line carries the divider.
     - conv_gain_tt in CI: 8.89 dB at tt. make budget prints the Cc divider (0.98)
   * - 5
     - The headroom stack left out the RF dip and the IF swing and counted only from vss, so
       the v_locm replica's PMOS feed sat in triode at ss_cold.
     - medium
     - The budget stacks from both rails with the dip, the swings and a vdd-side line for
       every replica feed.
     - conv_gain and compression at ss_cold in CI: 10.20 dB and 129.9 mV. make budget prints
       the stack, which at ss_cold still comes to -28 mV on the kit's Vdsat and is an open
       item, as is the slow-cold crossing run of each block.
   * - 6
     - Beta mismatch of the switches makes an offset that grows with current, which a gate
       step cannot show, so the model would be optimistic.
     - medium
     - The model gets an s_beta term from a width step on M3 alone. The budget's quad rule
       holds this term to +51 dBm at both slow corners. It found that L matters little here,
       since a longer L also raises Id/gm, and chose 40 um by 0.18 um.
     - iip2_yield takes c_beta from a 2 % width step on M3 alone in the whole mixer with
       mismatch off: 0.09 and 0.14 V/V^2 at ss_cold and ss_hot. make model-check compares the
       model with the transistor seeds (doc/model_check.rst)
   * - 7
     - The CML could not reach the needed V_LO at res bcs through a 1 pF coupling cap.
     - low
     - 3 mA CML into about 250 ohm, 2 pF output coupling (cap_cmim 36.5 um square). The
       budget computes V_LO at res bcs.
     - make budget: 0.32 V per gate at res bcs (ff_cold). model_gain's quad run, with km_lobuf
       driving the quad: 557 to 611 mV of gp - gn peak over the five corners
   * - 8
     - With both LO couplings AC, every frozen LO phase of a .noise run is balanced, so
       the source term vanishes.
     - medium, stretch row
     - The noise is split: Gm side at 2.445 GHz into the quad's input impedance with the
       folding factor, quad and loads at 5 MHz over 16 gate phases set by bench DC sources.
     - noise at tt in CI: 5.84 dB, an estimate from .noise
   * - 9
     - The CPU budget left out the fault reruns and undercounted compression and
       iip2_yield.
     - medium
     - Four amplitudes in one compression deck, faults aimed at short benches, and a bench
       over its budget is made cheaper before anything is added.
     - CPU time of one CI run: 15.3 minutes in all, 2.5 minutes of wall time on 8 cores. Per run, conv_gain 0.3 minutes, compression 1.3, dc_offset 0.15 a sample, supply 0.2, noise 0.05

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Each IM2 coefficient is a change from a baseline, so a systematic IM2 (for example
       +32 dBm from unequal wiring after layout) cancels and the yield prints the mismatch
       terms alone.
     - high
     - iip2_yield will run its baseline at each corner with mismatch off and add that IM2
       phasor to the model sum as a constant before drawing the samples.
     - iip2_yield: c0 from the whole mixer with mm_ok=0 on every device, +66.3 dBm at
       ss_cold and +57.5 dBm at ss_hot on the extracted core
   * - 2
     - Extracted devices split into segments get independent mismatch draws, so beta
       mismatch and the IF offset read smaller than the schematic's single devices, about
       5 dB on IIP2.
     - high
     - Once the core is drawn, a second models configuration without layout keys keeps
       conv_gain_tt and dc_offset gating on the schematic, and iip2_yield takes its sigmas
       from unsplit schematic devices.
     - signoff/kokanee_schematic.toml gates conv_gain_tt (8.98 dB) and dc_offset (6.70 mV at
       3 sigma) on the schematic in CI. The merged extraction draws one mismatch sample a
       device, as the schematic does (9.03 mV at 3 sigma). iip2_yield takes its sigmas from
       40 copies of each pair drawn at the schematic's sizes as unsplit devices
   * - 3
     - Single-device steps cannot separate the product coefficient c_prod from the
       first-order Gm term.
     - medium
     - A run with a Gm gate and M3 stepped together, mismatch off, gives c_prod as the
       combined change less the two single changes, divided by both steps.
     - iip2_yield: c_prod 150 and 130 V/V^2 per V^2 at ss_cold and ss_hot.
       tests/test_yield_fit.py holds a product term that single steps cannot show

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - IIP2 under mismatch missed row 5 on transistors: twelve seeds at ss_cold gave +27.9 to
       +56.9 dBm, about +31 dBm at the 5th percentile. The review put it down to a tail in
       triode and 1 um by 1.3 um loads.
     - high
     - The common-mode IM2 came from the bias network. Both tail gates hung on the mirror node
       through 10.3 kohm filters and carried 168 and 254 uV of 5 MHz, and the Gm tail turned
       that into 5 uA of common-mode current. Each tail gate now has a 280 uA cascode diode of
       its own, which took the common-mode current into the quad from 2.06 to 0.21 uA a side
       (failure note "IM2 through the tail gate"). The loads are rppd 4 um by 6 um and the quad
       60 um by 0.18 um, both the budget's choices.
     - make iip2-mc, 20 seeds a corner: 5th percentile +51.1 dBm at ss_cold (half-normal
       +50.7) and +50.3 dBm at ss_hot (+48.6). The budget's root sum of every line reads +50.0
       and +48.0 dBm
   * - R2
     - One run's 5 MHz bin holds odd leakage from the settling of the IF tones and reads a false
       +32 dBm on a matched mixer.
     - high
     - IM2 is the even part of an RF polarity pair run in one ngspice session
       (benches/iip2_pair.sp, measure/im2.py), which refuses unequal windows, tones or spans, a
       missing partner, a truncated run and tones that are not reversed.
     - tests/test_im2.py on synthetic pairs with odd leakage. The matched runs of make iip2-mc
       read +79.1 dBm at ss_cold (odd part 11.0 uV) and +70.0 dBm at ss_hot
   * - R3
     - Headroom went to the quad while the tail and the Gm pair sat below their Vdsat.
     - medium
     - Not followed. Raising cp to 0.35 V at ss_cold left the common-mode IM2 where it was and
       raised the IM2 per mV of IF offset from 1.9 to 5.3 uV, because the quad's output-side
       third-order term acts on the offset (failure note "Raising cp cost IIP2"). cp stays at the
       first-cut level, and the Gm tail is allowed into triode at the compression peak.
     - make budget prints the stack against the operating-point run and names the tail.
       Compression in CI: 130.3 mV at ss_cold. make budget now takes each bias branch at its
       own current and Vds, and every level of the stack at ss_cold agrees with the run within
       20 mV
   * - R4
     - The bias copies sat at Vds 0.11 V, so the LO tail carried 3.4 mA against 3.0 mA.
     - low
     - Each tail gate's new cascode diode is lifted to its tail's Vds (xt 0.116 V against the
       Gm tail's 0.109 V, xu 0.141 V against the LO tail's 0.162 V at ss_cold).
     - op_point at tt: Gm tail 3.09 mA, LO tail 3.27 mA. make crossings records both tails at
       every crossing
   * - R5
     - Slow devices with best-case passives at 85 C and 1.08 V give less gain than any CI
       corner.
     - medium
     - Kept as a crossing. It meets the row with 1.8 dB to spare.
     - make crossings: 6.82 dB there on the schematic. make crossings-extracted: 6.63 dB with
       the core extracted
   * - R6
     - A saturated tail needs cp near 0.41 V, which would put v_locm's PMOS feed in triode.
     - high
     - cp is not raised (R3), so the feed keeps its room.
     - make budget: XMPL has 0.261 V of Vsd in the run against 0.192 V needed
   * - R7
     - The load area alone cannot reach the budget's aim, since the switch path stays near
       +45 dBm.
     - medium
     - The budget sizes the quad against the root sum of every line and the loads against the
       root sum of both offset paths.
     - make budget: offset paths +57.1 and +51.2 dBm, beta term +51.2 and +51.0 dBm at ss_cold
       and ss_hot
   * - R8
     - The model's IM2 coefficients were to come from whole-mixer variants, not from blocks.
     - medium
     - Built from blocks first, then taken back. The block runs read the IM2 of a VT step on
       M3 ten times too low at ss_cold, because the Gm pair turns the quad's source swing back
       into current and neither block sees it (failure note "IM2 coefficients from separate
       blocks"). The IM2 coefficients come from single-device steps of the whole mixer with
       mismatch off, and the gain, compression, LO and feedthrough parameters from the block
       runs of model_gain. The departure is an open item (im2_from_blocks).
     - model_gain in CI, every corner within 0.14 dB. iip2_yield: +51.1 dBm at ss_cold and
       +48.9 dBm at ss_hot, the lower seed of each. make model-check: the model's 5th
       percentile of the 20 transistor seeds +50.6 and +48.9 dBm against +51.1 and +50.3 dBm
   * - R9
     - An extracted netlist with one device a finger would run about 8 times slower.
     - medium
     - Matched devices are drawn as a few multi-finger segments. Magic still extracts one
       device a finger (186 in km_gm), so make extract merges each device's fingers into one
       instance with ng and the summed junction areas, and signoff checks that netlist
       against the schematic and Magic's capacitance.
     - signoff sim on the extracted core, one run each: conv_gain 0.49 CPU minutes at tt,
       compression 2.29 at ss_cold, dc_offset 0.32 a sample, supply 0.31, noise 0.10, about
       as on the schematic (0.54, 2.3, 0.27, 0.27 and 0.08)
   * - R10
     - Beta mismatch counted twice, R_eff / R_L missing on the load term, two rppd sigmas.
     - low
     - The beta term is its own line and the offset paths take VT alone, both paths carry the
       IF share, and one rppd sigma read from the kit serves every line (0.32 % a resistor for
       4 um by 6 um).
     - tests/test_budget.py. iip2_yield draws dVT and dbeta/beta apart, from each copy
       measured at two currents

Review after the model and the drawn core
-----------------------------------------

The fourth revision of the plan was reviewed after the model and the drawn core had landed.
The review ran a transistor Monte Carlo on seeds outside the project's set, on the schematic
and on the netlist that the rows simulate, and then read the revised plan by hand. R11 is the
Monte Carlo's finding; R12 to R16 concern the trim DAC and its calibration logic, which are not
built yet, so their rows give the planned fix and no covering run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The model that judges row 5 was 7 to 9 dB optimistic against the extracted transistors:
       +41.8 dBm at ss_cold on 64 seeds outside the project's set, with one seed at +33.8 dBm,
       against +51.1 dBm from the model.
     - high
     - Replaying the worst seeds' own draws found two products: the bias block's current
       error times the switch and load mismatch, and the Gm pair's L mismatch times the LO
       buffer's asymmetry, and at ss_hot the switches' own L mismatch (failure note "Heavy IIP2
       tail on the extracted core"). The LO pair went to 80 um by 0.26 um and its loads to
       3 um by 2.6 um, the bias mirror units to 1.2 um with four times the area, the LO tail to
       3.7 mA, and the IF cap into two cross-connected halves with every differential pair's
       wiring within 0.5 fF. The model gained the bias current's term with its products and the
       switches' length term, each stepped on the netlist that the configuration simulates.
       The ss_hot aim is not met after three recorded attempts: a longer switch (84 um by
       0.25 um) read +42.7 dBm and smaller ones (42 um at 0.18 and 0.13 um) up to +47.5 dBm with
       the matched run under +55 dBm; the best figure is the drawn design's.
     - make iip2-mc, 40 seeds a corner: extracted +52.6 dBm at ss_cold (half-normal +51.4) and
       +44.9 dBm at ss_hot (+44.6), no seed under +44.2 dBm; schematic +56.2 (+54.7) and +50.4
       (+48.6).
       make model-check, after the model's sigmas came from 200 copies and the bias current's
       from the bias block with the whole Gm (third recorded attempt): model less extracted
       transistors -1.44 and -0.19 dB at ss_cold, +2.54 and +2.82 dB at ss_hot
   * - R12
     - With knobs only 30 degrees apart a clamped knob leaves the other at the unclamped
       target, and full-scale codes add about 26 mV of IF offset.
     - high
     - Planned: knobs at least 60 degrees apart, full scale from the extracted seeds, a clamped
       knob hands the other its own dot-product decisions, row 4 at code zero only. Not built
       yet.
     - none yet (trim_dac in signoff/pending)
   * - R13
     - A gate-bias knob's leverage depends on the sample and can be nine times its matched
       value.
     - medium
     - Planned: knob 2 judged across the extracted seeds, each knob an added mismatch in the
       model's phasor sum, no-leverage keeps a one-knob result. Not built yet.
     - none yet (trim_dac)
   * - R14
     - Bit-by-bit leverage cannot be resolved on transistors below about 1 uV, and full-scale
       codes cost 0.37 dB of gain.
     - medium
     - Planned: the DAC modelled as g / (1 + g), large-code transistor pairs, small bits from
       the model, the model's load following the code. Not built yet.
     - none yet (trim_dac)
   * - R15
     - The revision's CPU budget does not close with iip2_yield's pairs run in series.
     - medium
     - iip2_yield now runs 28 step transients in series, about 13 CPU minutes a sample; the
       split into parallel sessions comes with the trim's large-code pairs. Each bench's CPU is
       tabulated in the closing note of every change.
     - CI wall time, recorded in the closing note
   * - R16
     - A calibration bench that requires the exhaustive optimum cannot pass with detector
       noise.
     - medium
     - Planned: noise-free sets match exactly, noisy samples are judged against the optimum
       plus one step and 3 sigma of the noise, with named cases. Not built yet.
     - none yet (calibration_logic in signoff/pending)

Known answer of the offset step
-------------------------------

Finding 2 asks for a step on one switch gate to move the IF offset by drop x step / (pi
V_LO). ``make offset-step`` puts a 10 mV DC source in series with the gate of M3 alone (a
variant written by benches/step_variant.py from the netlisted km_quad) and compares the
change of the IF offset with that answer, the drop taken as the mean load drop, the load as
the drop over the load current of the same run, and V_LO as half the gp-gn tone. On the
schematic with the 60 um quad the ratio is 1.48 at tt, 1.58 at ss_cold, 1.34 at ss_hot, 1.54
at ff_cold and 1.39 at ff_hot (``make offset-step``, doc/offset_step.rst).

The excess comes from the capacitance on the quad sources. With 300 fF more on cp and cn,
a bench-only addition in the same run, the ratio grows to 2.12 at tt. Taken as linear in the
capacitance, the excess points to 216 to 254 fF on each source node, which is about what the
Gm drains, the bleed drains and the switch sources put on cp. The hard-switching answer is
therefore the limit of a quad with no source capacitance, and the real feedthrough is about
1.5 times larger. The budget's switch path carries the ss_cold ratio. The first cut's record
of 1.53 at tt took the load as a fixed 483 ohm (failure note "Offset step with a fixed load").
