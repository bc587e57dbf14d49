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

km_gm, km_quad and km_lobuf are drawn (doc/layout.rst), and every row of `signoff run
signoff/kokanee.toml` simulates them as extracted from their layouts (capacitance only), with
the bias block still a schematic. signoff's table calls such runs "met on the schematic"
because not every cell has a layout. The figures marked "core extracted" below were recorded
with km_gm and km_quad extracted and the LO buffer as a schematic. With km_lobuf extracted as
well, `signoff sim signoff/kokanee.toml conv_gain --corner tt` reads 8.82 dB, and the
op_point bench run the same way reads 296 mV of LO a gate. Rows 1 and 4 of the specification ask for the
schematic, so `signoff run signoff/kokanee_schematic.toml` keeps conv_gain_tt and dc_offset
gating on the schematic netlists (junction areas from the kit's device models, estimated wire
loads). The corners are those of the specification: tt (1.2 V, 27 C), ss_cold and ss_hot
(1.08 V, -20 and 85 C, slow devices, worst-case passives), ff_cold and ff_hot (1.32 V, fast
devices, best-case passives). The IIP2 row of the specification is judged on the
real-number model's Monte Carlo (doc/model.rst), and the transistor Monte Carlo of IIP2
(`make iip2-mc`) stands beside it as a recorded figure of the schematic. The datasheet is
doc/datasheet.rst.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Conversion gain at typical | at least 8 dB | 8.98 dB | tt | schematic (kokanee_schematic) |
| | | 8.81 dB | tt | core extracted (kokanee) |
| Conversion gain at every corner | at least 5 dB | 7.62 dB worst (7.62 to 9.94) | ff_hot | core extracted |
| Input 1 dB compression | at least 100 mV | 126.0 mV worst (126.0 to 187.8) | ss_cold | core extracted |
| IF DC offset, mean +/- 3 sigma, 50 samples | within 25 mV | 6.70 mV (mean 0.16, sigma 2.18 mV) | ss_cold | schematic (kokanee_schematic) |
| | | 9.03 mV (mean -1.10, sigma 2.64 mV) | ss_cold | core extracted |
| IIP2, 5th percentile of the model Monte Carlo (2,000 samples a run, two seeded runs a corner) | at least +35 dBm (stretch +45 dBm) | +51.1 dBm at ss_cold, +48.9 dBm at ss_hot, the lower run of each | ss_cold, ss_hot | model, coefficients from the core extracted |
| IIP2, transistor Monte Carlo of 20 seeds a corner, recorded by `make iip2-mc` | (judged on the model) | +51.1 dBm (half-normal +50.7) at ss_cold, +50.3 dBm (half-normal +48.6) at ss_hot | ss_cold, ss_hot | schematic |
| Supply current | at most 10 mA | 7.47 mA | tt | core extracted |
| DSB noise figure (stretch), an estimate from .noise | at most 12 dB | 5.60 dB | tt | core extracted |
| Model gain against the transistors | within 0.5 dB | 0.139 dB worst (0.001 to 0.139) | ss_cold | model against core extracted |

With the core extracted, the conversion gain is 8.81 dB at tt, 9.94 at ss_cold, 7.96 at
ss_hot, 9.35 at ff_cold and 7.62 at ff_hot, and the 1 dB point is 151.9 mV at tt, 126.0 at
ss_cold, 151.3 at ss_hot, 143.0 at ff_cold and 187.8 at ff_hot. On the schematic they were
0.1 to 0.2 dB and 4 to 9 mV higher. `make crossings` meets every row at the four crossings
that no sign-off corner has, on the schematic (doc/crossings.rst, 6.82 dB of gain at worst)
and with the core extracted (doc/crossings_extracted.rst, 6.63 dB at worst, both with slow
devices and best-case passives at 85 C and 1.08 V).

The matched runs of `make iip2-mc` read +79.1 dBm at ss_cold and +70.0 dBm at ss_hot on the
schematic, which is the floor of the method. With the core extracted the matched mixer reads
+64.6 and +57.9 dBm (`make iip2-extracted`, doc/iip2_matched_extracted.rst), above the +55 dBm
that the wiring may cost. Its IF offset is -1.0 and -0.8 mV there, and the IF cap's bottom
plate loads ifn with about 5 fF more than ifp, so the wiring adds a systematic IM2 of 1.5 and
2.5 uV, which the model carries in its constant term c0 (+66.3 and +57.5 dBm alone).

The IM2 that is left has three sources of similar weight in the worst seeds. The first is the
IF DC offset acting on the quad's output-side third-order term, about 0.7 to 0.9 uV of IM2 per
mV of offset at 18.8 mV tones. The others are the switches' beta mismatch and the product of
Gm and switch mismatch. The first cut's common-mode IM2 came from the bias network, whose tail
gates were high-impedance nodes at baseband, so each tail gate now has a cascode diode of its
own.

## Sizing from the error budget

`make budget` reads the kit's mismatch sigmas and sheet resistances from its model files,
characterises single devices at tt, ss_cold, ss_hot and ff_cold, and runs a few short
matched simulations of the drawn schematics: an operating point with V_LO at each of those
corners, conv_gain at tt, a forced-offset iip2_pair (10 uA from ifn to ifp) at both slow
corners, and a common-mode bench of km_gm with km_bias into the quad's input impedance at
both slow corners. The kit's LO and gain lines are scaled to these runs at the drawn sizes.
It then chooses the quad, the LO load and the IF load, and a test holds the schematics to
its choices. The runs take about 4 CPU minutes, four at a time.

The IIP2 under mismatch is built from what the transistor runs showed. Most of the IM2 is
k_os times the IF DC offset, so each offset path (the two pairs' VT difference, and the
loads' mismatch) becomes an IIP2 line with the IM2 at 1.96 sigma. The switch path carries
the offset-step ratio of 1.59 that `make offset-step` measured at ss_cold. The transconductor's
common-mode IM2 current k_cm, through the load and switch imbalances, and the switches'
beta term are separate lines. The product of Gm and switch mismatch is left to the
transistor Monte Carlo. k_os is measured on the drawn quad and held for every candidate.

| Choice | Value | Rule |
|---|---|---|
| Quad M3 to M6 | 60 um / 0.18 um, 6 fingers (XMSR 6 um / 0.18 um) | least gate capacitance, at the drawn length, whose IIP2 terms together reach +48 dBm at the 95th percentile at both slow corners (the stretch row plus 3 dB for the product term), whose 3-sigma switch share of the offset is within half the limit, and whose sqrt(2) Vov fits inside V_LO. A narrower quad than the drawn one must clear the aim by 0.5 dB |
| LO load | rppd 1 um / 0.6 um (224 ohm at tt) | shortest that gives 0.30 V per gate at res bcs on the kit's LO line |
| IF load | rppd 4 um / 6 um, 1.5 squares (406 ohm at tt) | the squares that put the scaled gain line nearest the gain row plus 1 dB at tt, at the least area whose load path keeps the root sum of both offset paths at +51 dBm or more at both slow corners |
| cp level | XRSL 13 um, cp 0.289 V at ss_cold | held at the first-cut level, because k_os falls steeply as the quad's Vds grows and a lower cp puts the Gm pair in triode |

The budget's IIP2 lines at the slow corners are given below (`make budget`, from kit runs
and schematic mixer runs, 95th percentile), beside the transistor Monte Carlo of `make
iip2-mc`. The root sum of every line lies within 0.7 dB of the Monte Carlo's half-normal
estimate at both corners. The two offset paths alone read 6 dB high at ss_cold, where the
beta term sets the figure.

| Line | ss_cold | ss_hot |
|---|---|---|
| k_os, from the forced-offset pair | 0.69 uV/mV | 0.94 uV/mV |
| k_cm, from the km_gm bench | 0.61 mA/V^2 | 0.34 mA/V^2 |
| Switch offset path | +58.6 dBm | +52.3 dBm |
| Load offset path | +62.4 dBm | +57.8 dBm |
| Offset paths, root sum | +57.1 dBm | +51.2 dBm |
| Common-mode load and switch paths | +70.0 and +66.2 dBm | +73.0 and +67.5 dBm |
| Switch beta term | +51.2 dBm | +51.0 dBm |
| Every line, root sum | +50.0 dBm | +48.0 dBm |
| Transistor Monte Carlo, 5th percentile (half-normal) | +51.1 (+50.7) dBm | +50.3 (+48.6) dBm |

The simulated V_LO is 0.29 V at ss_cold, about 19 % under the kit's LO line, and the gain line
reads 0.75 dB above the conv_gain run at tt before it is scaled. The headroom stack at ss_cold
is printed beside the operating-point run, and every level agrees within 20 mV except ifp,
v_locm, v_licm and ls, where the run's branch currents are 7 to 10 % under nominal (the
printout gives each cause). Its window at the RF peak is +29 mV on the kit's Vdsat, but cp sits
93 mV under it, so the Gm tail is allowed into triode at the compression peak. The compression
row at ss_cold reads 130.3 mV on the schematic against its limit of 100 mV.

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
The kit's device subcircuits work out source and drain areas and perimeters from w, l and ng
when a netlist gives none, so the schematics are simulated with junction areas. The drawn
cells' schematics carry no wire loads, since LVS compares them with the layout; make writes
variants with the first cut's estimates put back (build/wired/, benches/wired_variant.py),
which the schematic configuration, the budget and the offset-step bench simulate. Every replica
bias is open-loop and the mirror is fed by the reference, so the mixer has no feedback loop
to stabilise and no self-biased circuit to start.

    make typical    # the typical-corner benches, then their table
    make check      # the tests and signoff run on every configuration (what CI runs)

Other targets: `make netlists`, `make budget` (the error budget and its size choices),
`make offset-step` (the known answer of the offset model at every corner, written to
doc/offset_step.rst), `make iip2-mc`, `make model-check` (the model's IIP2 against each
transistor seed, written to doc/model_check.rst), `make model-tb` (the model's testbenches, also
run by `make check`), `make datasheet-plots` (the datasheet's curves from the sign-off runs),
`make crossings`, and for the drawn core `make layout`, `make extract`, `make pictures`,
`make crossings-extracted` and `make iip2-extracted`.

## The model

model/km_mixer.sv is a real-number SystemVerilog model of the whole mixer for the chip's
simulations in Icarus Verilog, with real ports rfp, rfn, lop, lon, ifp and ifn. It reads
its parameters from a file named by `+km_mixer_params=FILE`, which the model_gain bench
writes per corner from block runs (km_gm into the quad's input, km_quad with its loads and
km_lobuf, each with km_bias). model/km_mixer_run.sv drives it with sines for the benches. The
iip2_yield bench measures the kit's sigmas on 40 unsplit copies of each matched pair, takes
the IM2 coefficients from single-device steps of the whole mixer with mismatch off, and draws
2,000 model samples. doc/model.rst gives the equations, where each parameter comes from, and
the figures. `make model-check` predicts each transistor seed of `make iip2-mc` from that
seed's own draws (doc/model_check.rst): over the 20 seeds the model's 5th percentile reads
+50.6 dBm against +51.1 dBm at ss_cold and +48.9 against +50.3 dBm at ss_hot on the schematic.
The largest term is the product of the LO buffer's offset with the Gm's.

## Layout

km_gm, km_quad and km_lobuf are drawn by the Magic Tcl scripts under layout/ with the kit's
device generators, common-centroid with dummies (doc/layout.rst, with the area, the
substrate-tie distance and the wide-line spacings of each). `make layout` writes
build/layout/CELL.gds, which is never committed, and `make extract` takes signoff's
extraction with the fingers of each device merged into one instance. signoff/km_gm.toml,
signoff/km_quad.toml and signoff/km_lobuf.toml judge each cell alone: DRC in the kit's deck,
LVS, and one row whose bench drives that block from bench sources (the Gm's
transconductance into the quad's input, the quad's IF volts per ampere of RF current, the
LO buffer's differential LO at the quad gates), with limits from the budget.

![km_gm](doc/km_gm_layout.png)
![km_quad](doc/km_quad_layout.png)
![km_lobuf](doc/km_lobuf_layout.png)

`make iip2-mc` runs the transistor Monte Carlo of IIP2 (20 seeds at ss_cold and ss_hot, about
30 CPU minutes) into doc/iip2_mc.rst, and `make iip2-mc SAMPLES=2 CORNERS=ss_cold` only prints.

The specification's ranges allow corners that CI never runs, such as slow devices with
best-case passives at 85 C and 1.08 V. `make crossings` runs conv_gain, compression, a nominal
dc_offset and the op_point bench at four of them, from benches/crossings.toml, and writes the
figures beside their limits to doc/crossings.rst. The op_point bench prints each block's
currents, replica levels, V_LO and the Vds and Vdsat of the tail, a Gm device and a switch,
and it runs at the sign-off corners too (`signoff sim signoff/kokanee.toml op_point --corner
tt`). The crossings configuration is kept under benches/ because `make check` runs every
configuration under signoff/.

## Tools

The project needs ngspice 45, xschem, Magic 8.3 with the kit's Magic setup, a Python with
the klayout module (PYTHON_EXE), the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13
(iverilog and vvp), Python 3 with numpy, pytest and matplotlib, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff
run` judges every figure against the specification's limits at its corners, and its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still
failing is on the pending list. `make check` runs it on every configuration under signoff/:
kokanee.toml (every row, core extracted, with the model's two rows), kokanee_schematic.toml
(rows 1 and 4 on the schematic, with two planted faults: the quad's gates swapped, and the
PMOS copy that feeds the Gm tail drawn with 20 fingers instead of 28, which moves the model's
gm_s and gain), and km_gm.toml, km_quad.toml and km_lobuf.toml (DRC, LVS and each block's
own row, with a planted layout fault in the quad and one in the LO buffer).
