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

Knob 1's unit is an rppd of 0.5 um by 31 um (15.88 kohm at tt), the loads' own material, so
the ratio to the load tracks over corners. The full scale is 5 % of one load's conductance,
and each switch finger is 0.5 um by 0.13 um of sg13_lv_pmos at the vdd end. A NAND2 of the
bit and the side select drives each switch.

Knob 2's unit is a cap_cmim of 6.45 um square, 63.44 fF at tt from the kit's 1.5 fF/um^2 and
40 aF/um of fringe. It is the square whose 63 copies give the full scale set in the
generator (FULL_SCALE_PF, 4.0 pF for now, to be set again from the leverage record). Each
unit has its PLUS plate on the IF node and its bottom plate on the switch, which is
sg13_lv_nmos of 0.5 um by 0.13 um a finger at the vss end. An open switch then hides the
bottom plate's parasitic and its own junction behind the unit's capacitance. One finger is
1.9 kohm at ss_cold against the unit's 502 kohm at 5 MHz, so the switch adds a loss of
0.38 % of the leg's susceptance and the knob stays a capacitance at the IM2 frequency.

Each knob 2 switch gate is driven by a transmission gate that passes the bit when its side
is chosen and a pull-down that holds the gate low otherwise. That is three devices a leg
against six for a NAND2 and an inverter. We chose it because every device of km_trim is
evaluated at each time step of every whole-mixer transient, and the codes never change
during one.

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
     - 123.07 uS
     - 3.9753 pF
   * - Full scale, sign 1 (ifn)
     - 123.07 uS
     - 3.9753 pF
   * - Step (LSB)
     - 1.9535 uS
     - 63.10 fF
   * - Largest DNL
     - 0.00005 LSB
     - 0.0078 LSB
   * - At code zero, each side
     - 0.0024 uS
     - 236.91 fF
   * - Conductance over susceptance at full scale
     -
     - 0.29 %

The 236.91 fF at code zero is the whole cell's capacitance on each IF node. Knob 2's open
legs are about 21 fF of it (63 units of 63.44 fF less the 3.975 pF that the full scale adds),
the estimated wire loads of both knobs are 30 fF, and the rest is knob 1's open rppd chains.
Both sides carry the same amount, so code zero does not unbalance the IF nodes. Knob 1's full
scale is 5.0 % of the 406 ohm load at tt.

These are schematic figures (km_trim with its estimated wire loads) at tt from
``signoff sim signoff/kokanee.toml trim_dac --corner tt`` at commit 8cd579e, which took
about 15 CPU seconds. The bench is judged by no row and was run at tt only.

Full-scale codes
----------------

The project's rows trim_fullscale_gain, trim_fullscale_ip1db, trim_fullscale_switch_room and
trim_fullscale_gm_room hold the mixer to the specification's gain and compression limits, and
hold the quad switches and the Gm pair in saturation at balance, with both codes at
(+63, +63) and at (-63, -63). benches/trim_fullscale.py runs the conv_gain, compression and
op_point decks at each pair and prints the worst of each figure. The room of a device is its
Vds less its Vdsat at the balanced operating point, as the budget's stack and the op_point
bench state it, taken over all four switches and both Gm devices.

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
     - 9.757 dB
     - 9.757 dB
     - 7.383 dB
     - 7.382 dB
   * - Input 1 dB compression
     - at least 100 mV
     - 125.99 mV
     - 125.98 mV
     - 185.21 mV
     - 185.69 mV
   * - Switch room
     - at least 0 mV
     - 367.3 mV
     - 367.3 mV
     - 494.6 mV
     - 494.6 mV
   * - Gm room
     - at least 0 mV
     - 20.8 mV
     - 20.8 mV
     - -4.7 mV
     - -4.7 mV
   * - IF DC offset
     - (not a row)
     - +10.6 mV
     - -10.6 mV
     - +12.3 mV
     - -12.3 mV

Against code zero (9.95 dB and 125.1 mV at ss_cold, 7.57 dB and 186.0 mV at ff_hot, from
the extracted runs that the README records), the full-scale codes cost about 0.2 dB of gain
and leave the 1 dB point where it was. The IF offset comes from knob 1 alone.

trim_fullscale_gm_room is missed at ff_hot. The Gm pair's Vds sits 4.7 mV under its Vdsat
there with the codes at full scale, and already 5.1 mV under at code zero (the op_point
bench at ff_hot reads gm_vds 183.2 mV against gm_vdsat 188.3 mV). The trim does not cause
the miss, since the codes move neither cp nor the pair's sources, and the row stays in
signoff/pending until the bias point gives the pair its room at the fast hot corner.

These figures come from the extracted core (km_gm, km_quad and km_lobuf extracted, km_bias
and km_trim as schematics), from ``signoff sim signoff/kokanee.toml trim_fullscale --corner
ss_cold`` at commit 0f62aae and the same command at ff_hot. Each corner took about 20 CPU
minutes (21.4 at ss_cold, 18.7 at ff_hot) in two ngspice sessions.
