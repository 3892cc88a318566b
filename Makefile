# ------------------------------------------------------------------------------
# Makefile  builds the NANTA views and runs its benches
# ------------------------------------------------------------------------------

export PDK   := ihp-sg13g2
PYTHON       ?= python3
SIGNOFF      ?= signoff
XSCHEM       := xschem -n -s -q -x --rcfile xschemrc

CELLS        := gain_cell tcam_bit mirror_bit ref_stack trim_stack strongarm_latch
NETLISTS     := $(CELLS:%=build/cells/%.spice)
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ARRAY_RUN    := build/signoff/nanta.sim.array/spec/array/tt

.PHONY: all netlists decks array check test signoff trim latch-sweep plots clean

# ------------------------------------------------------------------------------
# Build and the whole macro at tt
# ------------------------------------------------------------------------------

all: netlists decks array

netlists: $(NETLISTS)

# xschem wants a folder of its own under HOME, even in batch mode
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells --netlist_filename $*.spice $<
	@grep -q "^.subckt $*" $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

decks:
	$(PYTHON) -m nanta.decks --check

array: netlists decks
	$(SIGNOFF) sim signoff/nanta.toml array --corner tt
	$(PYTHON) -m nanta.post array --dir $(ARRAY_RUN) --table

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists decks
	@set -e; for config in $(CONFIGS); do \
	  echo "== $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# ------------------------------------------------------------------------------
# Trim procedure at tt, recorded in build/trim
# ------------------------------------------------------------------------------

trim: netlists
	@mkdir -p build
	$(SIGNOFF) sim signoff/nanta.toml trim --corner tt --samples 0 | tee build/trim.txt

# ------------------------------------------------------------------------------
# Latch offset sigma over the line levels at tt, recorded in build
# ------------------------------------------------------------------------------
# V(4), the RL levels of D_HR 3 to 0, and 15 mV below VDD
SWEEP_CM     := 0.66,0.71,0.84,0.98,1.125,1.185

latch-sweep: netlists
	@mkdir -p build
	@$(SIGNOFF) sim -j 2 signoff/nanta.toml latch_sweep --corner tt --samples 30 --at cm=$(SWEEP_CM) \
	  > build/latch_sweep.txt; status=$$?; cat build/latch_sweep.txt; exit $$status

# ------------------------------------------------------------------------------
# Datasheet figures from the slice and trim benches at tt
# ------------------------------------------------------------------------------

plots: netlists
	$(SIGNOFF) sim signoff/nanta.toml slice --corner tt --out build/plots/slice
	$(SIGNOFF) sim signoff/nanta.toml trim --corner tt --samples 0 --out build/plots/trim
	$(PYTHON) -m nanta.plots build/plots/slice/spec/slice/tt build/plots/trim/spec/trim/tt doc

clean:
	rm -rf build
