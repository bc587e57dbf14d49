Real-number model
=================

model/km_mixer.sv is the mixer as the receiver team simulates it on chip: a SystemVerilog
module with real ports, run in Icarus Verilog, that takes its parameters per corner from a
file written by the sign-off benches. It carries the conversion gain, the compression, the
DC feedthrough of the switches, the gain loss from switch offset and the IM2 of a mismatch
sample. Its conversion gain is held within 0.5 dB of the transistors at every corner by the
model_gain row, and its Monte Carlo gives the IIP2 yield row.

Equations
---------

The model steps every 1 ps from its present inputs. With v_rf = rfp - rfn:

- The Gm gives i_d = gm_s v_rf (1 - a3 v_rf^2), clipped at 2 i_sw, where one side's switch
  current reaches zero.
- Each switch pair steers its current with the square-law characteristic
  s = x sqrt(2 - x^2) for |x| < 1, x = lo_gain (lop - lon) / v_sw, and sign(x) beyond.
- The commutated current is scaled by the gain loss from the offsets of both pairs, the mean
  of cos(asin(Voff / V_LO)) (Wang and Wong, Effects of Mismatch on CMOS Double-Balanced
  Mixers, Section III.B), and the DC feedthrough i_ft = -k_src i_sw (2 / pi) (Voff_A - Voff_B)
  / V_LO is added.
- The IM2 of the sample is |c| v_rf^2, with c the phasor sum
  c0 + c_r dR/R + c_vt dVT_diff + c_beta d(dbeta/beta) + c_gm Vos_gm + c_prod Vos_gm (Voff_A + Voff_B)
  + c_lo Vos_LO + c_lor dR_LO/R + c_lo_gm Vos_LO Vos_gm + c_lor_gm (dR_LO/R) Vos_gm
  + dI/I (c_ib + c_ib_vt dVT_diff + c_ib_beta d(dbeta/beta) + c_ib_r dR/R) + c_l dL/L,
  where Vos_LO is the LO buffer's input offset, dR_LO/R its load mismatch, dI/I the deviation
  of the quad's DC current that the bias block's mismatch sets, and dL/L the switches' length
  mismatch, (L3 - L4) - (L6 - L5) over L.
- The IF voltage is r_eff times the current, plus the IM2, through a one-pole network at f_if.
- The trim codes add their own mismatch to the sample. Knob 1 (trim_load) puts legs of
  conductance g, in units of the load's, beside one load, so that side's dR/R is -g / (1 + g)
  (sign 0 on ifp). Its term is the change of the phasor sum above for that dR/R, times the
  complex scale load_scale, so the product term c_ib_r dI/I follows it. Knob 2 (trim_phase)
  puts a capacitance C beside one load, which at the IM2 frequency is a load mismatch of
  -j w R C, so its term is the sum's change for a dR/R of w R C turned by -90 degrees, times
  phase_scale. The legs' values come from the DAC's drawn ratios, and the scales are the
  transistors' full-scale steps over the model's (doc/trim_check.rst).
- Knob 1's legs lower the mean IF resistance to r_eff (1 + 1 / (1 + g)) / 2 and raise that
  side's DC level by i_sw r_eff g / (1 + g), so the gain and the IF offset follow the code.

For a small RF tone the gain is (1/2) b1 gm_s r_eff, with b1 the fundamental of s over one LO
period, 4/pi for hard switching. Only the magnitude of c is modelled, since IIP2 depends on it
alone. Above an RF peak of about 1 / sqrt(3 a3) the cubic turns back, and the clip hides that
only up to about 360 mV at tt, so the model is not meant for larger inputs.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - rfp, rfn
     - input real
     - RF pin voltages (V)
   * - lop, lon
     - input real
     - LO pin voltages (V)
   * - ifp, ifn
     - output real
     - IF pin voltages (V), vcm_if_v plus and minus half the IF voltage
   * - trim_load, trim_phase
     - input logic [6:0]
     - trim codes, bit 6 the sign and bits 5 to 0 the magnitude; an unknown bit stops the
       simulation

The file is named by the plusarg ``+km_mixer_params=FILE``, one ``name value`` pair a line.
A missing, unknown or repeated key, a garbled value, a NaN or a parameter out of range stops
the simulation with $fatal.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Taken from
   * - gm_s, a3_per_v2
     - transconductance into the quad, and its third-order term
     - km_gm with km_bias, loaded by km_quad with its gates held at balance: AC at 2.445 GHz,
       and the fundamental at 20 and 160 mV
   * - i_sw_a
     - DC current of one side's switches
     - the Gm's side current less the bleed, in the quad run
   * - lo_gain, v_lo_v
     - LO buffer gain, and the gate swing at the nominal LO
     - km_lobuf driving km_quad, in the quad run
   * - v_sw_v
     - gate voltage that steers a pair fully
     - solved so that the square-law fundamental gives the quad run's conversion
   * - r_eff_ohm, f_if_hz
     - IF resistance of a side and the IF pole
     - a 40 MHz differential test current into the IF, LO running
   * - k_src
     - DC feedthrough over the hard-switching answer
     - the ratio recorded by ``make offset-step`` at the corner (doc/offset_step.rst)
   * - vcm_if_v
     - IF common mode
     - the quad run
   * - c0 ... c_prod, c_lo, c_lor, c_lo_gm, c_lor_gm, re and im
     - IM2 coefficients
     - iip2_yield, below
   * - dr_rel, dvt_v, dbeta_rel, vos_gm_v, voff_a_v, voff_b_v, vos_lo_v, dr_lo_rel
     - the mismatch sample
     - zero for the matched model, drawn by iip2_yield
   * - load_leg0_rel ... load_leg5_rel, phase_leg0 ... phase_leg5
     - each trim leg as g of the load (knob 1) and as w R C at 5 MHz (knob 2)
     - the DAC's drawn ratios, with the kit's resistor and capacitor mismatch in iip2_yield
   * - load_scale_re, load_scale_im, phase_scale_re, phase_scale_im
     - each knob's transistor step over the model's
     - the trim records that ``make trim-check`` writes at each slow corner

The quad run is km_quad with its loads and the LO from km_lobuf (both with km_bias), driven
at cp and cn by bench currents (the Gm's side current and a 50 uA RF tone) through the Gm's
output impedance as the Gm run measured it. Its conversion is the 5 MHz IF tone per ampere of
RF current into the quad's sources.

The testbenches
---------------

``make model-tb`` (part of ``make check``) runs tb/km_mixer_tb.sv, which drives four copies of
the model and checks its conversion gain at 10 mV, its DC offset with both pairs' offsets set,
its IM2 with two tones and several terms of different phase, and its compression past the clip
onset against the same equations worked out in the testbench. tb/km_mixer_reset_tb.sv checks
that no output is x, z or NaN from time 0, before the first LO edge and with the inputs at 0.
Each ends with $fatal on a failure, and tests/test_model_tb.py shows that each fails on a wrong
parameter file.

Conversion gain against the transistors
---------------------------------------

The model_gain bench fits the parameters from the block runs, runs the model in Icarus with
the conv_gain stimulus (the RF pin amplitude of the transistor run and the LO pin amplitude
of the quad run), runs the whole mixer on transistors with the conv_gain deck, and prints the
difference. The figures below are from ``signoff sim signoff/kokanee.toml model_gain`` at
each corner, with km_gm and km_quad extracted from their layouts and km_bias and km_lobuf as
schematics. One corner takes 1.5 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dB)
     - Transistors (dB)
     - Error (dB)
     - gm_s (mS)
     - Quad (ohm)
     - V_LO (mV)
     - v_sw (mV)
     - r_eff (ohm)
     - f_if (MHz)
     - i_sw (mA)
   * - tt
     - 8.864
     - 8.806
     - 0.058
     - 12.79
     - 216.7
     - 594
     - 257
     - 348
     - 110
     - 0.80
   * - ss_cold
     - 10.076
     - 9.937
     - 0.139
     - 13.39
     - 237.8
     - 599
     - 133
     - 376
     - 97
     - 0.69
   * - ss_hot
     - 8.032
     - 7.962
     - 0.070
     - 11.05
     - 227.9
     - 557
     - 289
     - 369
     - 99
     - 0.76
   * - ff_cold
     - 9.353
     - 9.352
     - 0.001
     - 14.57
     - 201.1
     - 611
     - 245
     - 322
     - 126
     - 0.87
   * - ff_hot
     - 7.518
     - 7.616
     - 0.098
     - 12.13
     - 195.7
     - 572
     - 335
     - 320
     - 126
     - 0.92

The planted fault tests/faults/tail_copy_short.patch draws the PMOS copy that feeds the Gm
tail reference with 20 fingers instead of 28. It moves the model as it moves the circuit. On the
schematic at tt (``signoff sim signoff/kokanee_schematic.toml model_gain --corner tt``, on a copy
with the patch applied, beside the same run without it) gm_s falls from 12.71 to 11.15 mS and
the switch current from 0.80 to 0.50 mA, and the model's gain falls from 8.92 to 8.08 dB while
the transistors fall from 8.98 to 7.80 dB. The model's error grows from 0.06 to 0.28 dB, still
inside the model_gain row, so the fault is aimed at conv_gain_tt, which it fails (7.80 dB
against 8 dB) in the schematic configuration's faults check.

The fitted v_sw is a fit, not a device voltage: at ss_cold it reads 133 mV because the quad
run's conversion there comes close to hard switching.

IIP2 yield
----------

The iip2_yield bench runs at ss_cold and ss_hot with two seeds each. It measures the kit's
sigmas on 200 independent copies of each matched pair (a switch pair of M3's size, a Gm pair of
M1's size with its rsil, a load pair of XRLP's size, the LO buffer's pair of M7's size and its
load pair of XRLOP's size), each drawn as one unsplit device of the schematic's size, in one
ngspice run at the seed. The kit's mm_ok switches every draw of a
device together, so dVT and dbeta/beta of the switches are separated by measuring each copy at
two currents, a quarter of and all of the side's switch current, where the offset is
dVT - (Vov / 2) dbeta/beta. The IM2 coefficients come from the whole mixer with mismatch off
(mm_ok=0 on every device), each the change of the even part of an RF polarity pair from one
device stepped: a 10 mV gate step on M3 (c_vt), a 2 % width step on M3 (c_beta), 8 ohm in series
with the ifp load (c_r), a 5 mV gate step on M1 (c_gm), and M1 and M3 stepped together, whose
change less the two single changes gives c_prod. The LO buffer gets the same treatment: a 5 mV
gate step on M7 (c_lo), 4 ohm in series with the op load (c_lor), and each of them together with
the M1 step for c_lo_gm and c_lor_gm. A 2 mV gate step on MB2, which moves the PMOS reference
and with it every copied current, gives c_ib per unit of the quad current's change in the same
run (about 7 %), and the same step together with the M3 gate, M3 width and load steps gives
c_ib_vt, c_ib_beta and c_ib_r. A 2 % length step on M3 gives c_l. The sigma of dI/I comes from
200 copies of the whole bias block, each feeding a whole km_gm of the netlist that the
configuration simulates and two bleed devices, with the quad's sources held at their level at
ss_cold, and the sigma of dL/L from the drawn lengths of the
switch copies. The baseline gives c0, so a systematic IM2 of
the wiring is never cancelled. The M3 step also moves the IF offset, and that shift over the
hard-switching answer must equal the ratio recorded by ``make offset-step`` at the corner within
15 %, or the run fails. The ratio is recorded on the schematic, whose source capacitance is an
estimate, and the extracted core reads 1.70 at ss_cold against 1.58 recorded. 2,000 model samples are then drawn with numpy's generator seeded by the
run's seed, and the bench prints the IIP2 that 95 % of them exceed.

The block decomposition of the plan (k_cm from km_gm, the conversion of common-mode current
from km_quad) was built first and read the IM2 of a VT step ten times too low at ss_cold.
doc/failures/im2-block-coefficients.rst gives the figures and the cause.

From the iip2_yield runs of ``make model-check`` at commit eacb93b, on the netlist of
signoff/kokanee.toml with km_gm, km_quad and km_lobuf extracted (each run took 13 to 15
minutes, with eight runs sharing eight cores). Coefficients are those of seed 1; they come from mismatch-free runs,
so seed 2 repeats them. The sigmas are seed 1's.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
   * - 5th percentile of the model's IIP2, seeds 1 and 2
     - +51.17, +51.18 dBm
     - +47.63, +47.45 dBm
   * - IIP2 with mismatch off (c0)
     - +69.8 dBm
     - +58.0 dBm
   * - Conversion gain of the baseline
     - 9.67 dB
     - 7.65 dB
   * - sigma of dVT, switch pair, seed 1
     - 2.55 mV
     - 2.65 mV
   * - sigma of dbeta/beta, switch pair
     - 0.19 %
     - 0.67 %
   * - sigma of dL/L, switch pair
     - 1.69 %
     - 1.69 %
   * - sigma of Vos, Gm pair
     - 3.19 mV
     - 3.38 mV
   * - sigma of dR/R, load pair
     - 0.45 %
     - 0.45 %
   * - sigma of Vos, LO pair
     - 1.28 mV
     - 1.12 mV
   * - sigma of dR/R, LO load pair
     - 0.77 %
     - 0.77 %
   * - sigma of dI/I, quad current from the bias block
     - 4.68 %
     - 3.53 %
   * - abs(c_vt), per volt
     - 1.78 V/V^2 at 18 degrees
     - 0.59 V/V^2 at 90 degrees
   * - abs(c_r)
     - 0.63 V/V^2 at 33 degrees
     - 0.70 V/V^2 at 26 degrees
   * - abs(c_beta)
     - 0.10 V/V^2
     - 0.26 V/V^2
   * - abs(c_l)
     - 0.23 V/V^2 at 21 degrees
     - 0.21 V/V^2 at 4 degrees
   * - abs(c_gm), per volt
     - 0.30 V/V^2
     - 1.23 V/V^2
   * - abs(c_prod), per volt squared
     - 108 V/V^2
     - 224 V/V^2
   * - abs(c_lo), per volt
     - 0.33 V/V^2
     - 0.69 V/V^2
   * - abs(c_lor)
     - 0.14 V/V^2
     - 0.41 V/V^2
   * - abs(c_lo_gm), per volt squared
     - 461 V/V^2 at -30 degrees
     - 381 V/V^2 at -43 degrees
   * - abs(c_lor_gm), per volt
     - 42.1 V/V^2
     - 85.9 V/V^2
   * - abs(c_ib), per unit of dI/I
     - 0.020 V/V^2
     - 0.036 V/V^2
   * - abs(c_ib_vt), per volt
     - 13.4 V/V^2 at 1 degree
     - 22.5 V/V^2 at -12 degrees
   * - abs(c_ib_beta)
     - 0.33 V/V^2
     - 1.70 V/V^2
   * - abs(c_ib_r)
     - 12.0 V/V^2 at 2 degrees
     - 13.5 V/V^2 at -8 degrees
   * - Offset step over the hard-switching answer (recorded)
     - 1.73 (1.58)
     - 1.41 (1.34)

The LO buffer's pair offset and the Gm's offset still set the largest single product: at
ss_cold one sigma of each gives 461 x 1.28 mV x 3.19 mV = 1.9e-3 V/V^2, against 4.8e-3 V/V^2
with the first cut's 40 um by 0.13 um pair. The bias term's product with the switch VT gives
13.4 x 4.7 % x 3.6 mV = 2.3e-3 V/V^2 at one sigma of each, dVT_diff's sigma being
sqrt(2) times the switch pair's.

Note that the coefficients from small steps carry the solver's error. An earlier run of the same
corners, on a netlist without the LO buffer's zero-valued step elements, read c_vt 1.65 V/V^2
and c_gm 0.65 V/V^2 at ss_hot, against 1.30 and 0.29 in the run beside it, while the 5th
percentile moved by less than 0.6 dB.

The switches' beta sigma from the two-current split reads three times higher at 85 C than at
-20 C. The split takes the overdrive from the square law on a matched device, which holds less
well hot, so that figure carries the method's error as well as the kit's.

The model against the transistor seeds
--------------------------------------

``make model-check`` predicts each seed of ``make iip2-mc`` on both netlists from that seed's
own draws and writes doc/model_check.rst. The iip2_readback deck holds the iip2_pair circuit
line for line, so a seed draws there what it drew in the Monte Carlo, and prints the draws of
M1 to M8, the switches' drawn lengths, their currents and the operating point of the IF and LO
loads. Each device is measured again as a matched surrogate carrying its own draws at the
copies run's currents, which gives the seed's offsets as the sigmas are measured, and a
matched readback gives the nominal quad current. The coefficients come from one iip2_yield
run on the same netlist at the corner. No transistor IIP2 is used to fit anything. The
comparison at commit eacb93b took 98 CPU minutes, the four netlist and corner cases side by
side.

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - Model Monte Carlo, seeds 1 and 2
     - Transistors, 5th percentile and half-normal
     - Model less transistors
     - Model from the seeds' own draws
   * - extracted, ss_cold
     - +51.17, +51.18 dBm
     - +52.61, +51.36 dBm
     - -1.44, -0.19 dB
     - +48.34 dBm
   * - extracted, ss_hot
     - +47.63, +47.45 dBm
     - +44.91, +44.63 dBm
     - +2.54, +2.82 dB
     - +44.92 dBm
   * - schematic, ss_cold
     - +54.14, +54.29 dBm
     - +56.15, +54.68 dBm
     - -2.01, -0.54 dB
     - +51.65 dBm
   * - schematic, ss_hot
     - +46.20, +46.47 dBm
     - +50.40, +48.61 dBm
     - -4.20, -2.41 dB
     - +47.49 dBm

On the extracted netlist the model predicts the 40 seeds' own 5th percentile within 0.01 dB at
ss_hot, from their read-back draws, while its Monte Carlo from the copies' sigmas reads 2.5 to
2.8 dB higher. The difference lies in the draws, not in the coefficients: the 5th percentile of
40 seeds rests on their two lowest, and the copies' sigmas and the seeds' draws are different
samples of the kit's models. With sigmas from 40 copies and the bias current's sigma from a Gm
tail device alone the Monte Carlo read 3.05 and 3.33 dB higher
(doc/failures/model-sigma-copies.rst). At ss_cold the model reads lower than the transistors.
Before the bias and switch-length terms the model read +52.5 dBm at ss_cold against +45.1 dBm
on the extracted seeds of the earlier circuit (doc/failures/extracted-iip2-tail.rst).

The first model had no LO buffer terms and read +61.2 and +55.1 dBm for the seeds' 5th
percentile. Seed 11 at ss_cold showed why (doc/failures/lo-buffer-im2.rst).
