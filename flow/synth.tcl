# ============================================================================
# synth.tcl    logic to sg13g2 cells and SPICE
# ============================================================================
#
# Run as `yosys -c flow/synth.tcl` with TOP, RTL (a list of files), LIBERTY,
# CELL_SPICE and OUT_DIR set in the environment (mk/logic.mk does this).

yosys -import

set top        $::env(TOP)
set rtl        $::env(RTL)
set liberty    $::env(LIBERTY)
set cell_spice $::env(CELL_SPICE)
set out_dir    $::env(OUT_DIR)

# ----------------------------------------------------------------------------
# Elaborate and map
# ----------------------------------------------------------------------------
# RTL that instantiates kit cells (the weight clock gates) needs them as
# blackboxes before elaboration. They are read only then, because their
# presence renames nets in the netlists of the other tops.
proc instantiates_kit_cells {files} {
  foreach file $files {
    set in [open $file r]
    set text [read $in]
    close $in
    if {[regexp {(?n)^\s*sg13g2_\w+\s+\w+\s*\(} $text]} {
      return 1
    }
  }
  return 0
}

if {[instantiates_kit_cells $rtl]} {
  read_liberty -lib $liberty
}
read_slang {*}$rtl --top $top
hierarchy -check -top $top

# read_slang does not keep the declared port order (single-letter names such
# as D and Q come first), so the ports are renumbered from the source header.
proc source_ports {files top} {
  foreach file $files {
    set in [open $file r]
    set text [read $in]
    close $in
    if {[regexp "module\\s+$top\\s*\\((\[^;\]*)\\);" $text -> header]} {
      set names {}
      foreach decl [split $header ","] {
        lappend names [lindex [regexp -all -inline {\w+} $decl] end]
      }
      return $names
    }
  }
  error "no ANSI header for $top in $files"
}

set ports [source_ports $rtl $top]
set elaborated $out_dir/${top}_elab.il
write_rtlil $elaborated
set in [open $elaborated r]
set text [read $in]
close $in
set lines {}
set module ""
foreach line [split $text "\n"] {
  regexp {^module\s+\\(\S+)$} $line -> module
  if {$module eq $top && [regexp {^(\s*wire\s.*\m(?:input|output|inout)\s+)(\d+)(\s+\\(\S+))$} $line -> head id tail name]} {
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
      error "port $name missing from the header of $top"
    }
    set line "$head[expr {$index + 1}]$tail"
  }
  lappend lines $line
}
set out [open $elaborated w]
puts -nonewline $out [join $lines "\n"]
close $out
design -reset
read_rtlil $elaborated
hierarchy -check -top $top
synth -top $top -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
splitnets
opt_clean -purge

# Registers with equal schedules merge, which would leave output ports joined
# by plain wires. A buffer per joined port keeps every output its own net.
insbuf -buf sg13g2_buf_1 A X
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

read_liberty -lib -overwrite $liberty
check -assert

tee -o $out_dir/${top}_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/${top}_synth.v

# ----------------------------------------------------------------------------
# Cell port order from the kit's SPICE library
# ----------------------------------------------------------------------------
# write_spice orders instance pins by the ports of the cell modules, so each
# cell gets a blackbox whose ports follow its .subckt line, supplies included.
set outputs {X Y Q Q_N Z GCLK L_HI L_LO}
set stub_file $out_dir/${top}_cell_ports.v
set in  [open $cell_spice r]
set out [open $stub_file w]
foreach line [split [read $in] "\n"] {
  if {![regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell pins]} {
    continue
  }
  set pins [regexp -all -inline {\S+} $pins]
  puts $out "(* blackbox *)"
  puts $out "module $cell ([join $pins {, }]);"
  foreach pin $pins {
    if {$pin eq "VDD" || $pin eq "VSS"} {
      puts $out "  inout $pin;"
    } elseif {[lsearch -exact $outputs $pin] >= 0} {
      puts $out "  output $pin;"
    } else {
      puts $out "  input $pin;"
    }
  }
  puts $out "endmodule"
}
close $in
close $out

read_verilog -lib -overwrite $stub_file

# ----------------------------------------------------------------------------
# Supplies and SPICE netlist
# ----------------------------------------------------------------------------
add -inout VDD 1 $top
add -inout VSS 1 $top
foreach cell [split [tee -q -s result.string select -list t:sg13g2_*] "\n"] {
  set cell [string trim $cell]
  if {$cell eq ""} {
    continue
  }
  set name [lindex [split $cell "/"] end]
  connect -port $name VDD VDD $top
  connect -port $name VSS VSS $top
}

# A module marked top is written flat, so the mark is dropped to get a .subckt.
setattr -mod -unset top $top
write_spice -big_endian -neg VSS -pos VDD $out_dir/${top}.spice
