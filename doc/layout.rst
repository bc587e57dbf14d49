Layout of the core
==================

The transconductor (km_gm), the switching quad with its loads (km_quad) and the LO buffer
(km_lobuf) are drawn, each by a short Magic Tcl script (layout/km_gm.tcl, layout/km_quad.tcl,
layout/km_lobuf.tcl) that places the kit's own device generators and wires them with
straight shapes. `make layout` runs Magic on each script in a folder of its own under
build/layout/, adds the EXTBlock layer that Magic leaves out of its rppd cells
(layout/extblock.py), and prints the rule figures below (layout/rules.py). The bias block is
not drawn yet and is simulated as a schematic in every configuration.

km_gm
-----

.. image:: km_gm_layout.png
   :width: 100%

The two 3 pF coupling caps sit left and right of a core column, so every path on the rfp
side is the mirror image of the rfn side. In the core, from the top:

- the two gate-bias rppd with v_rfcm strapped across their tops, and the outputs cp and cn
  leaving at the top edge;
- the g1 and g2 buses, which swap tracks at the centre because the upper one faces open
  field and the lower one the pair. Where they cross, g2 jogs on Metal2 and g1 takes the
  image of that jog on Metal3;
- the pair as four segments of 8 fingers of 10 um in the order M1 M2 M2 M1, with 2-finger
  dummies at both ends and between the two M2 segments, whose gate, drain and source are on
  vss. Every segment ends in drain columns, and the middle dummy gives the cn columns at the
  centre the same vss neighbour that the cp columns have at the ends. The Metal2 straps are
  stacked cp, s1, s2, cn from the bottom and every Metal3 vertical crosses all four, so the
  two sides see the same crossings;
- the two rsil side by side, with a dummy on each side that has both ends on vss;
- the tail as three rows of 50 fingers of 5 um, its drain straps joined to the rsil ends by
  two 2 um Metal3 verticals, and nb_tail and vss leaving at the bottom edge.

Three substrate tie rows and a vss line at each core edge keep every N+ area near a tie.

km_quad
-------

.. image:: km_quad_layout.png
   :height: 600px

Each switch is two segments of three 10 um fingers. The two rows read M3 M4 M5 M6 over
M6 M5 M4 M3, so all four switches share one centroid, and the image about the vertical
centre line swaps M3 with M6 and M4 with M5 (ifp with ifn, cp with cn). The right half
takes its drain and source columns in the other order, so that every switch has one
segment of each orientation. Each row ends in 2-finger dummies tied to vss, and a tie ring
closes round the quad. The gp and gn buses run across the whole cell between the rows,
with equal length and crossings: the extracted gate loads are 15.26 fF and 15.06 fF
(`make extract` at commit 0a329d5).

Above the quad the two loads are each two 2 um by 6 um rppd segments in parallel, in the
order P N P N between dummy resistors shorted to vdd, and LVS matches each pair to the
schematic's 4 um by 6 um. The 1 pF IF cap sits at the top as two halves of 12.9 um by
25.8 um side by side, XCIFP on the left with ifp on its top plate and XCIFN on the right
with ifn on its top plate, so that each IF node carries one top plate and one bottom plate.
Below the quad, the bleed devices MBP and MBN alternate over six segments of three 3 um
fingers in one NWell tied to vdd, with dummies on vdd at both ends.

From the top quad row up, the right half of the cell is the image of the left with ifp and
ifn swapped. In each half an outer Metal3 line takes its net from the upper collector and
rises outside the bottom plate to the top plate on TopMetal1, and an inner line takes the
other net from the lower collector onto the bottom plate, so no IF line crosses the centre.
The quad rows take their buses in two orders, ifp, ifn, cp, cn from the outer edge of the
top row and ifn, ifp, cn, cp in the bottom row, which gives every net one outer and one
inner track. The outer bus of the bottom row faced the bleed rail where the top row's faced
the collectors, so a vss Metal2 strip over the top and bottom of the tie ring now screens
both. The cp and cn bleed buses swap tracks at the centre, since the upper track couples to
the vdd rail and the lower one to the gate line. Where they cross, cp jogs on Metal2 and cn
takes the image of that jog on Metal3.

Wiring balance
--------------

`make extract` prints the wiring capacitance of each differential pair of the merged
netlists (layout/balance.py), a net's figure being the sum of every capacitor on it,
couplings to other nets included, and fails a pair more than 0.5 fF apart. The figures
below are extracted, from `make extract` at commit 0a329d5. Before the split, ifn carried
the whole bottom plate of the IF cap and read 57.9 fF against 52.5 fF on ifp.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - First net
     - Second net
     - Difference
   * - km_gm
     - cp, cn
     - 41.49 fF
     - 41.29 fF
     - +0.20 fF
   * - km_gm
     - g1, g2
     - 39.09 fF
     - 39.20 fF
     - -0.12 fF
   * - km_quad
     - cp, cn
     - 52.53 fF
     - 52.44 fF
     - +0.09 fF
   * - km_quad
     - ifp, ifn
     - 68.05 fF
     - 68.08 fF
     - -0.03 fF

km_lobuf
--------

.. image:: km_lobuf_layout.png
   :width: 100%

The two 36.5 um output caps sit side by side at the top, with op and on on their top plates
and the output bias resistors ROP and RON between them. The 18 um input caps flank a core
column that holds, from the bottom, the tail, the pair and the loads. Apart from the pair and
its two gate straps, the image about the vertical centre line swaps every p net with its n
net (lop, ip, op, gp with lon, in, on, gn), so both outputs see the same wiring.

Each pair device is eight one-finger segments of 10 um at 0.26 um, sixteen in the order
M7 M8 M8 M7 M7 M8 M8 M7 M8 M7 M7 M8 M8 M7 M7 M8, which gives both devices one centroid, with a
2-finger dummy on vss at each end. The left
half has its sources on the left and the right half on the right, so each device has two
segments of each orientation. M7's gates meet on a Metal2 strap above the row and M8's on
one below it. The op, ls and on buses lie over the fingers in that order from the bottom, so
that a half turn of the row about its centre swaps M7 with M8, op with on and ip with in.

Each load is two 1.5 um by 2.6 um rppd segments in parallel, in the order P N P N between
dummy resistors shorted to vdd, and LVS matches each pair to the schematic's 3 um by 2.6 um.
A Metal3 line drops from every load segment across all three buses, and the outer two rise
to the output caps' top plates on TopMetal1. The tail is drawn as in km_gm, three rows of 50
fingers of 5 um between two tie rows. The input bias resistors RIP and RIN sit under the
input caps, with v_licm on a Metal4 line across the cell.

The wiring on each pair of nets, from the merged extraction of `make extract` (layout/balance.py,
which `make extract` runs on op/on and gp/gn), is given below.

.. list-table::
   :header-rows: 1

   * - Nets
     - p side
     - n side
     - Difference
   * - op, on
     - 38.77 fF
     - 38.67 fF
     - 0.10 fF
   * - gp, gn
     - 17.71 fF
     - 17.72 fF
     - 0.01 fF
   * - ip, in
     - 16.92 fF
     - 16.81 fF
     - 0.11 fF

The block's row drives the buffer alone from bench bias currents with the mixer's LO, 400 mV
differential peak through 50 ohm a side, into 121 fF a side, the gate load of the extracted
km_quad at 0.3 V of LO a gate. Its limit is twice the quad's sqrt(2) Vov at ss_cold in `make
budget`, since V_LO must hold it for the switches to steer fully. The budget's aim of 0.30 V
a gate at res bcs is set on the kit's LO line, which the runs read lower, and the row gives
0.26 V a gate at ff_cold. The figures are from ``signoff run signoff/km_lobuf.toml`` in CI on a
clean clone of commit 493979f, on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Differential LO peak at the gates
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - lobuf_block
     - 0.509 V
     - 0.496 V
     - 0.428 V
     - 0.527 V
     - 0.458 V
     - at least 0.225 V

Figures
-------

Area, tie distance and spacing come from `make layout` (layout/rules.py on the shapes that
each script drew). DRC, LVS and the wiring capacitance come from
``signoff run signoff/km_gm.toml``, ``signoff run signoff/km_quad.toml`` and
``signoff run signoff/km_lobuf.toml``, which run the kit's KLayout DRC deck, Magic's
extraction with netgen, and Magic's capacitance extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - km_gm
     - km_quad
     - km_lobuf
     - Rule
   * - Size
     - 134.6 um x 52.6 um
     - 29.0 um x 74.1 um
     - 81.2 um x 80.1 um
     -
   * - Area
     - 7080 um2
     - 2149 um2
     - 6501 um2
     -
   * - Largest distance of N+ outside a well to a substrate tie
     - 10.77 um
     - 7.10 um
     - 12.20 um
     - at most 20 um (LU.b)
   * - Least spacing beside Metal1 wider than 0.3 um
     - 0.33 um (run 3.83 um)
     - 0.37 um (run 1.00 um)
     - 0.39 um (run 33.58 um)
     - at least 0.22 um
   * - Least spacing beside Metal2 to Metal5 wider than 0.39 um, run above 1 um
     - 0.30 um (run 34.3 um)
     - 0.30 um (run 9.15 um)
     - 0.30 um (run 34.3 um)
     - at least 0.24 um
   * - Metal2 to Metal5 wider than 10 um over 10 um; TopMetal2 wider than 5 um over 50 um
     - none drawn
     - none drawn
     - none drawn
     - 0.6 um; 5 um
   * - DRC, kit deck
     - no violation
     - no violation
     - no violation
     -
   * - LVS
     - 9 devices and 7 ports match
     - 10 devices and 9 ports match
     - 13 devices and 9 ports match
     -
   * - Wiring capacitance, extracted
     - 358.3 fF
     - 206.9 fF
     - 346.8 fF
     -
   * - Extracted fingers, merged devices
     - 188 fingers, 4 transistors
     - 54 fingers, 8 transistors
     - 170 fingers, 4 transistors
     -

Sign-off DRC runs the kit's deck and remains the judge of both rules; the figures above are
the scripts' own account of them, on the shapes that each script drew (not on the kit
generators' own shapes). The deck's density rules and antenna rules are not run on a
block, and the current density of the lines is not checked by any deck. The quad's
0.26 um Metal1 columns carry up to about 0.25 mA each on average.

Extraction
----------

Magic extracts every gate finger as a device of its own (186 in km_gm against 3 in the
schematic), which would make each mixer run several times slower. `make extract` takes
signoff's extraction (capacitance only), merges the fingers of each device into one
instance with ng set to the finger count and the summed junction areas, names each
device after the schematic instance on the same nets, and keeps every wiring capacitor
(layout/merge_fingers.py). signoff then checks that this netlist matches the schematic and
holds Magic's capacitance before any row simulates it. A merged device draws one mismatch
sample, as the schematic's does.

The block rows of km_gm, km_quad and km_lobuf simulate signoff's own extraction, finger by
finger, while the mixer configurations simulate the merged netlist. The kit's model card
divides the outer fringe capacitance by ng (cfrw = 2e-16 / ng), so a merged device of ng
fingers carries 1/ng of the fringe that its fingers carry as separate devices. In km_lobuf
that was about 6 fF less gate-to-drain capacitance on each pair device of the first buffer,
and its block row at tt read 0.546 V on signoff's netlist against 0.561 V on the merged one
(benches/lobuf_block.sp run once in ngspice on build/merged/km_lobuf.spice, not repeated on
the redrawn buffer). The merged netlist keeps the schematic's form, in which the pair is one
device of eight fingers, so the mixer runs compare with the schematic runs on the same model
terms.
