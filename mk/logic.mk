# ============================================================================
# logic.mk    control logic for d_cosim, Icarus tests and synthesis
# ============================================================================

PDK_ROOT ?= /opt/pdk

LOGIC_TOP      := legato_ctrl
LOGIC_RTL      := rtl/legato_ctrl.sv
LOGIC_TB       := tests/rtl/legato_ctrl_tb.sv
LOGIC_DIR      := build/logic
LOGIC_SEED     ?= 20251

IVERILOG       ?= iverilog
VVP            ?= vvp
YOSYS          ?= yosys
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

# The kit is named outright because the environment may set PDK to another one.
STDCELL_DIR    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB    := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE  := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
STDCELL_VLOG   := $(STDCELL_DIR)/verilog/sg13g2_udp.v $(STDCELL_DIR)/verilog/sg13g2_stdcell.v

LOGIC_VVP      := $(LOGIC_DIR)/$(LOGIC_TOP).vvp
LOGIC_TB_VVP   := $(LOGIC_DIR)/$(LOGIC_TOP)_tb.vvp
LOGIC_GL_VVP   := $(LOGIC_DIR)/$(LOGIC_TOP)_gl_tb.vvp
LOGIC_NETLIST  := $(LOGIC_DIR)/$(LOGIC_TOP)_synth.v
LOGIC_SPICE    := $(LOGIC_DIR)/$(LOGIC_TOP).spice

.PHONY: logic logic-test logic-test-gates synth

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------
# d_cosim (simulation="ivlng") loads this file through libvvp. The RTL alone
# is compiled so that legato_ctrl is the only top-level module.
logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(LOGIC_RTL) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(LOGIC_TOP) -o $@ $<

# ----------------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------------
logic-test: $(LOGIC_TB_VVP)
	$(VVP) -n $< +seed=$(LOGIC_SEED) > $(LOGIC_DIR)/$(LOGIC_TOP)_tb.log; \
	  status=$$?; cat $(LOGIC_DIR)/$(LOGIC_TOP)_tb.log; exit $$status

$(LOGIC_TB_VVP): $(LOGIC_RTL) $(LOGIC_TB) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(LOGIC_TOP)_tb -o $@ $(LOGIC_RTL) $(LOGIC_TB)

# same bench on the synthesised cells, kit Verilog models
logic-test-gates: $(LOGIC_GL_VVP)
	$(VVP) -n $< +seed=$(LOGIC_SEED) > $(LOGIC_DIR)/$(LOGIC_TOP)_gl_tb.log; \
	  status=$$?; cat $(LOGIC_DIR)/$(LOGIC_TOP)_gl_tb.log; exit $$status

$(LOGIC_GL_VVP): $(LOGIC_NETLIST) $(LOGIC_TB) | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s $(LOGIC_TOP)_tb -o $@ $(LOGIC_NETLIST) $(STDCELL_VLOG) $(LOGIC_TB)

# ----------------------------------------------------------------------------
# Synthesis to sg13g2 cells
# ----------------------------------------------------------------------------
synth: $(LOGIC_SPICE)

$(LOGIC_NETLIST): $(LOGIC_SPICE)

# yosys-abc writes its scratch files under TMPDIR.
$(LOGIC_SPICE): $(LOGIC_RTL) flow/synth.tcl | $(LOGIC_DIR)
	TMPDIR=/tmp RTL=$(LOGIC_RTL) LIBERTY=$(STDCELL_LIB) CELL_SPICE=$(STDCELL_SPICE) \
	  OUT_DIR=$(LOGIC_DIR) $(YOSYS) -q -l $(LOGIC_DIR)/synth.log -c flow/synth.tcl
	@grep -q '^\.SUBCKT $(LOGIC_TOP) ' $@ || { echo "no subcircuit $(LOGIC_TOP) in $@" >&2; exit 1; }

$(LOGIC_DIR):
	mkdir -p $@
