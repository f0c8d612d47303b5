# ============================================================================
# constraint.sdc    phases, port budgets and derates of the digital top
# ============================================================================

# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------
# PH1 and PH2 come from the clock generator as two non-overlapping phases of
# the 260 kHz clock, each high for half a period less the gap.
set clk_period 3846.15
set gap        10.0
set half       [expr {$clk_period / 2.0}]

create_clock -name PH1 -period $clk_period -waveform [list 0.0 [expr {$half - $gap}]] [get_ports PH1]
create_clock -name PH2 -period $clk_period -waveform [list $half [expr {$clk_period - $gap}]] [get_ports PH2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {PH1 PH2}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N Q W_ADDR[*] W_DATA[*] W_WE}]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before.
source /opt/signoff/sdc.tcl
set ph1 [at_mean_arrival PH1]
set ph2 [at_mean_arrival PH2]

# mode outputs
# Each settles 5 ns before the phase that it qualifies starts and holds 5 ns
# past its end, so the check on the falling edge is the hold.
set mode_margin 5.0
set phi2_modes  [get_ports {rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2
                            bsmp_p2 bfb_p2 bsum_p2 bref_p2}]
set phi1_modes  [get_ports {rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1
                            bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1}]

set_output_delay -max $mode_margin {*}$ph2 $phi2_modes
set_output_delay -min -$mode_margin {*}$ph2 -clock_fall -add_delay $phi2_modes
set_output_delay -max $mode_margin {*}$ph1 $phi1_modes
set_output_delay -min -$mode_margin {*}$ph1 -clock_fall -add_delay $phi1_modes

# decision
# The decision register behind the comparator loads as phi1 ends, so Q moves
# just after PH1 falls and is taken on PH2 one gap later.
set_input_delay -max 3.0 {*}$ph1 -clock_fall [get_ports Q]
set_input_delay -min 0.0 {*}$ph1 -clock_fall [get_ports Q]

# user side
# Weights are written and results read in a window around PH1 rising,
# from 20 ns before to 5 ns after.
set user_setup   20.0
set user_hold    5.0
set weight_port  [get_ports {W_ADDR[*] W_DATA[*] W_WE}]
set user_outputs [get_ports {D[*] DVALID Y[*] YVALID}]

set_input_delay -max [expr {$clk_period - $user_setup}] {*}$ph1 $weight_port
set_input_delay -min $user_hold {*}$ph1 $weight_port
set_output_delay -max $user_setup {*}$ph1 $user_outputs
set_output_delay -min -$user_hold {*}$ph1 $user_outputs

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# RST_N reaches only the reset synchronisers, which resolve its release over
# two PH2 edges, so the path is bounded instead of timed to a clock.
set_input_delay 0.0 {*}$ph2 [get_ports RST_N]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
