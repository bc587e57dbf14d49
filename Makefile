# kokanee-quad build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := km_bias km_gm km_quad km_lobuf km_trim
NETLISTS := $(CELLS:%=build/%.spice)
WIRED := build/wired/km_gm.spice build/wired/km_quad.spice build/wired/km_lobuf.spice build/wired/km_trim.spice
VARIANTS := build/km_quad_step.spice build/km_mixer_step.spice
TRIM_VARIANTS := build/wired/km_trim_zero.spice build/wired/km_trim_full.spice
TYPICAL := conv_gain compression supply noise
CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))
DRAWN := km_gm km_quad km_lobuf
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
PICTURES := $(DRAWN:%=doc/%_layout.png)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists layout extract pictures budget typical offset-step iip2-mc crossings crossings-extracted model-check trim-leverage trim-check iip2-trim test model-tb cal-bench cal-reset cal-trimmed check clean

all: netlists

netlists: $(NETLISTS) $(WIRED) $(TRIM_VARIANTS) $(VARIANTS)

# xschem needs a writable home folder, and memory undo so that parallel runs do not collide.
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The drawn cells' schematics with their estimated wire loads, for the schematic configuration,
# and km_trim's, which both configurations simulate until it is drawn
$(WIRED) &: build/km_gm.spice build/km_quad.spice build/km_lobuf.spice build/km_trim.spice benches/wired_variant.py
	$(PYTHON) benches/wired_variant.py

# km_trim at code zero with its switches open, for every run of the specification's rows,
# and the full DAC under its own name for the trim benches
$(TRIM_VARIANTS) &: build/wired/km_trim.spice benches/trim_variants.py
	$(PYTHON) benches/trim_variants.py

# Bench-only variants with a DC step on the gate of M3
$(VARIANTS) &: build/wired/km_quad.spice spice/km_mixer.spice benches/step_variant.py
	$(PYTHON) benches/step_variant.py

# Drawn cells: Magic runs each script in a folder of its own, which keeps the
# cell's GDS and shapes file apart, and its rppd cells then get their EXTBlock.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  > ../$*.magic.log 2>&1 < /dev/null || { cat ../$*.magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*.magic.log; echo "Magic wrote no $*.gds"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/$*/$*.gds $@
	$(PYTHON) layout/rules.py build/layout/$*/$*.shapes > build/layout/$*.rules.txt && cat build/layout/$*.rules.txt

# signoff's extraction (capacitance only) with the parallel fingers merged, for the
# extracted configuration, then the wiring balance of each cell's differential pairs
extract: $(MERGED) balance

build/merged/%.spice: build/layout/%.gds build/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@ build/$*.spice

PAIRS_km_gm := cp/cn g1/g2
PAIRS_km_quad := cp/cn ifp/ifn
PAIRS_km_lobuf := op/on gp/gn

.PHONY: balance
balance: $(MERGED) layout/balance.py
	@$(foreach cell,$(DRAWN),$(PYTHON) layout/balance.py build/merged/$(cell).spice $(PAIRS_$(cell)) || exit 1;)

# Layout pictures for the documents, committed
pictures: $(PICTURES)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@

budget: netlists
	$(PYTHON) budget/budget.py

# Main job: the typical-corner benches, then their table.
typical: netlists
	@for bench in $(TYPICAL); do \
	  signoff sim signoff/kokanee.toml $$bench --corner tt || exit 1; \
	done
	@for bench in $(TYPICAL); do \
	  tail -n +3 build/signoff/kokanee.sim.$$bench/spec/table.md; \
	done

# Transistor Monte Carlo of IIP2 on the schematic and the extracted netlist, outside CI.
# A run with other SAMPLES, CORNERS or MC_NETLISTS prints only, and the full one writes
# doc/iip2_mc.rst.
SAMPLES ?= 40
CORNERS ?= ss_cold ss_hot
MC_NETLISTS ?= schematic extracted
JOBS ?= 2

iip2-mc: netlists extract
	$(PYTHON) benches/iip2_mc.py --samples $(SAMPLES) --corners $(CORNERS) --netlists $(MC_NETLISTS) --jobs $(JOBS)

# The model's IIP2 against each seed of make iip2-mc, recorded in doc/model_check.rst
model-check: netlists
	$(PYTHON) benches/model_check.py --jobs $(JOBS)

# IM2 leverage of the trim's knob candidates on the extracted core, recorded in doc/trim.rst.
# Finished runs are kept in build/trim_leverage, so a second call resumes.
trim-leverage: netlists extract
	$(PYTHON) benches/trim_leverage.py --jobs $(JOBS)

# The model's trim terms against large-code pairs of the extracted core at both slow corners,
# written to the trim records under model/ and to doc/trim_check.rst (about 10 CPU minutes a corner)
trim-check: netlists extract
	$(PYTHON) benches/trim_check_record.py

# km_cal's codes for seeds 1 to 20 of the extracted Monte Carlo, checked with polarity pairs on
# transistors and recorded in doc/iip2_trim.rst. Finished pairs are kept in build/iip2_trim/store
# and taken again while the netlists and the deck are unchanged.
TRIM_SAMPLES ?= 20
TRIM_JOBS ?= 3
TRIM_FLAGS ?=

iip2-trim: netlists extract
	$(PYTHON) benches/iip2_trim.py --samples $(TRIM_SAMPLES) --corners $(CORNERS) --jobs $(TRIM_JOBS) --record $(TRIM_FLAGS)

test:
	$(PYTHON) -m pytest -q tests

# The model's testbenches end with $$fatal on a failed check, so vvp exits non-zero.
model-tb:
	@mkdir -p build/tb
	iverilog -g2012 -I tests/cases -o build/tb/km_mixer_tb.vvp model/km_mixer.sv tb/km_mixer_tb.sv
	vvp -n build/tb/km_mixer_tb.vvp +km_mixer_params=tests/cases/km_mixer_sample.params
	iverilog -g2012 -I tests/cases -o build/tb/km_mixer_reset_tb.vvp model/km_mixer.sv tb/km_mixer_reset_tb.sv
	vvp -n build/tb/km_mixer_reset_tb.vvp +km_mixer_params=tests/cases/km_mixer_matched.params

# km_cal's self-checking bench and reset test in Icarus, as signoff runs them
cal-bench:
	signoff sim signoff/kokanee_cal.toml cal_bench

cal-reset:
	signoff sim signoff/kokanee_cal.toml cal_reset

# The first-estimate record's model samples trimmed by km_cal, untrimmed and trimmed 5th percentile
TRIM_RECORD ?= model/trim_ss_cold.txt
TRIM_SEED ?= 1

cal-trimmed:
	$(PYTHON) benches/cal_trimmed.py --record $(TRIM_RECORD) --samples 2000 --seed $(TRIM_SEED)

# Known answer of the offset model at every corner, recorded in doc/offset_step.rst
offset-step: netlists
	$(PYTHON) benches/offset_step_record.py --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --jobs $(JOBS)

# Shortest bench of each block at the crossings no sign-off corner has, recorded in doc/crossings.rst
crossings: netlists
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# The same on the extracted netlists, recorded in doc/crossings_extracted.rst
crossings-extracted: netlists extract
	$(PYTHON) benches/crossings.py --extracted --jobs $(JOBS)

# Datasheet curves from the sign-off runs and the IIP2 records, committed as PNGs
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) doc/plots.py

# What CI runs: the tests and every sign-off configuration whole. The longest configuration
# runs beside the tests and the others, whose runs leave most cores idle, and its report is
# printed after theirs.
LONGEST := signoff/kokanee.toml

check: netlists layout extract model-tb
	@mkdir -p build/check
	@signoff run $(LONGEST) > build/check/longest.log 2>&1 & longest=$$!; \
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(filter-out $(LONGEST),$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; \
	wait $$longest || status=1; \
	cat build/check/longest.log; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
