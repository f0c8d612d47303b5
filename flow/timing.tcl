# ============================================================================
# timing.tcl    routed slack of the digital top at one corner
# ============================================================================
# Run as `openroad -no_init -exit flow/timing.tcl` with TIMING_LIBERTY,
# TIMING_DATABASE, TIMING_SPEF, TIMING_SDC and TIMING_PATHS set.

foreach name {TIMING_LIBERTY TIMING_DATABASE TIMING_SPEF TIMING_SDC TIMING_PATHS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# The database rather than the final netlist, because the netlist leaves out
# the antenna diodes that the parasitics still name.
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DATABASE)

# The SDC places the port delays from the propagated tree, so the parasitics
# come first. Its set_load is timed only once the SPEF is read again.
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

check_setup -verbose

# ----------------------------------------------------------------------------
# Worst endpoint of every path group
# ----------------------------------------------------------------------------
report_checks -path_delay max -format end -group_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1 -digits 4

# worst paths in full, for the record
sta::redirect_file_begin $::env(TIMING_PATHS)
report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap input_pins}
sta::redirect_file_end
