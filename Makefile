SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/swdr16x16.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
STIMULUS := benches/pattern_stimulus.spice benches/checkerboard_stimulus.spice benches/fast_stimulus.spice

.PHONY: all netlists generated sim test pytest signoff trim deps clean
all: netlists generated

# NETLISTS
# One xschem at a time: runs that start together can cut a netlist short. xschem runs in cells/ so that
# it finds the project's own symbols there.
.NOTPARALLEL: netlists
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch | build/netlists
	@mkdir -p $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol was not found"; rm -f $@; exit 1; }

build/netlists:
	mkdir -p $@

# GENERATED SOURCES
# Committed with their scripts; a rebuild must reproduce them exactly.
generated: spice/array.spice $(STIMULUS)
	git diff --exit-code -- spice/array.spice spice/column.spice $(STIMULUS)

spice/array.spice spice/column.spice &: spice/regular.py
	$(PYTHON) $<

$(STIMULUS) &: benches/stimulus.py
	$(PYTHON) $<

# RUNS
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

sim: all
	signoff sim $(CONFIG) checkerboard --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

# Four runs at a time: a whole-macro run holds about 4.7 GB, so eight at once exhaust 24 GB.
signoff: all
	signoff run -j 4 $(CONFIG)

test: pytest
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

trim: all
	$(PYTHON) trim/search.py

clean:
	rm -rf build
