# ============================================================================
# config.mk    stock flow settings for the digital top
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
LEGATO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME        = legato_top
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LEGATO_ROOT)/rtl/legato_ctrl.sv \
                            $(LEGATO_ROOT)/rtl/legato_sum.sv \
                            $(LEGATO_ROOT)/rtl/legato_top.sv
export SDC_FILE           = $(LEGATO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE after synthesis, so the constraints are read again
# after the clock tree under a name of our own.
export LEGATO_SDC         = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(LEGATO_ROOT)/flow/make_tracks.tcl

# The power ring's via stacks line the left and right edges on every row,
# and pins placed beside them kept two violations open for some 60 passes
# of detailed routing.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree too. Buffers every 50 um keep
# the root of PH2 within it, where 100 um left it driving 16 buffers.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LEGATO_ROOT)/flow/post_cts.tcl

# The default rule of double clock spacing more than doubled the cost of the
# first detailed-route pass, and gains nothing at this clock rate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -apply_ndr none

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(LEGATO_ROOT)/flow/fastroute.tcl

# Fill goes in after detailed routing, which never saw it, so only the fill
# cells with nothing on Metal1 but their rails are used, and no decaps.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# The router's default of three access points a pin cost nine times the CPU
# in pin access on these cells and twice as much in every pass, so one is
# asked for.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
                             -min_access_points 1
