# ============================================================================
# layout.mk    Magic layout of the MDAC core and its pictures
# ============================================================================

PDK_ROOT ?= /opt/pdk

LAYOUT_CELLS  := cap_array cmfb ota
LAYOUT_DIR    := build/layout
LAYOUTS       := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
LAYOUT_PNGS   := $(addprefix doc/layout_,$(addsuffix .png,$(LAYOUT_CELLS)))

# The kit is named outright because the environment may set PDK to another one.
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC         ?= magic
KLAYOUT_PY    := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

# ----------------------------------------------------------------------------
# Core leaves from Magic
# ----------------------------------------------------------------------------
layout: $(LAYOUTS)

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl | $(LAYOUT_DIR)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_DIR)/$*.log 2>&1 || { tail -5 $(LAYOUT_DIR)/$*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(LAYOUT_DIR)/$*.log" >&2; exit 1; }

# Magic leaves EXTBlock off the OTA's poly resistors, so it is added after.
# The OTA takes its sizes and nets from its netlist.
$(LAYOUT_DIR)/ota_drawn.gds: layout/ota.tcl layout/common.tcl build/cells/ota.spice | $(LAYOUT_DIR)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_DIR)/ota.log 2>&1 || { tail -5 $(LAYOUT_DIR)/ota.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(LAYOUT_DIR)/ota.log" >&2; exit 1; }

$(LAYOUT_DIR)/ota.gds: $(LAYOUT_DIR)/ota_drawn.gds layout/extblock.py
	$(KLAYOUT_PY) layout/extblock.py $< $@

# The schematic counts its units from the same map that the layout places.
$(LAYOUT_DIR)/cap_array.gds: layout/cap_array.map
cells/cap_array.sch: layout/cap_array.map

$(LAYOUT_DIR):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Pictures for the documents
# ----------------------------------------------------------------------------
layout-png: $(LAYOUT_PNGS)

doc/layout_%.png: $(LAYOUT_DIR)/%.gds layout/plot.py
	$(KLAYOUT_PY) layout/plot.py $< $@
