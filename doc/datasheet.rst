kokanee-quad datasheet
======================

kokanee-quad is a double-balanced CMOS down-conversion mixer for the 2.4 GHz zero-IF receiver
of a low-power radio, on IHP SG13G2 sg13_lv devices. It takes RF from a 100 ohm differential
source and the LO as a 2.44 GHz sine, and delivers the baseband IF into 10 kohm and 2 pF a pin.
Even-order products land in baseband in a zero-IF receiver, so its main figure is the IIP2
under device mismatch at the low supply. The quad, the LO swing and the load drop are sized
from an error budget built on the kit's mismatch sigmas.

Block diagram
-------------

::

                       vdd
                        |
   lop, lon --> [km_lobuf] -- gp, gn (AC-coupled, biased at v_locm) --+
                                                                       v
   rfp, rfn --> [km_gm] -- cp, cn ------------------------------> [km_quad] --> ifp, ifn
                  ^                                                   ^     rppd loads,
                  | nb_tail, v_rfcm               pb_bleed (bleed)    |     1 pF IF filter
   iref -----> [km_bias] ---------------------------------------------+
                        |        nb_lo, v_licm, v_locm to km_lobuf
                       vss

km_gm is an rsil-degenerated NMOS pair on one tail device, 1.5 mA a side, with 3 pF cap_cmim
input coupling. km_quad holds the four 60 um by 0.18 um switches, a PMOS bleed that takes half
of each side's current, rppd loads of 4 um by 6 um and 1 pF of cap_cmim across the IF, drawn
as two cross-connected halves. km_lobuf is one CML stage, an 80 um by 0.26 um pair on 3.7 mA
into 3 um by 2.6 um rppd loads, AC-coupled onto the quad gates. km_bias mirrors the 20 uA
reference into every tail through 1.2 um mirror units and builds the replica levels, all
open-loop, so there is no loop to stabilise and nothing to start.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - 20 uA reference current into the bias mirror
   * - rfp, rfn
     - input
     - RF, AC-coupled inside, from a 100 ohm differential source
   * - lop, lon
     - input
     - LO, 2.44 GHz sine, 400 mV differential peak through 50 ohm a side
   * - ifp, ifn
     - output
     - IF, into 10 kohm across and 2 pF from each pin to vss
   * - trim_load0..6
     - input, CMOS levels
     - IIP2 trim knob 1 (load conductance), bit 6 the sign, bits 5 to 0 the magnitude; all low adds nothing
   * - trim_phase0..6
     - input, CMOS levels
     - IIP2 trim knob 2 (IF capacitance), coded as trim_load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 85 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -20 C
     - best case
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best case

Gain is the differential voltage gain from RF at 2.445 GHz to IF at 5 MHz, referred to the
RF pins. IIP2 uses equal tones at 2.460 and 2.465 GHz and is referred to 100 ohm. Offsets are
untrimmed. The supply current is 7.47 mA at tt.

Performance
-----------

Every figure below comes from ``signoff run`` as CI runs it on a clean clone: the two IIP2
rows at commit 581f14f, with km_trim at code zero in the netlist, and the other rows at commit
493979f, before km_trim joined it. "Extracted" means km_gm, km_quad and km_lobuf simulated from
their layouts (capacitance only) with km_bias as a schematic (signoff/kokanee.toml).
"Schematic" means every block as a schematic with estimated wire loads
(signoff/kokanee_schematic.toml). "Model" means the real-number model's Monte Carlo, whose
sigmas come from transistor copies and whose coefficients come from the extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Worst margin
     - Where
   * - Conversion gain at typical
     - at least 8 dB
     - 8.96 dB
     -
     -
     -
     -
     - 0.96 dB
     - schematic
   * - Conversion gain
     - at least 5 dB
     - 8.79 dB
     - 9.95 dB
     - 7.90 dB
     - 9.31 dB
     - 7.57 dB
     - 2.57 dB
     - extracted
   * - Input 1 dB compression, differential peak
     - at least 100 mV
     - 151.2 mV
     - 125.1 mV
     - 150.6 mV
     - 142.8 mV
     - 186.0 mV
     - 25.1 mV
     - extracted
   * - IF DC offset, mean +/- 3 sigma, 50 seeds
     - within 25 mV
     -
     - 7.60 mV
     -
     -
     -
     - 17.4 mV
     - schematic
   * - IIP2, 5th percentile of 2,000 model samples, lower of two seeds
     - at least +35 dBm
     -
     - +51.5 dBm
     - +44.7 dBm
     -
     -
     - 9.7 dB
     - model
   * - IIP2 stretch goal
     - at least +45 dBm
     -
     - +51.5 dBm
     - +44.7 dBm, missed
     -
     -
     - -0.3 dB, missed
     - model
   * - Supply current
     - at most 10 mA
     - 7.87 mA
     -
     -
     -
     -
     - 2.13 mA
     - extracted
   * - DSB noise figure, an estimate from .noise
     - at most 12 dB (stretch)
     - 5.60 dB
     -
     -
     -
     -
     - 6.40 dB
     - extracted
   * - Model gain less transistor gain, magnitude
     - at most 0.5 dB
     - 0.096 dB
     - 0.202 dB
     - 0.107 dB
     - 0.041 dB
     - 0.070 dB
     - 0.298 dB
     - model against extracted

With the drawn cells extracted the IF offset reads 8.05 mV at 3 sigma (mean -0.71 mV, sigma
2.45 mV). The transistor Monte Carlo of IIP2 (``make iip2-mc``, 40 seeds a corner,
doc/iip2_mc.rst, recorded before km_trim joined the netlist) reads +52.6 dBm at ss_cold (half-normal +51.4 dBm) and +44.9 dBm at ss_hot
(half-normal +44.6 dBm) with the drawn cells extracted, and +56.2 and +50.4 dBm on the
schematic. At ss_hot both the extracted transistors and the model miss the stretch goal
(signoff/pending, iip2_stretch_ss_hot); on transistors the tail comes from the switches' length
mismatch (doc/failures/extracted-iip2-tail.rst). Before km_trim joined the netlist the model's
Monte Carlo lay within 3 dB of the extracted transistors at both slow corners: -1.44 and -0.19
dB at ss_cold and +2.54 and +2.82 dB at ss_hot against the empirical and half-normal estimates
(``make model-check`` at commit eacb93b, doc/model_check.rst).

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise: the Gm
side at 2.445 GHz into the quad's input, folded by the LO, and the quad and loads at 5 MHz at 16
LO phases set on the quad gates.

IIP2 trim
---------

The receiver trims the mixer's IIP2 at power-up. It applies two tones, and km_cal
(doc/calibration.rst) reads the IM2 phasor from the baseband detector and sets the two trim
codes, in at most 24 readings of the detector. Knob 1 (trim_load) adds conductance beside one
load, up to 11 % of its conductance, and knob 2 (trim_phase) adds capacitance on one IF node,
up to 3 pF (doc/trim_dac.rst). Knob 2's leverage is proportional to the IM2 frequency, so
the codes hold for the tone spacing that the calibration uses (5 MHz here). Every row above is
at code zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - Source
   * - Gain, both codes at full scale, worst sign (limit 5 dB)
     - 9.56 dB
     -
     - extracted core, whole DAC, trim_fullscale (ff_hot 7.18 dB)
   * - 1 dB point, both codes at full scale (limit 100 mV)
     - 126.7 mV
     -
     - extracted core, whole DAC, trim_fullscale (ff_hot 185.8 mV)
   * - IF offset, both codes at full scale, at the balanced operating point with the LO
       stopped (larger with the LO running)
     - 22.2 mV
     -
     - extracted core, whole DAC, trim_fullscale (ff_hot 25.9 mV)
   * - IIP2 5th percentile, untrimmed and trimmed by km_cal (row +65 dBm)
     - +51.5, +82.6 dBm
     - +44.7, +75.0 dBm
     - model, 2,000 samples, iip2_yield

The trimmed figures are the model's, with km_cal searching on the model's own knobs. On
transistors (``make iip2-trim``, doc/iip2_trim.rst, seeds 1 to 8 of the extracted Monte Carlo)
a search on the mismatch-free leverage left the trimmed 5th percentile at +41.8 dBm at ss_cold
and +43.3 dBm at ss_hot, under the untrimmed figures of the same seeds, because a part's own
knob-1 leverage differs from the mismatch-free one. A search on each seed's own leverage, as
the calibration measures it on a chip, reached +83.8 and +69.5 dBm on the two seeds run. The
transistor figure is not yet a datasheet figure.

The main curves
---------------

.. image:: gain_compression.png

Conversion gain against the RF level at each corner, from the compression bench's four levels in
``signoff run signoff/kokanee.toml`` (extracted core). Each corner's 1 dB point is marked.

.. image:: if_offset.png

IF offset of the 50 seeded samples at ss_cold on the schematic (``signoff sim
signoff/kokanee_schematic.toml dc_offset --samples 50``, the dc_offset row's own bench).

.. image:: iip2_distribution.png

IIP2 of the 2,000 model samples of each iip2_yield run (``signoff sim signoff/kokanee.toml
iip2_yield --corner ss_cold,ss_hot --samples 2``, extracted) beside the 40 transistor seeds of
``make iip2-mc`` on each netlist.

Layout
------

km_gm (134.6 by 52.6 um), km_quad (29.0 by 74.1 um) and km_lobuf (81.2 by 80.1 um) are drawn
in Magic Tcl, common-centroid with dummies, clean in the kit's DRC and in LVS, with the wiring
of every differential pair equal within 0.5 fF (doc/layout.rst). km_bias is not drawn yet.

.. image:: km_gm_layout.png

.. image:: km_quad_layout.png

.. image:: km_lobuf_layout.png

The model
---------

model/km_mixer.sv carries the gain, compression, DC feedthrough, gain loss from offset and IM2
of a mismatch sample, with per-corner parameters from the sign-off benches (doc/model.rst).
