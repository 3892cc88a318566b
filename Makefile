# ------------------------------------------------------------------------------
# Makefile  builds the NANTA views and runs its benches
# ------------------------------------------------------------------------------

export PDK   := ihp-sg13g2
PYTHON       ?= python3
SIGNOFF      ?= signoff
XSCHEM       := xschem -n -s -q -x --rcfile xschemrc
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS        := gain_cell tcam_bit mirror_bit ref_stack test_stack_ml test_stack_rl trim_stack strongarm_latch
NETLISTS     := $(CELLS:%=build/cells/%.spice)
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ARRAY_RUN    := build/signoff/nanta.sim.array/spec/array/tt

.PHONY: all netlists decks array layout layout-png check test signoff trim supply supply-sweep latch-sweep crossings \
        hidden-window hidden-supply \
        model-levels model-sweep logic flow plots clean

# ------------------------------------------------------------------------------
# Build and the whole macro at tt
# ------------------------------------------------------------------------------

all: netlists decks layout array

netlists: $(NETLISTS)

# xschem wants a folder of its own under HOME, even in batch mode
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells --netlist_filename $*.spice $<
	@grep -q "^.subckt $*" $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

decks:
	$(PYTHON) -m nanta.decks --check

array: netlists decks layout
	$(SIGNOFF) sim signoff/nanta.toml array --corner tt
	$(PYTHON) -m nanta.post array --dir $(ARRAY_RUN) --table

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test: netlists
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is shown
# whole once both have ended; any verdict other than PASS or OPEN fails
signoff: netlists decks layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $$config"; cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Drawn word slice and its picture
# ------------------------------------------------------------------------------

# Magic carries on after a Tcl error, so the script's last line is the proof
# that it ran to its end
layout:
	rm -rf build/layout
	@mkdir -p build
	$(MAGIC) layout/word_slice.tcl </dev/null >build/layout.log 2>&1 || true
	@grep -q "^word_slice: " build/layout.log && test -s build/layout/word_slice.gds \
	  || { grep -i "error" build/layout.log; echo "layout: Magic did not finish, see build/layout.log"; exit 1; }
	@grep "^word_slice: " build/layout.log

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/word_slice.gds \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/word_slice_layout.png

# ------------------------------------------------------------------------------
# Trim procedures at every corner, recorded in doc/trim.rst
# ------------------------------------------------------------------------------
# Five runs of 7 to 9.5 CPU minutes each (54 to 62 searches), three at a
# time. The record of fewer corners is `python3 -m nanta.record trim FOLDER
# --corners tt`.

TRIM_RUNS    := build/trim

trim: $(TRIM_RUNS)/done
	$(PYTHON) -m nanta.record trim $(TRIM_RUNS) > build/trim.rst
	mv build/trim.rst doc/trim.rst

$(TRIM_RUNS)/done: | netlists layout
	rm -rf $(TRIM_RUNS)
	@mkdir -p build
	@$(SIGNOFF) sim -j 3 signoff/nanta.toml trim_record --corner tt,ss,ff,sf,fs --samples 0 \
	  --out $(TRIM_RUNS) > build/trim.txt; status=$$?; cat build/trim.txt; exit $$status
	@touch $@

# ------------------------------------------------------------------------------
# Supply steps at ss, and the step-start sweep at every corner
# ------------------------------------------------------------------------------
# The sweep runs once, outside CI: ten runs of 14 to 16 CPU minutes each, two
# at a time with make -j2. Its table sets SUPPLY_STARTS in nanta/supply.py.

CORNERS      := tt ss ff sf fs
SWEEP        := build/supply_sweep
SWEEP_RUNS   := $(foreach corner,$(CORNERS),$(foreach direction,down up,$(SWEEP)/$(corner)-$(direction)/done))

supply: netlists layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/nanta.toml supply --corner ss --out build/supply | tee build/supply.txt

supply-sweep: $(SWEEP_RUNS)
	$(PYTHON) -m nanta.record sweep $(SWEEP) | tee $(SWEEP)/table.txt

$(SWEEP)/%/done: | netlists layout
	@mkdir -p $(SWEEP)
	$(SIGNOFF) sim signoff/nanta.toml sweep_$(lastword $(subst -, ,$*)) \
	  --corner $(firstword $(subst -, ,$*)) --out $(SWEEP)/$* > $(SWEEP)/$*.txt
	@touch $@

# ------------------------------------------------------------------------------
# Latch offset sigma over the line levels at every corner, recorded in build
# ------------------------------------------------------------------------------
# At each corner the common modes of four decisions, from the levels of
# doc/trim.rst at code 4: V(4) against the RL of D_HR 3, ML(2) against D_HR
# 2, ML(1) against D_HR 0 and ML(0) against D_HR 0. 30 samples at each, two
# runs at a time, about 100 CPU minutes in all (each run about 10 s).

LATCH_SWEEP  := build/latch_sweep
SWEEP_CM_tt  := 0.684,0.874,1.087,1.160
SWEEP_CM_ss  := 0.690,0.841,0.998,1.051
SWEEP_CM_ff  := 0.772,0.964,1.189,1.268
SWEEP_CM_sf  := 0.689,0.841,0.999,1.053
SWEEP_CM_fs  := 0.669,0.819,0.987,1.045

latch-sweep: $(CORNERS:%=$(LATCH_SWEEP)/%.txt)
	$(PYTHON) -m nanta.latch_sweep $(LATCH_SWEEP) | tee $(LATCH_SWEEP)/table.txt

$(LATCH_SWEEP)/%.txt: | netlists
	@mkdir -p $(LATCH_SWEEP)
	@$(SIGNOFF) sim -j 2 signoff/nanta.toml latch_sweep --corner $* --samples 30 --at cm=$(SWEEP_CM_$*) \
	  --out $(LATCH_SWEEP)/$* > $@.part; status=$$?; cat $@.part; test $$status = 0 && mv $@.part $@

# ------------------------------------------------------------------------------
# Write window and supply step across a write in a search cycle, once outside CI
# ------------------------------------------------------------------------------
# About 3.5 CPU minutes a run; the window at tt and ss, the step at ss.

hidden-window: netlists decks layout
	$(SIGNOFF) sim -j 2 signoff/nanta.toml hidden_window --corner tt,ss --samples 0 \
	  --out build/hidden_window | tee build/hidden_window.txt

hidden-supply: netlists decks layout
	$(SIGNOFF) sim signoff/nanta.toml hidden_supply --corner ss --out build/hidden_supply \
	  | tee build/hidden_supply.txt

# ------------------------------------------------------------------------------
# Crossing corners, once outside CI, on each block's shortest bench
# ------------------------------------------------------------------------------
# The corners are in signoff/crossings/nanta_crossings.toml.
CROSSINGS    := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs

crossings: netlists decks layout
	@mkdir -p build
	$(SIGNOFF) sim -j 3 signoff/crossings/nanta_crossings.toml slice trim latch \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.txt

# ------------------------------------------------------------------------------
# Model level tables and sweep
# ------------------------------------------------------------------------------
# The level tables in rtl/levels come from the model bench and the retention
# bench at each corner, ten runs of about 3 CPU minutes, two at a time with
# make -j2. The sweep runs the model alone over every D_HR, distance and code,
# into doc/model_sweep.rst and doc/model_levels.png.

MODEL_RUNS    := build/model_levels

model-levels: $(CORNERS:%=model-levels-%) $(CORNERS:%=retention-levels-%)
	$(PYTHON) -m nanta.model tables $(MODEL_RUNS)

model-levels-%: | netlists layout
	$(SIGNOFF) sim signoff/nanta.toml model --corner $* --out $(MODEL_RUNS)/$*

retention-levels-%: | netlists layout
	$(SIGNOFF) sim signoff/nanta.toml retention --corner $* --out $(MODEL_RUNS)/retention-$*

model-sweep:
	$(PYTHON) -m nanta.model sweep

# ------------------------------------------------------------------------------
# Control logic: its Icarus benches and its OpenROAD flow
# ------------------------------------------------------------------------------

logic:
	$(SIGNOFF) sim signoff/nanta.toml logic --out build/logic

flow:
	$(SIGNOFF) sim signoff/nanta.toml flow --out build/flow

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------
# The search waveform from the slice bench at tt, the trim curves from make
# trim's runs, the levels against distance from the model's level tables and
# the slice layout

plots: $(TRIM_RUNS)/done layout-png model-sweep
	$(SIGNOFF) sim signoff/nanta.toml slice --corner tt --out build/plots/slice
	$(PYTHON) -m nanta.plots build/plots/slice/spec/slice/tt $(TRIM_RUNS) doc

clean:
	rm -rf build
