# ------------------------------------------------------------------------------
# Makefile    Builds, simulates and tests linetag
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
SIGNOFF    ?= signoff
VENV       := build/venv
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Sign-off jobs
# A macro run peaks near 3 GB, so the jobs are the lesser of the cores and the
# available memory in 3 GB parts, and at least one. They are also held to 6, so
# that the runs that go at once fit in 20 GB. Held to 4 instead, the clean-clone
# CI run of 6163fe2 took 64.3 minutes and 238 CPU-minutes on 8 cores, against
# 40.0 and 216 with 6 jobs for 0b2d20c: its marches took 25 to 28 minutes each
# against 22 to 24, so four jobs saved no CPU time on this kind of machine.
MAX_JOBS   := 6
JOBS       ?= $(shell cores=$$(nproc); parts=$$(awk '/^MemAvailable/ {print int($$2 / 3145728)}' /proc/meminfo); \
                jobs=$$(( cores < parts ? cores : parts )); jobs=$$(( jobs < $(MAX_JOBS) ? jobs : $(MAX_JOBS) )); \
                echo $$(( jobs > 0 ? jobs : 1 )))
PACKAGES   := numpy scipy pytest matplotlib

# Post scripts run as python3, so the project's venv goes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout venv sim test pytest signoff clean

all: netlist layout venv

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
# Layout
# ------------------------------------------------------------------------------
layout: build/layout/linetag_column.mag build/layout/linetag_array.mag \
        build/layout/linetag_rowdec.mag build/layout/linetag_core.mag

COLUMN_SCRIPTS := $(addprefix layout/,linetag_shapes.tcl linetag_bitcell.tcl linetag_precharge.tcl \
                    linetag_write_driver.tcl linetag_sense_amp.tcl linetag_column.tcl)
DECODER_SCRIPTS := $(addprefix layout/,linetag_shapes.tcl linetag_rowgate.tcl linetag_done.tcl \
                     linetag_rowdec.tcl)

# The column script sources every cell script and writes build/layout. Magic
# exits with status 0 after a script error, so its log is read as well.
build/layout/linetag_column.mag: $(COLUMN_SCRIPTS)
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	$(MAGIC) layout/linetag_column.tcl < /dev/null > $(@D)/magic.log 2>&1 || { cat $(@D)/magic.log; exit 1; }
	@! grep -i '^error' $(@D)/magic.log || { echo "error in layout/linetag_column.tcl"; exit 1; }
	@test -s $@ || { echo "no $@"; cat $(@D)/magic.log; exit 1; }

# The column rule empties build/layout, so every other block is drawn after it.
build/layout/linetag_array.mag: layout/linetag_array.tcl build/layout/linetag_column.mag
	$(MAGIC) layout/linetag_array.tcl < /dev/null > $(@D)/magic_array.log 2>&1 || { cat $(@D)/magic_array.log; exit 1; }
	@! grep -i '^error' $(@D)/magic_array.log || { echo "error in layout/linetag_array.tcl"; exit 1; }
	@test -s $@ || { echo "no $@"; cat $(@D)/magic_array.log; exit 1; }

build/layout/linetag_rowdec.mag: $(DECODER_SCRIPTS) build/layout/linetag_column.mag
	$(MAGIC) layout/linetag_rowdec.tcl < /dev/null > $(@D)/magic_rowdec.log 2>&1 || { cat $(@D)/magic_rowdec.log; exit 1; }
	@! grep -i '^error' $(@D)/magic_rowdec.log || { echo "error in layout/linetag_rowdec.tcl"; exit 1; }
	@test -s $@ || { echo "no $@"; cat $(@D)/magic_rowdec.log; exit 1; }

build/layout/linetag_core.mag: layout/linetag_core.tcl build/layout/linetag_array.mag build/layout/linetag_rowdec.mag
	$(MAGIC) layout/linetag_core.tcl < /dev/null > $(@D)/magic_core.log 2>&1 || { cat $(@D)/magic_core.log; exit 1; }
	@! grep -i '^error' $(@D)/magic_core.log || { echo "error in layout/linetag_core.tcl"; exit 1; }
	@test -s $@ || { echo "no $@"; cat $(@D)/magic_core.log; exit 1; }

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
sim: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml march --corner tt

pytest: netlist venv
	python3 -m pytest -q tests

# Every configuration is run whole; pending rows are printed by signoff itself.
# Each run's wall and CPU time is printed for the README's cost table.
signoff: netlist layout venv
	@cat signoff/pending
	@echo "signoff jobs: $(JOBS)"
	@for config in $(CONFIGS); do \
	  TIMEFORMAT="time of $$config: %R s wall, %U s user, %S s system"; \
	  time $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Leakage of one cell at the fast hot corner
# ------------------------------------------------------------------------------
.PHONY: leakage-split

leakage-split: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml cell_leakage --corner ff_hot

# ------------------------------------------------------------------------------
# Lumped array load of the decoder bench, at tt
# ------------------------------------------------------------------------------
.PHONY: array-load

array-load: netlist layout venv
	$(SIGNOFF) sim signoff/linetag_array.toml array_load --corner tt

# ------------------------------------------------------------------------------
# Supply current of each block at tt
# ------------------------------------------------------------------------------
.PHONY: power-split

power-split: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml power_split --corner tt

# ------------------------------------------------------------------------------
# Read model at tt
# ------------------------------------------------------------------------------
.PHONY: model

model: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml model --corner tt

# ------------------------------------------------------------------------------
# Model and macro under a weak cell, at tt
# ------------------------------------------------------------------------------
.PHONY: model-perturb

# The access devices are drawn longer in a copy of the nominal run's cells,
# and the model bench runs again on that copy outside signoff.
PERTURB        ?= build/runs/perturb
ACCESS_LENGTH  ?= 0.6

model-perturb: netlist layout venv
	$(SIGNOFF) sim -j 1 --out $(PERTURB)/nominal signoff/linetag.toml model --corner tt
	python3 -m linetag.model_perturb $(PERTURB)/nominal/spec/model/tt $(PERTURB)/weak \
	  --length $(ACCESS_LENGTH)

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
.PHONY: stimulus

stimulus:
	python3 -m linetag.stimulus

# ------------------------------------------------------------------------------
# Layout plots
# ------------------------------------------------------------------------------
.PHONY: layout-plot

# The kit's KLayout Python is the one with the klayout module.
layout-plot: layout
	$${PYTHON_EXE:-python3} linetag/plot_layout.py column
	$${PYTHON_EXE:-python3} linetag/plot_layout.py array
	$${PYTHON_EXE:-python3} linetag/plot_layout.py core

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
.PHONY: plots

# Drawn from the spec folder of a whole signoff run of signoff/linetag.toml.
RUN ?= build/signoff/linetag/spec

plots: venv
	python3 -m linetag.plot_read $(RUN)/march/tt/march.raw doc/plots/read_cycle_tt.png
	python3 -m linetag.plot_datasheet corners $(RUN) doc/plots/access_split_corners.png
	python3 -m linetag.plot_datasheet butterfly $(RUN) doc/plots/butterfly.png
	python3 -m linetag.plot_datasheet offset $(RUN) doc/plots/offset_spread.png
	python3 -m linetag.plot_datasheet model $(RUN) doc/plots/model_agreement.png

# ------------------------------------------------------------------------------
# Self-test controller
# ------------------------------------------------------------------------------
.PHONY: bist flow

# Icarus benches of the controller, outside sign-off
bist: venv
	python3 tb/run_bist.py

# Stock OpenROAD flow of the controller, outside sign-off
flow:
	python3 flow/run_flow.py

# ------------------------------------------------------------------------------
# Datasheet runs, outside CI
# ------------------------------------------------------------------------------
.PHONY: datasheet-runs sheet-timing sheet-clock-q sheet-pins sheet-energy sheet-standby column-rc

# Three jobs at most, with one thread each. A macro run holds about 2.7 GB.
SHEET_JOBS    ?= 3
SHEET_OUT     := build/sheet
SHEET_CORNERS := ss_cold,ff_hot
ALL_CORNERS   := tt,ss_cold,ff_hot,sf_hot,fs_hot
SEARCHES      ?= 1,2,3,4,5,6,7,8,9,10

datasheet-runs: sheet-timing sheet-clock-q sheet-pins sheet-energy sheet-standby column-rc

# Setup and hold of EN, WE, A and D (searches 1 to 8) and the least CLK high and
# low times (9 and 10), each a bisection in one run
sheet-timing: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml timing --corner $(SHEET_CORNERS) --at search=$(SEARCHES) \
	  -j $(SHEET_JOBS) --out $(SHEET_OUT)/timing

sheet-clock-q: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml clock_q --corner $(SHEET_CORNERS) -j $(SHEET_JOBS) \
	  --out $(SHEET_OUT)/clock_q

sheet-pins: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml pin_cap --corner $(SHEET_CORNERS) -j $(SHEET_JOBS) \
	  --out $(SHEET_OUT)/pin_cap

sheet-energy: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml energy --corner tt -j 1 --out $(SHEET_OUT)/energy

# Standby current of the macro and of one cell at every corner
sheet-standby: netlist layout venv
	$(SIGNOFF) sim signoff/linetag.toml leakage cell_leakage --corner $(ALL_CORNERS) \
	  -j $(SHEET_JOBS) --out $(SHEET_OUT)/standby

# Wire resistance of the column from an extraction with parasitics "rc". The
# configuration is written under build, so that CI never runs it.
column-rc: layout venv
	@mkdir -p $(SHEET_OUT)/rc
	sed -e 's|^name = "linetag_column"|name = "linetag_column_rc"|' \
	    -e 's|^layout    = "build/layout/linetag_column.mag"|&\nparasitics = "rc"|' \
	    signoff/linetag_column.toml > $(SHEET_OUT)/rc/linetag_column_rc.toml
	@grep -q '^parasitics = "rc"' $(SHEET_OUT)/rc/linetag_column_rc.toml || \
	  { echo "no parasitics line in $(SHEET_OUT)/rc/linetag_column_rc.toml"; exit 1; }
	$(SIGNOFF) extract $(SHEET_OUT)/rc/linetag_column_rc.toml linetag_column \
	  --out $(SHEET_OUT)/rc/signoff --to $(SHEET_OUT)/rc
	python3 -m linetag.column_rc $(SHEET_OUT)/rc/linetag_column.spice
