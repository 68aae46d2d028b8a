# kompensation-adc build

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
SLOW := ss_1v71_m40C
FAST := ff_1v89_85C
CORNERS := tt,$(SLOW),$(FAST)
CROSSINGS := flow/crossings.toml
CROSSING_BENCHES := comparator_delay comparator_offset sampling dac_settling
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := cap_dac rdac comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := cap_dac comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
export TMPDIR ?= /tmp

.PHONY: all netlists drawings logic typ corners mismatch crossings test pytest signoff layout linearity datasheet clean

all: netlists logic drawings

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

build/sar_logic.spice: rtl/sar_logic.sv flow/synth.tcl flow/spice_netlist.py $(CONFIG)
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py --extracted $(CONFIG) build/logic/sar_logic.json sar_logic $@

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

# Fixed-seed mismatch of the whole converter and the front end
mismatch: all
	@status=0; \
	  $(SIGNOFF) sim $(CONFIG) adc_dc --corner $(CORNERS) --samples 10 --out build/mismatch/adc_dc || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset --corner $(SLOW),$(FAST) --samples 40 --out build/mismatch/comparator_offset || status=1; \
	  exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: all
	@status=0; \
	  $(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ss_passives_high,ss_passives_low,ff_passives_high,ff_passives_low \
	    --at vdd=1.71,1.89 --at temp=-40,85 --samples 0 --out build/crossings/passives || status=1; \
	  $(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner sf,fs --at temp=-40,85 --samples 0 --out build/crossings/skewed || status=1; \
	  exit $$status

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

# Drawn core: draw, check and extract each block in its own configuration
layout: netlists drawings
	@status=0; \
	  for block in $(DRAWN); do \
	    echo "signoff run signoff/$$block.toml"; \
	    $(SIGNOFF) run signoff/$$block.toml || status=1; \
	  done; \
	  exit $$status

# Parts not built yet
linearity datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
