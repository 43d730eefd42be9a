# ==========================================================================
# Makefile        netlists, logic, stage run and sign-off
# ==========================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS    := ota cmfb comparator ladder bias mdac_array
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic flow layout picture stage test crossings clean

all: netlists logic layout stage

netlists: $(NETLISTS)

# --------------------------------------------------------------------------
# Leaf cells
# --------------------------------------------------------------------------

# xschem needs its own folder under HOME, which CI leaves empty. Each
# netlist is a .subckt, so a bench can include a cell that is not listed.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

logic: build/logic/mdac_logic.spice

build/logic/mdac_logic.spice: rtl/mdac_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c scripts/synth_logic.tcl

# --------------------------------------------------------------------------
# Routed logic
# --------------------------------------------------------------------------

# The stock OpenROAD flow runs into build/flow, and its routed netlist and
# SPEF become a kit-cell subcircuit for the transistor benches.
FLOW_SOURCES := rtl/mdac_logic.sv $(wildcard flow/*.tcl flow/*.mk flow/*.sdc)

flow: build/flow/mdac_logic_routed.spice

build/flow/mdac_logic_routed.spice: $(FLOW_SOURCES) build/logic/mdac_logic.spice
	tclsh flow/run_flow.tcl build/flow
	tclsh flow/routed_netlist.tcl build/flow build/logic/mdac_logic.spice $@

# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@test -s $@

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

stage: netlists logic
	signoff sim signoff/mdac.toml stage --corner tt

test: netlists logic layout
	tclsh tests/run_tests.tcl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The committed picture doc/ota_layout.png is made by this target
picture: layout
	$(PYTHON_EXE) scripts/render_layout.py build/layout/ota.gds doc/ota_layout.png

# Outside CI: the shortest bench of each block at the crossing corners.
# The verdict is recorded, failures too, so the exit status is kept apart.
crossings: netlists logic
	@mkdir -p build
	signoff run crossings/mdac.toml 2>&1 | tee build/crossings.log; test $${PIPESTATUS[0]} -le 1

clean:
	rm -rf build
