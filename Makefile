# MAHSI build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists step blocks test unit signoff clean

all: build step

build: netlists

netlists: $(NETLISTS)

-include mk/*.mk

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@echo "netlist: $*"
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $*.sch >/dev/null
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

# main job: the whole filter's step response at typical
step: build
	@echo "step: whole filter at tt, both ranges"
	signoff sim signoff/mahsi.toml step --corner tt

# block testbenches at typical, outside the sign-off
blocks: build
	@for deck in $(wildcard benches/blocks/*.sp); do \
	  scripts/run_deck $$deck tt || exit 1; \
	done

# unit tests of the project's own scripts, then sign-off of every configuration
test: unit model signoff

unit: build/controller_smoke.vvp build/controller/controller.v build/controller/controller_ports.svh \
  build/controller/controller_cosim.spice
	@echo "unit: controller RTL smoke test"
	vvp -n build/controller_smoke.vvp
	@$(PYTHON) -c 'import pytest' 2>/dev/null || { \
	  echo "unit: installing pytest"; $(PYTHON) -m pip install -q --disable-pip-version-check pytest; }
	@echo "unit: script and d_cosim tests"
	$(PYTHON) -m pytest -q tests

build/controller_smoke.vvp: tests/cases/controller_smoke.sv rtl/controller.sv
	@echo "unit: compiling the smoke test"
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

signoff: build
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
