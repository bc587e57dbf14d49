# kokanee-quad

kokanee-quad is a double-balanced CMOS mixer for the 2.4 GHz zero-IF receiver of a low-power
radio on IHP SG13G2. It runs on sg13_lv devices from 1.08 to 1.32 V over -20 to 85 C. An
rsil-degenerated NMOS pair on a single tail device turns the RF voltage into current, an NMOS
quad commutates it at the LO rate into rppd loads, a CML buffer drives the quad gates from
the LO input, and a cascode NMOS mirror biases everything from a 20 uA reference. Its main
figure is IIP2 under mismatch at the low supply, because even-order products land in
baseband, so the quad area, the LO swing and the load drop come from an error budget built
on the kit's mismatch sigmas (`make budget`).

```
                 vdd
                  |
 lop, lon --> [km_lobuf] -- gp, gn (AC-coupled, biased at v_locm) --+
                                                                    v
 rfp, rfn --> [km_gm] -- cp, cn --------------------------------> [km_quad] --> ifp, ifn
                ^                                                   ^    (rppd loads,
                | nb_tail, v_rfcm                 pb_bleed (bleed)  |     1 pF IF filter)
 iref -----> [km_bias] ---------------------------------------------+
                  |        nb_lo, v_licm, v_locm to km_lobuf
                 vss
```

## Results

RESULTS_TABLE

Rows that are not met or not built yet are in signoff/pending, which CI prints.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 20 uA reference current into the bias mirror |
| rfp, rfn | input | RF, AC-coupled, from a 100 ohm differential source |
| lop, lon | input | LO, 2.44 GHz sine, 400 mV differential peak through 50 ohm a side |
| ifp, ifn | output | IF, drives 10 kohm across and 2 pF from each pin to vss |

## Using it

The cells are xschem schematics under cells/, netlisted into build/ by make. The mixer's top
level, spice/km_mixer.spice, is SPICE written by hand. The benches under benches/ are plain
ngspice decks with Python post scripts, and measure/ holds the tone extractor they share.

    make typical    # the typical-corner benches, then their table
    make check      # the tests, then signoff run on every configuration (what CI runs)

Other targets: `make netlists`, `make budget` (the error budget and its size choices) and
`make offset-step` (the known answer of the offset model, recorded in doc/design_review.rst).

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy
and pytest, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff
run` judges every figure against the specification's limits at its corners, and its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still
failing is on the pending list.
