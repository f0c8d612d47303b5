# ============================================================================
# cap_array.tcl    common-centroid flip-around capacitor arrays
# ============================================================================
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------------
set unit_side         4.6
set pitch_x           9.2
set pitch_y           7.0
set top_plate_half    2.1
set bottom_plate_half 2.9

# bottom plates drop to two Metal4 tracks under each column
set track_offset      1.2
set track_width       0.6
set cut_size          0.4
# Via4 must stay 0.81 um clear of the MIM (MIM.i), so each plate has a tab.
set tab_drop          3.4
set tab_width         0.6

# top plates rise through a TopMetal2 strip over each column
set strip_cut         1.9

# dummy ties
set strap_width       1.64
set bar_width         4.0
set tie_reach         4.3
set tie_cut           0.8

# buses
set top_bus_first     5.0
set top_bus_width     2.0
set bottom_bus_first  4.0
set bottom_bus_pitch  1.0
set bottom_bus_width  0.6

# VSS walls between columns, shields between top-plate buses
set wall_width        1.64
set wall_cover_width  2.0
set bus_shield_width  2.0

# A top plate holds its charge while the other array moves, so a grounded
# wall stands between every two columns and a grounded shield between every
# two top-plate buses. The buses nest from the centre outwards, and no strip
# crosses another net's bus.
#
# The outer (P) buses are far longer than the inner (N) ones. They keep wider
# spaces to their shields and the inner nets get wider strips, which evens
# out the load of P and N on VSS.
set top_nets          {TBN TAN TBP TAP}
set top_bus_spaces    {1.7 1.7 3.5 3.5}
set strip_widths      {3.2 3.2 2.0 2.0}
set bottom_nets       {BSAP BFAP BSBP BFBP BSAN BFAN BSBN BFBN}

# ----------------------------------------------------------------------------
# Placement map
# ----------------------------------------------------------------------------
proc read_map {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the placement map $path"
    }
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        foreach word $line {
            if {![regexp {^(DUM|[SF][AB][PN])$} $word]} {
                close $channel
                error "$path line $number: '$word' is no unit"
            }
        }
        if {[llength $rows] > 0 && [llength $line] != [llength [lindex $rows 0]]} {
            close $channel
            error "$path line $number: [llength $line] units, other rows have [llength [lindex $rows 0]]"
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path holds no unit"
    }
    return $rows
}

proc is_dummy {word} {
    return [expr {$word eq "DUM"}]
}

proc top_net {word} {
    return T[string range $word 1 2]
}

proc bottom_net {word} {
    return B$word
}

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y map
    return [expr {([llength $map] - 1 - $row) * $pitch_y}]
}

proc slot {row column} {
    global map
    return [lindex $map $row $column]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
proc draw_unit {row column} {
    global unit_side
    set cell [kit_cell cap_cmim w $unit_side l $unit_side]
    place $cell [unit_x $column] [unit_y $row]
}

# top plate up to the column strip, bottom plate down to its track
proc wire_unit {row column} {
    global strip_cut track_offset tab_drop tab_width cut_size bottom_plate_half
    set word [slot $row $column]
    set x [unit_x $column]
    set y [unit_y $row]
    centred via6 $x $y $strip_cut $strip_cut

    set track_x [expr {[string index $word 0] eq "S" ? $x - $track_offset : $x + $track_offset}]
    set cut_y [expr {$y - $tab_drop}]
    rect m5 [expr {$track_x - $tab_width / 2.0}] [expr {$y - $bottom_plate_half}] \
            [expr {$track_x + $tab_width / 2.0}] [expr {$cut_y - $tab_width / 2.0}]
    centred via4 $track_x $cut_y $cut_size $cut_size
}

# a dummy joins the dummies to its right and below on both plates
proc tie_dummy {row column} {
    global map pitch_x pitch_y strap_width bar_width
    global top_plate_half bottom_plate_half
    set x [unit_x $column]
    set y [unit_y $row]
    set right [expr {$column + 1}]
    set below [expr {$row + 1}]
    if {$right < [llength [lindex $map $row]] && [is_dummy [slot $row $right]]} {
        wire m6 $strap_width [expr {$x + $top_plate_half}] $y \
                             [expr {$x + $pitch_x - $top_plate_half}] $y
        wire m5 $bar_width [expr {$x + $bottom_plate_half}] $y \
                           [expr {$x + $pitch_x - $bottom_plate_half}] $y
    }
    if {$below < [llength $map] && [is_dummy [slot $below $column]]} {
        wire m6 $strap_width $x [expr {$y - $top_plate_half}] \
                             $x [expr {$y - $pitch_y + $top_plate_half}]
        wire m5 $bar_width $x [expr {$y - $bottom_plate_half}] \
                           $x [expr {$y - $pitch_y + $bottom_plate_half}]
    }
}

# TopVia1 beside a corner dummy joins the dummies' two plates
proc tie_corner {row column direction} {
    global tie_reach tie_cut strap_width top_plate_half bottom_plate_half
    set x [unit_x $column]
    set y [unit_y $row]
    set cut_x [expr {$x + $direction * $tie_reach}]
    set pad [expr {$strap_width / 2.0}]
    rect m5 [expr {$x + $direction * $bottom_plate_half}] [expr {$y - $pad}] \
            [expr {$cut_x + $direction * $pad}] [expr {$y + $pad}]
    rect m6 [expr {$x + $direction * $top_plate_half}] [expr {$y - $pad}] \
            [expr {$cut_x + $direction * $pad}] [expr {$y + $pad}]
    centred via5 $cut_x $y $tie_cut $tie_cut
    return [list [expr {$x + $direction * ($bottom_plate_half + 0.3)}] $y]
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# the rows of a column's live units, and its one top net
proc column_units {column} {
    global map
    set rows {}
    set nets {}
    for {set row 0} {$row < [llength $map]} {incr row} {
        set word [slot $row $column]
        if {![is_dummy $word]} {
            lappend rows $row
            lappend nets [top_net $word]
        }
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] > 1} {
        error "column $column mixes the top plates [join $nets {, }]"
    }
    return [list $rows [lindex $nets 0]]
}

# the first and last column of a top net
proc column_span {net} {
    global net_columns
    set columns [lsort -integer $net_columns($net)]
    return [list [lindex $columns 0] [lindex $columns end]]
}

# Each bus must reach only columns whose strips end at or below it.
proc check_nesting {} {
    global top_nets net_columns
    for {set level 0} {$level < [llength $top_nets]} {incr level} {
        lassign [column_span [lindex $top_nets $level]] low high
        foreach outer [lrange $top_nets [expr {$level + 1}] end] {
            foreach column $net_columns($outer) {
                if {$column > $low && $column < $high} {
                    error "column $column of $outer lies inside the bus of [lindex $top_nets $level]"
                }
            }
        }
    }
}

proc level_y {level} {
    global top_bus_first top_bus_width top_bus_spaces bus_shield_width pitch_y map
    set y [expr {([llength $map] - 1) * $pitch_y + $top_bus_first}]
    for {set below 0} {$below < $level} {incr below} {
        set y [expr {$y + $top_bus_width + $bus_shield_width \
                     + [lindex $top_bus_spaces $below] + [lindex $top_bus_spaces [expr {$below + 1}]]}]
    }
    return $y
}

proc top_level {net} {
    global top_nets
    set level [lsearch -exact $top_nets $net]
    if {$level < 0} {
        error "$net is no top-plate net"
    }
    return $level
}

proc top_bus_y {net} {
    return [level_y [top_level $net]]
}

proc strip_width {net} {
    global strip_widths
    return [lindex $strip_widths [top_level $net]]
}

# the shield under the bus of a level, or over the last bus
proc bus_shield_y {level} {
    global top_nets top_bus_width top_bus_spaces bus_shield_width
    set offset [expr {($top_bus_width + $bus_shield_width) / 2.0}]
    set last [expr {[llength $top_nets] - 1}]
    if {$level > $last} {
        return [expr {[level_y $last] + $offset + [lindex $top_bus_spaces $last]}]
    }
    return [expr {[level_y $level] - $offset - [lindex $top_bus_spaces $level]}]
}

proc bottom_bus_y {net} {
    global bottom_nets bottom_bus_first bottom_bus_pitch
    set index [lsearch -exact $bottom_nets $net]
    return [expr {-$bottom_bus_first - $index * $bottom_bus_pitch}]
}

proc draw_strip {column rows net} {
    global strip_cut
    set x [unit_x $column]
    set bus_y [top_bus_y $net]
    set width [strip_width $net]
    set low [expr {[unit_y [lindex $rows end]] - $width / 2.0}]
    wire m7 $width $x $low $x [expr {$bus_y + $width / 2.0}]
    centred via6 $x $bus_y $strip_cut $strip_cut
}

proc draw_track {column rows kind net} {
    global track_offset track_width tab_drop cut_size map
    set side [expr {$kind eq "S" ? -1 : 1}]
    set x [expr {[unit_x $column] + $side * $track_offset}]
    set bus_y [bottom_bus_y B$kind[string range $net 1 2]]
    set high [expr {[unit_y [lindex $rows 0]] - $tab_drop + $track_width / 2.0}]
    wire m4 $track_width $x $high $x [expr {$bus_y - $track_width / 2.0}]
    centred via3 $x $bus_y $cut_size $cut_size
    return $x
}

# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------
proc wall_x {column} {
    global pitch_x
    return [expr {[unit_x $column] + $pitch_x / 2.0}]
}

# the level of the innermost bus that reaches both sides of a wall
proc wall_level {column} {
    global top_nets
    for {set level 0} {$level < [llength $top_nets]} {incr level} {
        lassign [column_span [lindex $top_nets $level]] low high
        if {$low <= $column && $column + 1 <= $high} {
            return $level
        }
    }
    return [llength $top_nets]
}

# the top of a column's strip, or of its top dummy where it has none
proc column_reach {column} {
    global top_plate_half
    lassign [column_units $column] live net
    if {[llength $live] == 0} {
        return [expr {[unit_y 0] + $top_plate_half}]
    }
    return [expr {[top_bus_y $net] + [strip_width $net] / 2.0}]
}

# The wall right of a column rises from the lower dummy row. Its TopMetal1
# ends in the shield under the innermost bus that spans it, and its TopMetal2
# cover ends with the shorter of the two strips beside it.
proc draw_wall {column} {
    global map wall_width wall_cover_width bus_shield_width
    set x [wall_x $column]
    set low [unit_y [expr {[llength $map] - 1}]]
    set high [expr {[bus_shield_y [wall_level $column]] + $bus_shield_width / 2.0}]
    wire m6 $wall_width $x $low $x $high
    set cover_top [expr {min($high, [column_reach $column], [column_reach [expr {$column + 1}]])}]
    wire m7 $wall_cover_width $x $low $x $cover_top
}

# the shield under a bus closes on the walls beside the bus below
proc draw_bus_shield {level} {
    global top_nets bus_shield_width wall_width
    lassign [column_span [lindex $top_nets [expr {$level - 1}]]] low high
    set reach [expr {$wall_width / 2.0}]
    set y [bus_shield_y $level]
    wire m6 $bus_shield_width [expr {[wall_x [expr {$low - 1}]] - $reach}] $y \
                              [expr {[wall_x $high] + $reach}] $y
}

# the outer bus shield rises from the two upper corner ties
proc draw_shield {row left right} {
    global tie_reach strap_width bus_shield_width top_nets
    set y [bus_shield_y [llength $top_nets]]
    set riser [expr {$tie_reach + $strap_width}]
    set x1 [expr {[unit_x $left] - $riser}]
    set x2 [expr {[unit_x $right] + $riser}]
    foreach x [list $x1 $x2] {
        wire m6 $strap_width $x [expr {[unit_y $row] - $strap_width / 2.0}] \
                             $x [expr {$y + $bus_shield_width / 2.0}]
    }
    foreach direction {-1 1} x [list $x1 $x2] {
        set pad_end [expr {[unit_x [expr {$direction < 0 ? $left : $right}]] + $direction * $tie_reach}]
        wire m6 $strap_width $pad_end [unit_y $row] $x [unit_y $row]
    }
    wire m6 $bus_shield_width [expr {$x1 - $strap_width / 2.0}] $y [expr {$x2 + $strap_width / 2.0}] $y
}

# TopMetal2 along the lower dummy row ties the wall covers to VSS
proc draw_wall_foot {row first last} {
    global wall_cover_width strip_cut
    set y [unit_y $row]
    set reach [expr {$wall_cover_width / 2.0}]
    wire m7 $wall_cover_width [expr {[wall_x $first] - $reach}] $y \
                              [expr {[wall_x $last] + $reach}] $y
    set ties 0
    for {set column [expr {$first + 1}]} {$column <= $last} {incr column} {
        if {[is_dummy [slot $row $column]]} {
            centred via6 [unit_x $column] $y $strip_cut $strip_cut
            incr ties
        }
    }
    if {$ties == 0} {
        error "row $row has no dummy under the walls' foot"
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
run_drawing {
    set map [read_map [file join $layout_dir cap_array.map]]
    set rows    [llength $map]
    set columns [llength [lindex $map 0]]
    start_cell cap_array
    foreach values {top_bus_spaces strip_widths} {
        if {[llength [set $values]] != [llength $top_nets]} {
            error "$values needs one value for each of $top_nets"
        }
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            draw_unit $row $column
            if {[is_dummy [slot $row $column]]} {
                tie_dummy $row $column
            } else {
                wire_unit $row $column
            }
        }
    }

    # dummy ring to VSS
    set last_row    [expr {$rows - 1}]
    set last_column [expr {$columns - 1}]
    foreach corner [list [list 0 0 -1] [list 0 $last_column 1] \
                         [list $last_row 0 -1] [list $last_row $last_column 1]] {
        lassign $corner row column direction
        if {![is_dummy [slot $row $column]]} {
            error "the corner unit at row $row, column $column is no dummy"
        }
        set vss_label [tie_corner $row $column $direction]
    }

    # column strips and tracks
    foreach net $top_nets {
        set net_columns($net) {}
    }
    foreach net $bottom_nets {
        set track_ends($net) {}
    }
    for {set column 0} {$column < $columns} {incr column} {
        lassign [column_units $column] live net
        if {[llength $live] == 0} {
            continue
        }
        if {[lsearch -exact $top_nets $net] < 0} {
            error "column $column holds $net, which has no bus"
        }
        draw_strip $column $live $net
        lappend net_columns($net) $column
        foreach kind {S F} {
            lappend track_ends(B$kind[string range $net 1 2]) \
                [draw_track $column $live $kind $net]
        }
    }

    # buses and ports
    foreach net $top_nets {
        if {[llength $net_columns($net)] == 0} {
            error "no column reaches $net"
        }
    }
    check_nesting
    foreach net $top_nets {
        lassign [column_span $net] low high
        set y [top_bus_y $net]
        set half [expr {[strip_width $net] / 2.0}]
        wire m6 $top_bus_width [expr {[unit_x $low] - $half}] $y \
                               [expr {[unit_x $high] + $half}] $y
        port_label $net metal6 [expr {([unit_x $low] + [unit_x $high]) / 2.0}] $y
    }
    foreach net $bottom_nets {
        set ends [lsort -real $track_ends($net)]
        if {[llength $ends] == 0} {
            error "no column reaches $net"
        }
        set y [bottom_bus_y $net]
        set half [expr {$track_width / 2.0}]
        wire m3 $bottom_bus_width [expr {[lindex $ends 0] - $half}] $y \
                                  [expr {[lindex $ends end] + $half}] $y
        port_label $net metal3 [expr {([lindex $ends 0] + [lindex $ends end]) / 2.0}] $y
    }

    # shields
    for {set column 0} {$column < $last_column} {incr column} {
        draw_wall $column
    }
    draw_wall_foot $last_row 0 [expr {$last_column - 1}]
    for {set level 1} {$level < [llength $top_nets]} {incr level} {
        draw_bus_shield $level
    }
    draw_shield 0 0 $last_column
    port_label VSS metal5 {*}$vss_label

    write_gds cap_array
}
