# kompensation-adc build

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
CORNERS := tt,ss_1v71_m40C,ff_1v89_85C
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := cap_dac rdac comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := cap_dac comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
export TMPDIR ?= /tmp

.PHONY: all netlists drawings logic typ corners mismatch test pytest signoff layout linearity datasheet clean

all: netlists logic

# Leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) "$$HOME/.xschem"
	@echo "netlisting $<"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ holds no subcircuit $*"; rm -f $@; exit 1; }

# Drawn core, written by the Magic scripts in layout/
drawings: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; exit 1; }

# SAR logic
logic: build/sar_logic.spice

build/sar_logic.spice: rtl/sar_logic.sv flow/synth.tcl flow/spice_netlist.py
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py build/logic/sar_logic.json sar_logic $@

# Typical conversion
typ: all
	@status=0; $(SIGNOFF) sim $(CONFIG) adc_dc --corner tt || status=$$?; \
	  grep '^|' build/signoff/adc.sim.adc_dc/spec/adc_dc/tt/post.log || true; exit $$status

# Every corner, no mismatch
corners: all
	@status=0; \
	  $(SIGNOFF) sim $(CONFIG) adc_dc comparator_delay sampling dac_settling --corner $(CORNERS) || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset --corner $(CORNERS) --samples 0 || status=1; \
	  exit $$status

# Fixed-seed mismatch of the whole converter
mismatch: all
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner $(CORNERS) --samples 10

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# Parts not built yet
layout linearity datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
