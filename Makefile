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
CROSSING_BENCHES := comparator_delay comparator_offset front_end_offset sampling dac_settling
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LINEARITY_DRAWS := 300
LONG_SPECTRUM := 16384
DATASHEET_BENCHES := comparator_delay comparator_offset front_end_offset sampling
LEAVES := cap_dac rdac comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := cap_dac comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
export TMPDIR ?= /tmp

# Record a run's command, commit and exit status for the datasheet
define stamp
mkdir -p build/stamps; \
  printf 'command: %s\ncommit: %s\nstatus: %s\n' "$(1)" "$$(git describe --always --dirty --abbrev=7)" "$$status" > build/stamps/$(2).txt
endef

.PHONY: all netlists drawings logic typ calibrated corners mismatch crossings test pytest signoff layout linearity datasheet clean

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
	$(PYTHON) flow/spice_netlist.py --extracted $(CONFIG) --loads build/sar_logic_loads.spice \
	  build/logic/sar_logic.json sar_logic $@

# Typical conversion
typ: all
	@status=0; $(SIGNOFF) sim $(CONFIG) adc_dc --corner tt || status=$$?; \
	  grep -E '^\||^(trim_code|code_error_lsb|power_uw|code_difference_lsb|strobe_difference_lsb|strobe_difference_near_lsb) = ' \
	    build/signoff/adc.sim.adc_dc/spec/adc_dc/tt/command.log || true; exit $$status

# Typical conversion after the controller's own calibration
calibrated: all
	@status=0; $(SIGNOFF) sim $(CONFIG) adc_dc --corner tt --at calibrate=1 --out build/calibrated || status=$$?; \
	  grep -E '^\||^(trim_code|code_error_lsb|power_uw|code_difference_lsb|strobe_difference_lsb|strobe_difference_near_lsb) = ' \
	    build/calibrated/spec/adc_dc/tt_calibrate_*/command.log || true; \
	  $(call stamp,make calibrated,calibrated); \
	  exit $$status

# Every corner, no mismatch
corners: all
	@status=0; \
	  $(SIGNOFF) sim $(CONFIG) adc_dc comparator_delay sampling dac_settling --corner $(CORNERS) || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset front_end_offset --corner $(CORNERS) --samples 0 || status=1; \
	  exit $$status

# Fixed-seed mismatch of the whole converter and the front end
mismatch: all
	@status=0; \
	  $(SIGNOFF) sim $(CONFIG) adc_dc --corner $(CORNERS) --samples 10 --out build/mismatch/adc_dc || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset --corner $(SLOW),$(FAST) --samples 40 --out build/mismatch/comparator_offset || status=1; \
	  $(SIGNOFF) sim $(CONFIG) comparator_offset --corner tt --samples 200 --out build/mismatch/comparator_offset_tt || status=1; \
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

# The drawn blocks' configurations are short, so they run beside the converter's, whose
# whole-converter transients set the wall time, and their logs are printed after it.
signoff: all
	@status=0; mkdir -p build/logs; others=(); pids=(); \
	  for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	    log=build/logs/$$(basename $$config .toml).log; \
	    echo "signoff run $$config, log in $$log"; \
	    $(SIGNOFF) run $$config > $$log 2>&1 & pids+=($$!); others+=($$config); \
	  done; \
	  echo "signoff run $(CONFIG)"; \
	  $(SIGNOFF) run $(CONFIG) || status=$$?; \
	  for index in $${!others[@]}; do \
	    wait $${pids[$$index]} || status=$$?; \
	    echo; echo "signoff run $${others[$$index]}"; \
	    cat build/logs/$$(basename $${others[$$index]} .toml).log; \
	  done; \
	  $(call stamp,make signoff,signoff); \
	  exit $$status

# Drawn core: draw, check and extract each block in its own configuration
layout: netlists drawings
	@status=0; \
	  for block in $(DRAWN); do \
	    echo "signoff run signoff/$$block.toml"; \
	    $(SIGNOFF) run signoff/$$block.toml || status=1; \
	  done; \
	  exit $$status

# Model linearity, more draws and a long spectrum, outside CI
linearity: all
	@status=0; \
	  MODEL_SINE_SAMPLES=$(LONG_SPECTRUM) $(SIGNOFF) sim $(CONFIG) model_linearity --corner $(CORNERS) \
	    --samples $(LINEARITY_DRAWS) --out build/linearity || status=$$?; \
	  $(call stamp,make linearity,linearity); \
	  exit $$status

# Datasheet from the sign-off run, the linearity run and the block benches at each corner
# A missed row still leaves its figures, so each run's failure is recorded and the sheet is still written.
datasheet: all
	@test -f build/stamps/signoff.txt || $(MAKE) signoff || true
	@test -f build/stamps/linearity.txt || $(MAKE) linearity || true
	@status=0; \
	  $(SIGNOFF) sim $(CONFIG) $(DATASHEET_BENCHES) --corner $(CORNERS) --samples 0 --out build/datasheet/corners || status=$$?; \
	  $(call stamp,block benches of make datasheet at each corner without mismatch,corners); \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib; \
	  $(PYTHON) -m kompensation.datasheet

clean:
	rm -rf build
