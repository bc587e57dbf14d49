IIP2 calibration logic (km_cal)
===============================

km_cal finds the two trim codes that cancel the mixer's IM2 at power-up. The receiver applies
two test tones, and its baseband detector delivers each reading of the IM2 as a signed phasor
(im2_i, im2_q) against the tones' beat. km_cal sets the codes, asks for a reading, and from the
readings decides the next codes, until it holds the pair with the smallest IM2 that it has
measured. It is synthesisable SystemVerilog (rtl/km_cal.sv) clocked at 50 MHz, the receiver's
digital clock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 50 MHz clock
   * - rst_n
     - in
     - 1
     - reset, asserted low asynchronously and released through a two-flop synchroniser
   * - start
     - in
     - 1
     - a rising edge starts a search; an edge while busy is ignored
   * - meas_req
     - out
     - 1
     - high from the cycle after the codes change until the reading arrives
   * - meas_valid
     - in
     - 1
     - the detector's reading is on im2_i and im2_q in this cycle
   * - im2_i, im2_q
     - in
     - 16 each, signed
     - the IM2 phasor, in detector LSBs
   * - trim_load
     - out
     - 7
     - knob 1 code, sign and magnitude (bit 6 the sign, sign 0 on ifp)
   * - trim_phase
     - out
     - 7
     - knob 2 code, sign and magnitude
   * - busy
     - out
     - 1
     - high during a search
   * - done
     - out
     - 1
     - high after a search ends, until the next start
   * - status
     - out
     - 2
     - 0 ok, 1 range, 2 no-leverage, 3 timeout

The parameter TIMEOUT (2^20 clocks by default, 21 ms at 50 MHz) bounds the wait for one
reading.

Search
------

The search starts with three readings: at code zero, and with each knob alone at half scale
(+32). Their differences are the two knobs' leverage vectors on this part, so the search
works on the part's own leverage, whatever its mismatch has made of it. Both codes are then
found bit by bit, interleaved, by successive approximation. Each bit decision is the sign of a
cross product of the remaining phasor with the other knob's vector, which says on which side of
that vector's line the target lies. When one knob's target lies beyond full scale, that knob is
clamped and the other knob's remaining bits follow the dot product with its own vector, so
that the free knob goes to the best point along the clamped edge rather than to the
unclamped target.

After the approximation the code lattice is reduced to a short basis, and the search jumps to
the lattice point nearest the predicted optimum, then tries the six neighbours of the best
point measured until none improves. From a full-scale edge it also walks inward line by line
on the predicted phasor and measures the best predicted point. The best pair measured is the
result. A search takes at most 24 readings.

A search ends with one of four statuses:

- ok: the best pair lies inside the range.
- range: a code of the best pair sits at full scale, and the best pair is kept.
- no-leverage: the two leverage vectors lie within 14.5 degrees of each other
  (sin theta of 1/4 or less), so the phasor cannot be cancelled. The search keeps the one-knob
  result along the stronger vector, which is never worse than code zero.
- timeout: a reading did not come within TIMEOUT clocks. The codes held before start are
  restored.

A reset in mid-search leaves both codes at zero, idle.

Verification
------------

The self-checking testbench (tb/km_cal_tb.sv, run by the cal_bench command bench in
signoff/kokanee_cal.toml) puts km_cal around the model's trim terms and a detector model. Each
sample is drawn as iip2_yield draws its model samples (measure/trim.py), with each knob's leg
errors from the kit's resistor and capacitor mismatch. The detector quantises each reading
to 10 nV and, in the noisy set, adds 50 nV of seeded noise to each part. A noise-free sample
fails unless its codes equal the clamped exhaustive optimum of all 16,129 code pairs on the
same readings. A noisy sample fails when its residual exceeds the optimum's by more than one
step's leverage plus 3 sigma of the noise, because two neighbouring codes can then be equally
good. Named cases cover zero IM2, IM2 at and beyond the range on either knob, collinear knobs,
a missing meas_valid (timeout), start held high, start while busy, and reset in mid-search.
The reset bench (cal_reset) counts every output that is unknown after reset, at power-up and
in mid-search.

The figures of the last cal_bench run are in the README's calibration section. The logic's
planted fault (tests/faults/cal_clamped_knob_no_handover.patch) takes away the clamped knob's
hand-over to the dot product, and cal_bench catches it.

The stock OpenROAD flow of km_cal has not been run yet, so its route and timing rows stand
open in signoff/pending.
