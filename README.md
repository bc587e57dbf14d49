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
because not every cell has a layout. Rows 1 and 4 of the specification ask for the schematic,
so `signoff run signoff/kokanee_schematic.toml` keeps conv_gain_tt and dc_offset gating on the
schematic netlists (junction areas from the kit's device models, estimated wire loads). The
corners are those of the specification: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and
85 C, slow devices, worst-case passives), ff_cold and ff_hot (1.32 V, fast devices, best-case
passives). The IIP2 row of the specification is judged on the real-number model's Monte Carlo
(doc/model.rst), and the transistor Monte Carlo of IIP2 (`make iip2-mc`) stands beside it as a
recorded figure of both netlists. The figures below come from `bash .ci/run` on a clean clone
of commit 581f14f, every row at trim code zero with km_trim's code-zero netlist, except the
transistor Monte Carlo rows of `make iip2-mc`, which were recorded before km_trim joined the
netlist. The datasheet is doc/datasheet.rst, whose performance table takes its IIP2 rows from
the same CI run and its other rows from commit 493979f, before the trim.

| Row | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Conversion gain at typical | at least 8 dB | 8.96 dB | tt | schematic (kokanee_schematic) |
| | | 8.78 dB | tt | drawn cells extracted (kokanee) |
| Conversion gain at every corner | at least 5 dB | 7.57 dB worst (7.57 to 9.95) | ff_hot | extracted |
| Input 1 dB compression | at least 100 mV | 125.1 mV worst (125.1 to 186.0) | ss_cold | extracted |
| IF DC offset, mean +/- 3 sigma, 50 samples | within 25 mV | 7.59 mV worst of mean +/- 3 sigma | ss_cold | schematic (kokanee_schematic) |
| | | 8.05 mV (mean -0.71, sigma 2.45 mV) | ss_cold | extracted |
| IIP2, 5th percentile of the model Monte Carlo (2,000 samples a run, two seeded runs a corner) | at least +35 dBm (stretch +45 dBm) | +51.5 dBm at ss_cold, +44.7 dBm at ss_hot (stretch missed), the lower run of each | ss_cold, ss_hot | model, coefficients from the extracted netlist |
| IIP2 after the trim search, same samples (project row) | at least +65 dBm | +82.6 dBm at ss_cold, +75.0 dBm at ss_hot | ss_cold, ss_hot | model, trimmed by km_cal in Icarus |
| IIP2, transistor Monte Carlo of 40 seeds a corner, recorded by `make iip2-mc` | (judged on the model) | +52.6 dBm (half-normal +51.4) at ss_cold, +44.9 dBm (half-normal +44.6) at ss_hot | ss_cold, ss_hot | extracted |
| | | +56.2 dBm (half-normal +54.7) at ss_cold, +50.4 dBm (half-normal +48.6) at ss_hot | ss_cold, ss_hot | schematic |
| Supply current | at most 10 mA | 7.87 mA | tt | extracted |
| DSB noise figure (stretch), an estimate from .noise | at most 12 dB | 5.60 dB | tt | extracted |
| Model gain against the transistors | within 0.5 dB | 0.203 dB worst (0.042 to 0.203) | ss_cold | model against extracted |

With the drawn cells extracted, the conversion gain is 8.78 dB at tt, 9.95 at ss_cold, 7.90 at
ss_hot, 9.31 at ff_cold and 7.57 at ff_hot, and the 1 dB point is 151.2 mV at tt, 125.1 at
ss_cold, 150.6 at ss_hot, 142.8 at ff_cold and 186.0 at ff_hot. The transistor Monte Carlo on
the extracted netlist meets the project's untrimmed aim of +48 dBm at ss_cold and misses it at
ss_hot, where its 5th percentile lies under the stretch row's +45 dBm. The model that judges
the row read +47.5 dBm there before km_trim joined the netlist and reads +44.7 dBm with it,
because the mismatch-free mixer's IM2 at ss_hot moved by about 1 uV, within the method's floor
(signoff/pending, iip2_stretch_ss_hot). No extracted seed lies under +44.2 dBm. The crossings records
(doc/crossings.rst, doc/crossings_extracted.rst) are of the circuit before the LO buffer and
the bias block were redrawn and were not run again.

The matched runs of `make iip2-mc` read +75.2 dBm at ss_cold and +100.6 dBm at ss_hot on the
schematic, above the method's floor. With the drawn cells extracted the matched mixer reads
+69.7 and +57.4 dBm, above the +55 dBm that the wiring may cost, with an IF offset of -1.1 and
-0.7 mV. Splitting the IF cap into two cross-connected halves balanced ifp and ifn within
0.1 fF but left this systematic IM2 where it was, so it does not come from the IF nodes'
wiring. The model carries it in its constant term c0.

The worst extracted seeds were analysed by reading each seed's draws back and replaying them
on a matched netlist (doc/failures/extracted-iip2-tail.rst). At ss_cold the tail came from
two products, the bias block's current error times the switch and load mismatch and the Gm
pair's L mismatch times the LO buffer's asymmetry; the LO buffer and the bias mirror were
redrawn for it. At ss_hot the switches' own L mismatch dominates. Three recorded switch sizes
on the extracted wiring (84 um by 0.25 um, 42 um by 0.18 um and by 0.13 um) did not reach
+48 dBm by both estimates with the matched run above +55 dBm: the longer switch read +42.7 dBm
and the smaller ones at most +47.5 dBm (half-normal +45.4 dBm), so the aim stays open with the
drawn design's +44.9 dBm as its best figure.

The first cut's common-mode IM2 came from the bias network, whose tail gates were
high-impedance nodes at baseband, so each tail gate has a cascode diode of its own.

## Sizing from the error budget

`make budget` reads the kit's mismatch sigmas and sheet resistances from its model files,
characterises single devices at tt, ss_cold, ss_hot and ff_cold, and runs short matched
simulations of the drawn schematics: an operating point with V_LO at each of those corners,
conv_gain at tt, a forced-offset iip2_pair (10 uA from ifn to ifp) at both slow corners, a
common-mode bench of km_gm with km_bias into the quad's input impedance at both slow corners,
and six iip2_pair runs of the whole mixer at both slow corners with the IM2 variant's steps
(none, M7's gate, M1's gate, both gates, the op load, the op load with M1's gate). The kit's LO
and gain lines are scaled to these runs at the drawn sizes, which the budget reads from the
netlists in build/. It then chooses the quad, the LO pair, the LO loads and the IF load, and a
test holds the schematics to its choices. The runs take about 9 CPU minutes, four at a time.

The IIP2 under mismatch is built from what the transistor runs showed. Most of the IM2 is
k_os times the IF DC offset, so each offset path (the two pairs' VT difference, and the
loads' mismatch) becomes an IIP2 line with the IM2 at 1.96 sigma. The switch path carries
the offset-step ratio of 1.58 that `make offset-step` measured at ss_cold. The transconductor's
common-mode IM2 current k_cm, through the load and switch imbalances, and the switches'
beta term are separate lines. The product of Gm and switch mismatch is left to the
transistor Monte Carlo. k_os is measured on the drawn quad and held for every candidate.

The LO buffer enters through the products of its pair offset and of its load mismatch with the
Gm pair's offset, the largest IM2 term with the first-cut buffer (Real-number model, IIP2
yield). Each pair offset is taken from the kit's mismatch models at the device's own current: VT and
mobility over the gate area, and the kit's one L draw a device through dVgs/dL from devices
5 nm shorter and longer, since that draw moves VT and beta together. The loads' mismatch is
that of the rppd body, as for the IF load. c_lo_gm and c_lor_gm are the mixed differences of
the step runs, measured on the drawn buffer and held for every candidate. Each product becomes
an IIP2 line with its IM2 at 2.18 sigma_a sigma_b, the 95th percentile of the product of two
independent normals.

| Choice | Value | Rule |
|---|---|---|
| Quad M3 to M6 | 60 um / 0.18 um, 6 fingers (XMSR 6 um / 0.18 um) | least gate capacitance, at the drawn length, whose IIP2 terms together reach +48 dBm at the 95th percentile at both slow corners (the stretch row plus 3 dB for the product term), whose 3-sigma switch share of the offset is within half the limit, and whose sqrt(2) Vov fits inside V_LO. A narrower quad than the drawn one must clear the aim by 0.5 dB, and the drawn quad is held while it lies within 0.5 dB under the aim |
| LO pair M7, M8 | 80 um / 0.26 um, 8 fingers (XMCR 4 um / 0.26 um) | shortest length, at the drawn W/L in fingers of 10 um, whose offset times the Gm offset reaches +62 dBm at the 95th percentile at both slow corners. That is 10 dB above the untrimmed aim of +48 dBm, where the line costs the whole about 0.4 dB, and 4 dB more for the product's heavy tail, which grows 8.4 dB from the 95th to the 99.9th percentile against 4.5 dB for a normal |
| LO loads RLOP, RLON | rppd 3 um / 2.6 um (248 ohm at tt) | narrowest width whose mismatch times the Gm offset reaches the same +62 dBm, each width at the shortest length that gives 0.30 V per gate at res bcs on the kit's LO line. The drawn load is held at its own length while its line reaches the aim and it gives the swing |
| IF load | rppd 4 um / 6 um, 1.5 squares (406 ohm at tt) | the squares that put the scaled gain line nearest the gain row plus 1 dB at tt, at the least area whose load path keeps the root sum of both offset paths at +51 dBm or more at both slow corners; the drawn load is held while it lies within 0.5 dB under that |
| cp level | XRSL 13 um, cp 0.289 V at ss_cold | held at the first-cut level, because k_os falls steeply as the quad's Vds grows and a lower cp puts the Gm pair in triode |

Every rule holds the drawn size while its figure lies within 0.5 dB of its aim, because the
figures that the rules read move by about that much between equivalent netlists: k_os moved by
5 % when the IF cap was split into two halves, which flipped the quad and IF load choices on
noise. The LO pair and loads were sized from the extracted transistor Monte Carlo
(doc/failures/extracted-iip2-tail.rst), and the budget shows them 4.5 and 7.8 dB above the LO
aim; on its own the rule would print a LO pair of 60 um / 0.2 um and LO loads of rppd 2 um /
1.4 um, which give less V_LO.

The budget's IIP2 lines at the drawn sizes are given below (`make budget`, from kit runs and
schematic mixer runs, 95th percentile), beside the transistor Monte Carlo of `make iip2-mc` on
the schematic.

| Line | ss_cold | ss_hot |
|---|---|---|
| k_os, from the forced-offset pair | 0.72 uV/mV | 0.87 uV/mV |
| k_cm, from the km_gm bench | 0.62 mA/V^2 | 0.34 mA/V^2 |
| Switch offset path | +58.4 dBm | +52.4 dBm |
| Load offset path | +62.1 dBm | +58.5 dBm |
| Offset paths, root sum | +56.9 dBm | +51.5 dBm |
| Common-mode load and switch paths | +69.9 and +66.3 dBm | +73.1 and +67.1 dBm |
| Switch beta term | +51.3 dBm | +50.4 dBm |
| Every line above, root sum | +50.1 dBm | +47.8 dBm |
| c_lo_gm and c_lor_gm, from the step runs | 358 and 30.7 V/V^2 | 249 and 30.9 V/V^2 |
| LO pair, LO load and Gm pair offsets, 1 sigma | 1.34 mV, 0.80 %, 3.16 mV | 1.23 mV, 0.80 %, 3.36 mV |
| LO pair offset x Gm offset | +66.5 dBm | +67.9 dBm |
| LO load mismatch x Gm offset | +72.3 dBm | +69.8 dBm |
| Every line with the LO products, root sum | +49.9 dBm | +47.8 dBm |
| Transistor Monte Carlo on the schematic, 5th percentile (half-normal) | +56.2 (+54.7) dBm | +50.4 (+48.6) dBm |

The simulated V_LO is 0.296 V at ss_cold, 38 % under the kit's LO line, which fits the larger LO
pair less well than it fitted the first cut's, and the gain line reads 0.76 dB above the
conv_gain run at tt before it is scaled. The headroom stack at ss_cold
is printed beside the operating-point run. It takes each branch at the current that its copy
carries at its own Vds in that run, with the reference raised 2 % by the benches' 1 Mohm from
vdd to iref, and every level agrees within 20 mV (ifp, +12.5 mV, the furthest). Its window at the RF peak is +28 mV on the kit's Vdsat, but cp sits under it, so the Gm tail
is allowed into triode at the compression peak. The compression row at ss_cold reads 125.1 mV
with the drawn cells extracted against its limit of 100 mV.

Rows that are not met or not built yet are in signoff/pending, which CI prints.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 20 uA reference current into the bias mirror |
| rfp, rfn | input | RF, AC-coupled, from a 100 ohm differential source |
| lop, lon | input | LO, 2.44 GHz sine, 400 mV differential peak through 50 ohm a side |
| ifp, ifn | output | IF, drives 10 kohm across and 2 pF from each pin to vss |
| trim_load0..6 | input | IIP2 trim knob 1 (load conductance), bit 6 the sign, bits 5 to 0 the magnitude; code zero adds nothing |
| trim_phase0..6 | input | IIP2 trim knob 2 (IF capacitance), coded as trim_load |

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
run by `make check`), `make trim-check` (the model's two trim knobs against large-code pairs of
the extracted core at both slow corners, written to the trim records under model/ and to
doc/trim_check.rst), `make datasheet-plots` (the datasheet's curves from the sign-off runs),
`make crossings`, and for the drawn core `make layout`, `make extract` (which prints the wiring
balance of every differential pair), `make pictures` and `make crossings-extracted`.

## The model

model/km_mixer.sv is a real-number SystemVerilog model of the whole mixer for the chip's
simulations in Icarus Verilog, with real ports rfp, rfn, lop, lon, ifp and ifn. It reads
its parameters from a file named by `+km_mixer_params=FILE`, which the model_gain bench
writes per corner from block runs (km_gm into the quad's input, km_quad with its loads and
km_lobuf, each with km_bias). model/km_mixer_run.sv drives it with sines for the benches. The
iip2_yield bench measures the kit's sigmas on 200 unsplit copies of each matched pair, takes
the IM2 coefficients from single-device steps of the whole mixer with mismatch off, and draws
2,000 model samples. Besides the pairs' offsets and the loads' mismatch it draws the quad
current's deviation that the bias block's mismatch sets, from 200 copies of the bias block
with the whole Gm, and the switches' length mismatch, each with its own IM2 terms.
doc/model.rst gives the equations, where each parameter comes from, and the figures.
`make model-check` predicts each
transistor seed of `make iip2-mc` from that seed's own draws on both netlists
(doc/model_check.rst, 98 CPU minutes). The model's Monte Carlo lies within 3 dB of the
extracted transistors' 5th percentile at both slow corners: -1.44 dB against the empirical
estimate and -0.19 dB against the half-normal one at ss_cold, +2.54 and +2.82 dB at ss_hot. On
the schematic it reads -2.01 and -0.54 dB at ss_cold and -4.20 and -2.41 dB at ss_hot.

## IIP2 trim and calibration

km_trim hangs two 7-bit sign-magnitude DACs on the IF nodes (doc/trim_dac.rst). Knob 1
(trim_load) adds rppd legs from vdd onto ifp or ifn, each switched by a PMOS at its vdd end,
up to 11 % of one load's conductance. Knob 2 (trim_phase) adds cap_cmim legs from ifp or ifn
to vss through NMOS switches, up to 3 pF, which at the 5 MHz IM2 acts as an imaginary load
mismatch. Bit 6 picks the side (0 for ifp). The IM2 is a phasor whose terms do not share one
phase, so one real knob would cancel only its projection. The leverage record (doc/trim.rst,
`make trim-leverage`, extracted core) put the capacitor 73 to 89 degrees from knob 1 with
mismatch off at tt, ss_cold and ss_hot, and found no leverage in the gate-bias candidates. On
one of the eight judged seeds knob 1 itself nearly vanished and the angle fell to 12 degrees
(doc/failures/knob2-angle.rst), so the 60-degree aim stands open in signoff/pending.

Every row of the specification is judged at code zero, and the rows simulate km_trim's
code-zero netlist, which keeps every resistor and capacitor of the DAC and leaves out its open
switches and decode (148 transistors, which made a conv_gain transient four times as long).
The trim_zero rows hold it to the full DAC: at tt the gain agrees within 1e-4 dB and the IF
levels within 1 uV. The trim_fullscale rows run the whole DAC at codes (+63, +63) and
(-63, -63): at ss_cold the gain is 9.56 dB, the 1 dB point 126.7 mV and the switches keep
369 mV over Vdsat, at ff_hot 7.18 dB, 185.8 mV and 496 mV. The IF offset is 22 and 26 mV at
the balanced operating point with the LO stopped, the only condition that trim_fullscale reads;
with the LO running it is larger, so the receiver's DC servo needs room above these figures.

km_cal (rtl/km_cal.sv, doc/calibration.rst) runs the search at power-up from a detector's IM2
phasor: code zero and each knob at half scale give both leverage vectors on the part itself,
an interleaved successive approximation on cross products sets both codes, and a lattice
jump, a neighbour search and an edge walk finish it, in at most 24 readings. A reading that
does not come within 2^20 clocks (21 ms at 50 MHz) restores the old codes. signoff/kokanee_cal.toml
runs its self-checking bench and reset test in Icarus. At commit 9f5f754 the bench matched the
clamped exhaustive optimum of all 16,129 code pairs on each of 2,000 noise-free samples
(17.3 readings on average, 21 at most), kept all 1,000 noisy samples within one step's
leverage plus 3 sigma of the detector noise (17.7 and 23), and passed its 11 named cases, and
the reset test found no unknown output. The stock OpenROAD flow has not been run on km_cal,
so its five flow rows stand in signoff/pending.

The model carries both knobs (doc/model.rst), scaled by `make trim-check`, which measures
large-code pairs of the extracted core with mismatch off at both slow corners
(doc/trim_check.rst). The full-scale steps that set the scales read within 0.4 dB, but knob 1
flattens past half scale on transistors, 22.9 uV of IM2 at +32 against 25.0 uV at +63 at
ss_cold (38 mV tones), so the model misses its half-scale steps by 5.1 dB there and the
check's 1 dB aim stands open. iip2_yield trims its own 2,000 model samples with km_cal itself
in one Icarus run (about 20 s) and prints iip2_trimmed_p5_dbm beside the untrimmed figure,
judged by the project's row iip2_trimmed (+65 dBm at both slow corners). `signoff sim
signoff/kokanee.toml iip2_yield --corner ss_cold,ss_hot --samples 2` at commit 9f5f754 read a
trimmed 5th percentile of +82.6 and +83.1 dBm at ss_cold (untrimmed +51.5 and +51.9) and
+75.0 and +75.6 dBm at ss_hot (untrimmed +44.7 and +44.8), from the model with its
coefficients from the extracted core. About 5 % of the samples end at a full-scale code
(status range), and a search took 17.7 readings on average and 24 at most.

On transistors the trim does not yet hold its aim. `make iip2-trim` (doc/iip2_trim.rst, at
commit 862cd7c, extracted core with the whole DAC, seeds 1 to 8) ran km_cal on each seed's
recorded IM2 with the knobs' leverage taken from the mismatch-free trim records, and the pairs
at the found codes read a 5th percentile of +41.8 dBm at ss_cold and +43.3 dBm at ss_hot,
under the same seeds' untrimmed +52.1 and +44.8 dBm. The codes moved the IM2 by a median 2.9
times (ss_cold) and 1.8 times (ss_hot) what the leverage predicted, about 20 degrees off. A
seed's own knob-1 leverage differs from the mismatch-free one (seeds 1 and 2 at ss_cold read
0.24 and 0.23 uV per LSB at +61 and +100 degrees against 0.11 uV at +16), which the leverage
record had already shown on seed 36. Searching on each seed's own leverage from its code-zero
and half-scale pairs, as km_cal does on a chip, gave +83.8 and +69.5 dBm on seeds 1 and 2.
The codes found at ss_cold and applied at ss_hot read +37.9 dBm. The trimmed aim on transistors
stays open in signoff/pending.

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

`make iip2-mc` runs the transistor Monte Carlo of IIP2 on the schematic and on the extracted
netlist (40 seeds at ss_cold and ss_hot each, 112 CPU minutes) into doc/iip2_mc.rst, and
`make iip2-mc SAMPLES=2 CORNERS=ss_cold MC_NETLISTS=extracted` only prints.

`make iip2-trim` checks the trim on transistors (doc/iip2_trim.rst). For each extracted seed of
that record, km_cal runs in Icarus on the seed's recorded IM2 with the knobs' leverage from the
trim records under model/, and one polarity pair with the whole trim DAC at the found codes gives
the trimmed IIP2. The ss_cold codes are also tried at ss_hot, and `--reorder-samples N` and
`--seed-leverage N` (through TRIM_FLAGS) repeat the first seeds on a reordered netlist and on
each seed's own leverage from its half-scale pairs. A pair costs about 3 CPU minutes, so the
record holds seeds 1 to 8 (`make iip2-trim TRIM_SAMPLES=8 TRIM_FLAGS="--reorder-samples 2
--seed-leverage 2"`, 107 CPU minutes). Finished pairs are kept in build/iip2_trim/store.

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
