# kokanee-quad build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := km_bias km_gm km_quad km_lobuf
NETLISTS := $(CELLS:%=build/%.spice)
TYPICAL := conv_gain compression supply noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists budget typical test check clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable home folder, and memory undo so that parallel runs do not collide.
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build $(HOME)/.xschem
	XSCHEM_NETLIST_COMMAND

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

test:
	$(PYTHON) -m pytest -q tests

# What CI runs: the tests, then every sign-off configuration whole.
check: netlists test
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
