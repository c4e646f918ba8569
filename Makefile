# ------------------------------------------------------------------------------
# Makefile    Builds, simulates and tests linetag
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
SIGNOFF    ?= signoff
JOBS       ?= 7
VENV       := build/venv
PACKAGES   := numpy scipy pytest matplotlib

# Post scripts run as python3, so the project's venv goes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist venv sim test pytest signoff clean

all: netlist venv

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

# Each schematic is netlisted as a subcircuit of its own name.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > $@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }

# ------------------------------------------------------------------------------
# Python
# ------------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------
sim: netlist venv
	$(SIGNOFF) sim signoff/linetag.toml march --corner tt

pytest: netlist venv
	python3 -m pytest -q tests

# Every configuration is run whole; pending rows are printed by signoff itself.
signoff: netlist venv
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
.PHONY: stimulus

stimulus:
	python3 -m linetag.stimulus
