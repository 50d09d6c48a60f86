SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/swdr16x16.toml
COLUMN_CONFIG := signoff/swdr_column.toml
CORE_CONFIG := signoff/swdr_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_CELLS := swdr_cell rbl_precharge wz_driver sense_amp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
STIMULUS := benches/pattern_stimulus.spice benches/checkerboard_stimulus.spice benches/fast_stimulus.spice \
	benches/march_stimulus.spice benches/march_same_cycle_stimulus.spice

.PHONY: all netlists layout generated sim test pytest signoff model-params trim trim-search sequencer march-trace march crossings deps clean
all: netlists layout generated

# STEP LOGS
# $(call step,NAME,WHAT,TIME,COMMAND) prints one line for the step and sends the command's output to
# build/logs/NAME.log. Where the command fails, the end of its log is printed and make stops.
LOGS := build/logs
define step
@mkdir -p $(dir $(LOGS)/$(1)); echo "$(1): $(2), $(3), log $(LOGS)/$(1).log"; \
( $(4) ) >$(LOGS)/$(1).log 2>&1 || { tail -n 30 $(LOGS)/$(1).log; echo "$(1) failed, see $(LOGS)/$(1).log"; exit 1; }
endef

# NETLISTS
# One xschem at a time: runs that start together can cut a netlist short. xschem runs in cells/ so that
# it finds the project's own symbols there.
.NOTPARALLEL: netlists
netlists: $(NETLISTS) build/netlists/column.spice build/netlists/array.spice build/netlists/column3.spice

build/netlists/%.spice: cells/%.sch | build/netlists
	@mkdir -p $(HOME)/.xschem
	$(call step,netlists/$*,xschem cells/$*.sch,under a second,cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists -N $*.spice $*.sch)
	@grep -q '^\.subckt $* ' $@ || { tail -n 30 $(LOGS)/netlists/$*.log; echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { tail -n 30 $(LOGS)/netlists/$*.log; echo "$@: a symbol was not found"; rm -f $@; exit 1; }

build/netlists:
	@mkdir -p $@

# The drawn column's schematic for LVS: the column level and its four leaf cells in one file.
build/netlists/column.spice: spice/column.spice $(COLUMN_CELLS:%=build/netlists/%.spice)
	@echo "netlists/column: spice/column.spice and its four leaf netlists into $@"
	@cat $^ > $@

# The drawn array and the slice's three-column piece, for LVS: each level with the column below it.
build/netlists/array.spice build/netlists/column3.spice: build/netlists/%.spice: spice/%.spice build/netlists/column.spice
	@echo "netlists/$*: spice/$*.spice and the column into $@"
	@cat $^ > $@

# LAYOUT
layout: build/layout/column.gds build/layout/array.gds

build/layout/column.gds: $(filter-out layout/array.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	$(call step,layout,magic layout/column.tcl,a few seconds,magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl)
	@test -s $@ || { tail -n 30 $(LOGS)/layout.log; echo "$@ was not written, see $(LOGS)/layout.log"; exit 1; }

build/layout/array.gds build/layout/column3.gds &: build/layout/column.gds layout/array.tcl layout/periphery.tcl
	$(call step,array,magic layout/array.tcl,about ten seconds,magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl)
	@test -s build/layout/array.gds && test -s build/layout/column3.gds || { tail -n 30 $(LOGS)/array.log; echo "array.tcl wrote no GDS, see $(LOGS)/array.log"; exit 1; }

# GENERATED SOURCES
# Committed with their scripts; a rebuild must reproduce them exactly.
generated: spice/array.spice benches/array_state.spice $(STIMULUS)
	$(call step,generated,git diff of the generated sources against the commit,instant,git diff --exit-code -- spice/array.spice spice/column.spice spice/column3.spice benches/array_state.spice $(STIMULUS))

spice/array.spice spice/column.spice spice/column3.spice &: spice/regular.py
	$(call step,regular,$(PYTHON) spice/regular.py,under a second,$(PYTHON) $<)

benches/array_state.spice: benches/array_state.py
	$(call step,array_state,$(PYTHON) benches/array_state.py,under a second,$(PYTHON) $<)

$(STIMULUS) &: benches/stimulus.py benches/march_trace.txt
	$(call step,stimulus,$(PYTHON) benches/stimulus.py,under a second,$(PYTHON) $<)

# RUNS
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

sim: all
	$(call step,sim,signoff sim checkerboard at tt on the whole macro,about 4 minutes,signoff sim $(CONFIG) checkerboard --corner tt)
	@grep -E '^(row |Not a sign-off)' $(LOGS)/sim.log

pytest: deps
	$(PYTHON) -m pytest -q tests

# Four runs at a time: a whole-macro run holds about 3.7 GB, so eight at once exhaust 24 GB.
signoff: all
	signoff run -j 4 $(COLUMN_CONFIG)
	signoff run -j 4 $(CORE_CONFIG)
	signoff run -j 4 $(CONFIG)

test: pytest
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# TRIM TABLE AND MODEL FITS
# Outside CI. The model bench's fit at each corner is kept for the sequencer's bench, and the sequencer's pick on
# each fit becomes the committed trim table. trim-search repeats the pick on transistors, into build/trim.
model-params: all
	for corner in tt ss ff sf fs; do \
	  signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	  cp build/signoff/swdr16x16.sim.model/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done

trim:
	$(PYTHON) model/picks.py

trim-search: all
	$(PYTHON) trim/search.py

sequencer:
	$(PYTHON) tb/run_sequencer.py

# MARCH REPLAY
# The sequencer's pins on the slow corner's model, then those pins on the whole macro at ss, outside CI: at code 0,
# the first that the sequencer tries there, and at code 1, the committed code. Beside them, the same words with each
# read and write of up (r0,w1) in one cycle, which the sequencer avoids.
march-trace:
	$(PYTHON) tb/run_sequencer.py --pick model/params/ss.txt --trace benches/march_trace.txt

march: all
	mkdir -p build/march
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "march"\ndeck = "benches/march.sp"\npost = "python3 -m swdr.readback march.txt"\n'; \
	  printf '\n[[bench]]\nname = "march_same_cycle"\ndeck = "benches/march_same_cycle.sp"\npost = "python3 -m swdr.readback march_same_cycle.txt --same-word old"\n'; } > build/march/march.toml
	signoff sim build/march/march.toml march march_same_cycle --corner ss --at trim_code=0,1 -j 4 --out build/march/ss

# Outside CI: about four hours of CPU.
crossings: all
	$(PYTHON) crossings/run.py -j 4

clean:
	rm -rf build
