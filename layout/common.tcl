# ============================================================================
# common.tcl    drawing helpers shared by the core leaves
# ============================================================================

crashbackups stop
drc off

set layout_dir [file dirname [file normalize [info script]]]
set out_dir    [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# ----------------------------------------------------------------------------
# Boxes and paint, in microns
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
                [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# a horizontal or vertical wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# single cuts from Metal$low up to Metal$high, stepping sideways so that no
# two cuts stack
set step_pitch 0.6
set step_cut   0.3
set step_width 0.5

proc via_steps {x y low high {direction 1}} {
    global step_pitch step_cut step_width
    for {set level $low} {$level < $high} {incr level} {
        set here [expr {$x + $direction * ($level - $low) * $step_pitch}]
        centred via$level $here $y $step_cut $step_cut
        if {$level + 1 < $high} {
            set next [expr {$here + $direction * $step_pitch}]
            set reach [expr {$step_width / 2.0}]
            rect m[expr {$level + 1}] [expr {min($here, $next) - $reach}] [expr {$y - $reach}] \
                                      [expr {max($here, $next) + $reach}] [expr {$y + $reach}]
        }
    }
    return [expr {$x + $direction * ($high - $low - 1) * $step_pitch}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each distinct size is drawn once by the kit's generator and placed by
# reference. The generator's own range check is skipped because it caps a
# cap_cmim at 30 um, below the kit's own rule (MIM.g, 5625 um2).
proc kit_cell {device args} {
    global kit_cells
    set key [list $device {*}$args]
    if {![info exists kit_cells($key)]} {
        set kit_cells($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $kit_cells($key)
}

# place a cell with its own origin at (x, y)
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc start_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc write_gds {name {path ""}} {
    global out_dir
    if {$path eq ""} {
        set path [file join $out_dir $name.gds]
    }
    file mkdir [file dirname $path]
    load $name
    select top cell
    gds write $path
}

# Run a drawing script so that an error stops Magic with a non-zero exit
# instead of leaving it at its prompt.
proc run_drawing {body} {
    if {[catch {uplevel #0 $body} problem]} {
        puts stderr "layout: $problem"
        exit 1
    }
    quit -noprompt
}
