# ============================================================================
# Makefile    legato-radix build, benches and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all build cells convert test clean

all: build convert

build: cells logic synth layout

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
cells: $(NETLISTS)

# written beside the schematic first, so a failing generator leaves it whole
cells/cap_array.sch: scripts/gen_cap_array.py
	python3 $< > $@.new
	mv $@.new $@

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/cells
	@mkdir -p $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build/cells $*.sch > $(CURDIR)/build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*, see build/cells/$*.log" >&2; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Whole converter at typical
# ----------------------------------------------------------------------------
CONVERT_RUN := build/signoff/legato.sim.adc_convert/spec/adc_convert/typ

convert: cells logic
	signoff sim signoff/legato.toml adc_convert --corner typ
	@grep -h '^conversion' $(CONVERT_RUN)/command.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory logic-test
	signoff run signoff/mdac.toml
	signoff run signoff/legato.toml
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
