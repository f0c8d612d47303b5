# ============================================================================
# logic.mk    logic for d_cosim, Icarus benches and synthesis
# ============================================================================

PDK_ROOT ?= /opt/pdk

LOGIC_TOP      := legato_ctrl
LOGIC_RTL      := rtl/legato_ctrl.sv
LOGIC_TB       := tests/rtl/legato_ctrl_tb.sv
LOGIC_DIR      := build/logic
LOGIC_SEED     ?= 20251

DIGITAL_TOP    := legato_top
DIGITAL_RTL    := rtl/legato_ctrl.sv rtl/legato_sum.sv rtl/legato_top.sv
MODEL_SRC      := model/legato_phases.sv model/legato_loop.sv
BENCH_TOP      := legato_logic_tb
BENCH_TB       := tests/rtl/legato_logic_tb.sv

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

DIGITAL_NETLIST := $(LOGIC_DIR)/$(DIGITAL_TOP)_synth.v
DIGITAL_SPICE   := $(LOGIC_DIR)/$(DIGITAL_TOP).spice
BENCH_VVP       := $(LOGIC_DIR)/$(BENCH_TOP).vvp
BENCH_GL_VVP    := $(LOGIC_DIR)/$(BENCH_TOP)_gl.vvp

.PHONY: logic logic-test logic-test-ctrl logic-test-gates logic-bench logic-bench-gates \
        logic-bench-images synth

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------
# d_cosim (simulation="ivlng") loads this file through libvvp. The RTL alone
# is compiled so that legato_ctrl is the only top-level module.
logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(LOGIC_RTL) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(LOGIC_TOP) -o $@ $<

# ----------------------------------------------------------------------------
# Icarus testbenches
# ----------------------------------------------------------------------------
# $(call run_bench,IMAGE,LOG) runs one image and keeps its log.
run_bench = $(VVP) -n $(1) +seed=$(LOGIC_SEED) > $(2); status=$$?; cat $(2); exit $$status

logic-test: logic-test-ctrl logic-test-gates logic-bench logic-bench-gates

logic-test-ctrl: $(LOGIC_TB_VVP)
	@$(call run_bench,$<,$(LOGIC_DIR)/$(LOGIC_TOP)_tb.log)

$(LOGIC_TB_VVP): $(LOGIC_RTL) $(LOGIC_TB) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(LOGIC_TOP)_tb -o $@ $(LOGIC_RTL) $(LOGIC_TB)

# same bench on the synthesised cells, kit Verilog models
logic-test-gates: $(LOGIC_GL_VVP)
	@$(call run_bench,$<,$(LOGIC_DIR)/$(LOGIC_TOP)_gl_tb.log)

$(LOGIC_GL_VVP): $(LOGIC_NETLIST) $(LOGIC_TB) | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s $(LOGIC_TOP)_tb -o $@ $(LOGIC_NETLIST) $(STDCELL_VLOG) $(LOGIC_TB)

# logic bench around the loop model, on the RTL and on the netlist
logic-bench-images: $(BENCH_VVP) $(BENCH_GL_VVP)

logic-bench: $(BENCH_VVP)
	@$(call run_bench,$<,$(LOGIC_DIR)/$(BENCH_TOP).log)

logic-bench-gates: $(BENCH_GL_VVP)
	@$(call run_bench,$<,$(LOGIC_DIR)/$(BENCH_TOP)_gl.log)

# The RTL instantiates the kit's clock gate, so its models come along as
# library files.
$(BENCH_VVP): $(DIGITAL_RTL) $(MODEL_SRC) $(BENCH_TB) | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s $(BENCH_TOP) -o $@ $(DIGITAL_RTL) $(MODEL_SRC) $(BENCH_TB) \
	  $(addprefix -l ,$(STDCELL_VLOG))

$(BENCH_GL_VVP): $(DIGITAL_NETLIST) $(MODEL_SRC) $(BENCH_TB) | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s $(BENCH_TOP) -o $@ $(DIGITAL_NETLIST) $(STDCELL_VLOG) $(MODEL_SRC) $(BENCH_TB)

# ----------------------------------------------------------------------------
# Synthesis to sg13g2 cells
# ----------------------------------------------------------------------------
# $(call synthesise,TOP,RTL) writes TOP_synth.v and TOP.spice.
# yosys-abc writes its scratch files under TMPDIR.
define synthesise
	TMPDIR=/tmp TOP=$(1) RTL="$(2)" LIBERTY=$(STDCELL_LIB) CELL_SPICE=$(STDCELL_SPICE) \
	  OUT_DIR=$(LOGIC_DIR) $(YOSYS) -q -l $(LOGIC_DIR)/$(1)_synth.log -c flow/synth.tcl
	@grep -q '^\.SUBCKT $(1) ' $(LOGIC_DIR)/$(1).spice || { echo "no subcircuit $(1) in $(LOGIC_DIR)/$(1).spice" >&2; exit 1; }
endef

synth: $(LOGIC_SPICE) $(DIGITAL_SPICE)

$(LOGIC_NETLIST): $(LOGIC_SPICE)

$(LOGIC_SPICE): $(LOGIC_RTL) flow/synth.tcl | $(LOGIC_DIR)
	$(call synthesise,$(LOGIC_TOP),$(LOGIC_RTL))

$(DIGITAL_NETLIST): $(DIGITAL_SPICE)

$(DIGITAL_SPICE): $(DIGITAL_RTL) flow/synth.tcl | $(LOGIC_DIR)
	$(call synthesise,$(DIGITAL_TOP),$(DIGITAL_RTL))

$(LOGIC_DIR):
	mkdir -p $@
