Trim DAC
========

km_trim hangs two binary DACs on the IF nodes so that the calibration can cancel the IM2
phasor with two knobs that point in different directions. Knob 1 (the load code,
trim_load0..6) adds conductance from vdd to one IF node, and knob 2 (the phase code,
trim_phase0..6) adds capacitance from one IF node to vss. Each code is sign and magnitude:
bits 5 to 0 pick the legs and bit 6 picks the side, with sign 0 on ifp and sign 1 on ifn.
Code zero leaves every leg open, so the rows of the specification, which are judged at code
zero, see only the open legs' capacitance. km_trim is a schematic written by
cells/km_trim.py and is not drawn yet.

Legs
----

Both knobs have six legs a side, twelve in all, and leg k carries 2^k/63 of the full scale.
Every leg of a knob has the same switch share, because its switch has as many fingers as the
leg's weight asks.

.. list-table::
   :header-rows: 1

   * - Leg k
     - Knob 1 rppd units in series
     - Knob 1 PMOS fingers
     - Knob 2 cap_cmim units in parallel
     - Knob 2 NMOS fingers
   * - 0
     - 32
     - 1
     - 1
     - 1
   * - 1
     - 16
     - 2
     - 2
     - 2
   * - 2
     - 8
     - 4
     - 4
     - 4
   * - 3
     - 4
     - 8
     - 8
     - 8
   * - 4
     - 2
     - 16
     - 16
     - 16
   * - 5
     - 1
     - 32
     - 32
     - 32

Knob 1's leg k is one rppd of 0.5 um width, as long as 2^(5-k) units of 13.82 um (7.16 kohm
at tt) with the contacts that a chain of units would have had, so that every leg keeps the
unit's ratio. It is the loads' own material, so the ratio to the load tracks over corners. One
resistor a leg rather than a chain of units keeps the mixer's transients short, because each
of the kit's rppd carries a thermal node. The full scale is 11 % of one load's conductance,
set from the leverage record (doc/trim.rst) with the margin that doc/failures/knob2-angle.rst
explains, and each switch finger is 0.5 um by 0.13 um of sg13_lv_pmos at the vdd end. A NAND2
of the bit and the side select drives each switch.

Knob 2's unit is a cap_cmim of 5.58 um square, 47.60 fF at tt from the kit's 1.5 fF/um^2 and
40 aF/um of fringe, the square whose 63 copies give the 3 pF full scale set in the generator.
Each unit has its PLUS plate on the IF node and its bottom plate on the switch, which is
sg13_lv_nmos of 0.5 um by 0.13 um a finger at the vss end. An open switch then hides the
bottom plate's parasitic and its own junction behind the unit's capacitance. One finger is
1.9 kohm at ss_cold against the unit's 669 kohm at 5 MHz, so the switch adds a loss of
0.28 % of the leg's susceptance and the knob stays a capacitance at the IM2 frequency. The
knob's leverage grows with the IM2 frequency (twice at 10 MHz, doc/trim.rst), so the codes
that the calibration finds hold for the tone spacing it calibrates at.

Each knob 2 switch gate is driven by a transmission gate that passes the bit when its side
is chosen and a pull-down that holds the gate low otherwise, three devices a leg against six
for a NAND2 and an inverter.

The rows at code zero
---------------------

km_trim holds 148 transistors, most of them decode, against about 30 in the rest of the
mixer, and every one is evaluated at each time step of a transient. With the whole DAC in
place, as it stood with chains of rppd units, one ngspice run of the conv_gain deck at tt took
128 CPU seconds against 25 without km_trim, and 107 with its transistors alone. Every row of the
specification is judged at code zero, where each switch is open and the decode sits at the
rails, so the rows simulate km_trim's code-zero netlist. benches/trim_variants.py writes it
from the wired schematic: every resistor, capacitor and wire load is kept, the transistors are
dropped, and each leg's far end is left on 1 Gohm to the rail of its open switch. The trim
benches (trim_dac, trim_fullscale, trim_check, make iip2-trim) take the whole DAC, renamed
km_trim_full, and the project rows trim_zero_gain and trim_zero_if_dc hold the two together:
the trim_zero bench runs conv_gain at tt on both and compares the gain and each IF node's DC
level. ``signoff sim signoff/kokanee.toml trim_zero --corner tt`` at commit 54c473b read a
gain of 8.7848 dB on the code-zero netlist and 8.7847 dB on the full DAC (9.0e-5 dB apart,
limit 0.02 dB) and IF levels 0.5 uV apart (limit 0.1 mV). The IM2 of a polarity pair was not
compared between the two netlists. The code-zero netlist leaves out only the open switches'
junction and overlap capacitance, which is the same on both IF nodes.

The DAC alone
-------------

benches/trim_dac.sp holds ifp and ifn at 0.3 V under vdd and, for code zero, each bit of
either sign and both full scales of each knob, takes the legs' DC current and the admittance
at 5 MHz. benches/post_trim_dac.py builds all 127 codes of each knob from its bits and
checks that the full scale measured on its own equals the sum of the bits and that a code
leaves the other side alone. The conductance is the DC current over the drop from vdd, and
the capacitance is the susceptance at 5 MHz over omega.

.. list-table::
   :header-rows: 1

   * - Figure
     - Knob 1
     - Knob 2
   * - Full scale, sign 0 (ifp)
     - 270.69 uS
     - 2.9775 pF
   * - Full scale, sign 1 (ifn)
     - 270.69 uS
     - 2.9775 pF
   * - Step (LSB)
     - 4.2966 uS
     - 47.26 fF
   * - Largest DNL
     - 0.0029 LSB
     - 0.0104 LSB
   * - At code zero, each side
     - 0.0024 uS
     - 152.98 fF
   * - Conductance over susceptance at full scale
     -
     - 0.22 %

The 152.98 fF at code zero is the whole cell's capacitance on each IF node: knob 2's open legs,
the estimated wire loads of both knobs (30 fF) and knob 1's open resistors. Both sides carry the
same amount, so code zero does not unbalance the IF nodes. Knob 1's full scale is 11.0 % of
the 406 ohm load at tt.

These are schematic figures (km_trim with its estimated wire loads) at tt from
``signoff sim signoff/kokanee.toml trim_dac --corner tt`` at commit 54c473b, which took about
10 CPU seconds. The bench is judged by no row and was run at tt only.

Full-scale codes
----------------

The project's rows trim_fullscale_gain, trim_fullscale_ip1db and trim_fullscale_switch_room
hold the mixer to the specification's gain and compression limits, and hold the quad
switches in saturation at balance, with both codes at (+63, +63) and at (-63, -63).
benches/trim_fullscale.py runs the compression and op_point decks on the whole DAC at each
pair and prints the worst of each figure. The gain is the compression run's first level
(20 mV differential peak), which saves a transient. The room of a device is its Vds less its
Vdsat at the balanced operating point, as the budget's stack and the op_point bench state it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold (+63, +63)
     - ss_cold (-63, -63)
     - ff_hot (+63, +63)
     - ff_hot (-63, -63)
   * - Conversion gain
     - at least 5 dB
     - 9.564 dB
     - 9.564 dB
     - 7.185 dB
     - 7.184 dB
   * - Input 1 dB compression
     - at least 100 mV
     - 126.7 mV
     - 126.7 mV
     - 185.8 mV
     - 186.3 mV
   * - Switch room
     - at least 0 mV
     - 369.1 mV
     - 369.1 mV
     - 496.5 mV
     - 496.5 mV
   * - Gm room (not a row)
     -
     - 21.1 mV
     - 21.1 mV
     - -4.3 mV
     - -4.3 mV
   * - IF DC offset, LO stopped (not a row)
     -
     - +22.2 mV
     - -22.2 mV
     - +25.9 mV
     - -25.9 mV

Against code zero (9.95 dB and 125.1 mV at ss_cold, 7.57 dB and 186.0 mV at ff_hot, from
the extracted runs that the README records), the full-scale codes cost about 0.4 dB of gain
and leave the 1 dB point where it was. The IF offset comes from knob 1 alone. It is read at
the balanced operating point with the LO stopped; with the LO running it is larger, and no
bench here reads it. The receiver's DC servo takes it, and row 4 of the specification is judged
at code zero.

The Gm pair's room is printed and not held. At ff_hot its Vds sits 4.3 mV under its Vdsat
with the codes at full scale and 5.1 mV under at code zero (the op_point bench at ff_hot reads
gm_vds 183.2 mV against gm_vdsat 188.3 mV), so the pair works at the edge of saturation at the
fast hot corner whatever the code. The gain and compression rows are met there. The trim moves
neither cp nor the pair's sources, so this belongs to the bias point, not to the trim.

These figures come from the extracted core (km_gm, km_quad and km_lobuf extracted, km_bias
and the whole km_trim as schematics), from ``signoff sim signoff/kokanee.toml trim_fullscale
--corner ss_cold,ff_hot -j 2`` at commit 54c473b, which took 24.9 CPU minutes for both
corners, each corner in two ngspice sessions.
