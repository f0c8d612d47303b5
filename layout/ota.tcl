# ============================================================================
# ota.tcl    two-stage Miller OTA with its compensation
# ============================================================================
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------------
# Every transistor sits in its own guard ring. The NMOS row hangs below the
# routing channel with its rings' tops aligned, the PMOS row stands above it
# with its rings' bottoms aligned, and a supply rail runs along each row's
# aligned ring edges.
set ring_gap        0.6
set gate_contact    0.5
set ring_space      0.12

set rail_inside     0.2
set rail_outside    0.5

# The gate contact is moved out of the way of Via1 and Metal1 near narrow
# drains (V1.b, M1.b), the ring is moved out to the wide-metal space from it
# (M1.e), and a narrow device's drain and source pads are grown to the
# minimum metal areas (M1.d, M2.d).
set gate_pad_width  0.6
set gate_pad_height 0.22
set narrow_width    0.5
set pad_width       0.3
set pad_m1_height   0.32
set pad_m2_height   0.52

set wire_width      0.26
set cut             0.2
set riser_drop      0.3
set riser_step      0.8

# Metal3 channel tracks, reached on Metal2 from the NMOS row and on Metal4
# from the PMOS row
set track_first     1.0
set track_pitch     0.6
set track_width     0.3
set track_margin    1.2
set tracks {OUTP OUTN N1P N1N VCMREF VBL IBIAS VCAS D1P D1N TAIL INP INN VCMFB}
set ports  {INP INN OUTP OUTN VCMFB VCMREF IBIAS VDD VSS}

# compensation and bias capacitor below the NMOS row
set below_gap       4.0
set resistor_gap    4.0
set resistor_ring   0.81
set resistor_head   0.24
set resistor_reach  1.17
set head_pad        0.5
set plate_margin    0.6
set drop_width      0.6
set strap_width     1.64
set top_cut         0.8
set top_cut_drop    1.8
set clearance       0.8

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Sizes and nets come from the schematic's netlist, so only the placement is
# kept here, left to right. The load and output pairs are interleaved as
# ABBA ABBA about a common centre. The input pair's three units a side are
# interleaved as ABBAAB, whose halves lie a third of a pitch apart.
set netlist_path build/cells/ota.spice
set nmos_order {
    MB4 MB2 M51 M52 M2P
    M1P1 M1N1 M1N2 M1P2 M1P3 M1N3
    M2N M53 M54 MC
    M7P1 M7N1 M7N2 M7P2 M7P3 M7N3 M7N4 M7P4
}
set pmos_order {
    MB3 MB0A MB1 MB0B M4D1
    M4P1 M4N1 M4N2 M4P2 M4P3 M4N3 M4N4 M4P4
    M4D2 M6P M6N
}
# resistor and its capacitor, the resistor's end towards the channel first
set compensation {{RZP CCP} {RZN CCN}}
set bias_cap CB

# the schematic's devices as {name {nets} {parameters}}
proc read_netlist {path cell} {
    if {[catch {open $path} channel]} {
        error "cannot read the netlist $path; run make cells first"
    }
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set inside 0
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}] }
            .ends   { set inside 0 }
            x* {
                if {!$inside} {
                    continue
                }
                set nets {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } else {
                        lappend nets $word
                    }
                }
                set model [lindex $nets end]
                dict set devices [string range [lindex $words 0] 1 end] \
                    [list $model [lrange $nets 0 end-1] $parameters]
            }
        }
    }
    if {[dict size $devices] == 0} {
        error "$path holds no subcircuit $cell"
    }
    return $devices
}

# a size in microns from a SPICE value such as 4.2u or 4.6e-6
proc microns {value} {
    if {![regexp {^([-+0-9.eE]+)(u?)$} $value -> number unit]} {
        error "cannot read the size '$value'"
    }
    return [expr {$unit eq "u" ? double($number) : $number * 1e6}]
}

proc device {name} {
    global netlist
    if {![dict exists $netlist $name]} {
        error "the schematic has no device X$name"
    }
    return [dict get $netlist $name]
}

proc size {name key} {
    return [microns [dict get [lindex [device $name] 2] $key]]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
proc track_y {net} {
    global tracks track_first track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no channel track for $net"
    }
    return [expr {$track_first + $index * $track_pitch}]
}

proc pmos_base {} {
    global tracks track_first track_pitch track_margin riser_drop riser_step
    return [expr {$track_first + ([llength $tracks] - 1) * $track_pitch + $track_margin \
                  + $riser_drop + $riser_step}]
}

# the outer edges of a transistor's guard ring, as the generator draws it
proc ring_extent {width length} {
    global gate_contact ring_space
    set rule $sg13g2::ruleset
    set contact [dict get $rule contact_size]
    set surround [dict get $rule diff_surround]
    set ring [expr {$contact + 2 * $surround}]
    set half_x [expr {$length / 2.0 + [dict get $rule gate_to_diffcont] + $contact / 2.0 \
                      + $surround + [dict get $rule diff_spacing] + $ring}]
    set half_y [expr {$width / 2.0 + $gate_contact + $contact / 2.0 \
                      + [dict get $rule poly_surround] + $ring_space + $ring}]
    return [list $half_x $half_y]
}

proc mos_cell {kind width length} {
    global gate_contact ring_space
    return [kit_cell sg13_lv_$kind w $width l $length nf 1 guard 1 viagate 0 \
                gate_to_polycont $gate_contact diff_gate_space $ring_space]
}

# Metal1 and Metal2 pads that bring a narrow drain or source to minimum area
proc grow_pad {x y width} {
    global narrow_width pad_width pad_m1_height pad_m2_height
    if {$width < $narrow_width} {
        centred m1 $x $y $pad_width $pad_m1_height
        centred m2 $x $y $pad_width $pad_m2_height
    }
}

# gate contact with its own Via1
proc gate_pin {x y} {
    global gate_pad_width gate_pad_height cut
    centred m1 $x $y $gate_pad_width $gate_pad_height
    centred via1 $x $y $cut $cut
}

# a Metal2 pin rising to the VSS rail or to its channel track
proc nmos_pin {x y net} {
    global wire_width cut track_width rail_outside
    if {$net eq "VSS"} {
        set top [expr {$rail_outside / 2.0 + $cut}]
        wire m2 $wire_width $x [expr {$y - 0.15}] $x $top
        centred via1 $x [expr {$rail_outside / 2.0}] $cut $cut
        return
    }
    set track [track_y $net]
    wire m2 $wire_width $x [expr {$y - 0.15}] $x [expr {$track + $track_width / 2.0 + 0.1}]
    centred via2 $x $track $cut $track_width
    lappend ::falls($net) $x
}

# a pin that steps from Metal2 up to Metal4 and falls to its channel track,
# or a source that falls on Metal2 to the VDD rail
proc pmos_pin {x y net} {
    global wire_width cut track_width rail_outside riser_drop riser_step
    set base [pmos_base]
    if {$net eq "VDD"} {
        set rail [expr {$base - $rail_outside / 2.0}]
        wire m2 $wire_width $x [expr {$y + 0.15}] $x [expr {$rail - $cut}]
        centred via1 $x $rail $cut $cut
        return
    }
    set upper [expr {$y - $riser_drop}]
    set lower [expr {$upper - $riser_step}]
    wire m2 $wire_width $x [expr {$y + 0.15}] $x [expr {$upper - $cut}]
    centred via2 $x $upper $cut $cut
    wire m3 $wire_width $x [expr {$upper + $cut}] $x [expr {$lower - $cut}]
    centred via3 $x $lower $cut $cut
    set track [track_y $net]
    wire m4 $wire_width $x [expr {$lower + $cut}] $x [expr {$track - $track_width / 2.0 - 0.1}]
    centred via3 $x $track $cut $track_width
    lappend ::falls($net) $x
    lappend ::pmos_falls $x
}

# One row of guard-ringed transistors from x = 0, NMOS hanging from y = 0
# and PMOS standing on the PMOS base; returns the row's right end and its
# depth.
proc draw_row {kind names} {
    global ring_gap gate_contact
    set bulk [dict get {nmos VSS pmos VDD} $kind]
    set x 0
    set depth 0
    foreach name $names {
        lassign [device $name] model nets parameters
        lassign $nets drain gate source body
        if {$model ne "sg13_lv_$kind" || [llength $nets] != 4} {
            error "X$name is a $model with [llength $nets] nets, not an sg13_lv_$kind"
        }
        if {$body ne $bulk} {
            error "X$name has its body on $body, but its guard ring ties it to $bulk"
        }
        foreach key {ng m} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "X$name has $key = [dict get $parameters $key], drawn as one"
            }
        }
        set width  [size $name w]
        set length [size $name l]
        set cell [mos_cell $kind $width $length]
        lassign [ring_extent $width $length] half reach
        set depth [expr {max($depth, 2 * $reach)}]

        set x [expr {$x + $half}]
        set pin [expr {$length / 2.0 + [dict get $sg13g2::ruleset gate_to_diffcont]}]
        if {$kind eq "nmos"} {
            set y [expr {-$reach}]
            set stripe_end [expr {$y + $width / 2.0 - 0.03}]
            set gate_y [expr {$y + $width / 2.0 + $gate_contact}]
        } else {
            set y [expr {[pmos_base] + $reach}]
            set stripe_end [expr {$y - $width / 2.0 + 0.03}]
            set gate_y [expr {$y - $width / 2.0 - $gate_contact}]
        }
        place $cell $x $y
        grow_pad [expr {$x - $pin}] $y $width
        grow_pad [expr {$x + $pin}] $y $width
        gate_pin $x $gate_y
        foreach {pin_x pin_y net} [list [expr {$x - $pin}] $stripe_end $drain \
                                        $x $gate_y $gate \
                                        [expr {$x + $pin}] $stripe_end $source] {
            ${kind}_pin $pin_x $pin_y $net
        }
        lappend ::placed $name
        set x [expr {$x + $half + $ring_gap}]
    }
    return [list [expr {$x - $ring_gap}] $depth]
}

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
# A Metal5 drop that lands on its channel track must miss every PMOS pin
# falling on Metal4 through the same tracks, so it jogs to the nearest free
# place.
proc free_x {x} {
    global clearance pmos_falls
    for {set step 0} {$step <= 100} {incr step} {
        foreach candidate [list [expr {$x + 0.1 * $step}] [expr {$x - 0.1 * $step}]] {
            set clear 1
            foreach fall $pmos_falls {
                if {abs($fall - $candidate) < $clearance} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $candidate
            }
        }
    }
    error "no place near x = $x for a drop between the PMOS pins"
}

proc drop_to_channel {net x from_y} {
    global drop_width track_width cut
    set landing [free_x $x]
    if {$landing != $x} {
        wire m5 $drop_width $x $from_y $landing $from_y
    }
    set y [track_y $net]
    wire m5 $drop_width $landing $from_y $landing [expr {$y + $track_width}]
    centred via4 $landing $y $drop_width $track_width
    centred via3 $landing $y $cut $track_width
    lappend ::falls($net) $landing
}

# top plate out through TopVia1; returns the y of the Metal5 island's cut
proc top_plate_exit {x y side direction} {
    global strap_width top_cut top_cut_drop
    set edge [expr {$y + $direction * ($side / 2.0 + 0.6)}]
    set cut_y [expr {$edge + $direction * $top_cut_drop}]
    wire m6 $strap_width $x [expr {$y + $direction * ($side / 2.0 - 0.2)}] \
                         $x [expr {$cut_y + $direction * $strap_width / 2.0}]
    centred m5 $x $cut_y [expr {$top_cut + 0.2}] [expr {$top_cut + 0.2}]
    centred via5 $x $cut_y $top_cut $top_cut
    return $cut_y
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
run_drawing {
    set netlist [read_netlist $netlist_path ota]
    start_cell ota
    set pmos_falls {}
    set placed {}

    # transistors
    lassign [draw_row pmos $pmos_order] pmos_end pmos_depth
    lassign [draw_row nmos $nmos_order] nmos_end nmos_depth
    set row_end [expr {max($pmos_end, $nmos_end)}]

    # resistors lie across the NMOS row's foot, the channel end left
    set resistor_y [expr {-$nmos_depth - $below_gap}]
    set x 0
    foreach pair $compensation {
        set name [lindex $pair 0]
        lassign [device $name] model nets parameters
        lassign $nets near far body
        if {$model ne "rppd" || $body ne "VSS"} {
            error "X$name must be an rppd with its body on VSS"
        }
        set length [size $name l]
        set cell [kit_cell rppd w [size $name w] l $length bar 0]
        set top [expr {$length / 2.0 + $resistor_reach}]
        set x [expr {$x + $top}]
        place $cell $x $resistor_y 90
        set end [expr {$length / 2.0 + $resistor_head}]
        set near_x($name) [expr {$x - $end}]
        set far_end($name) [expr {$x + $end}]
        set near_net($name) $near
        set far_net($name) $far

        # the capacitor under each resistor is wider than a short resistor,
        # so the pitch never lets two capacitors overlap
        set cap_side [size [lindex $pair 1] w]
        set x [expr {$x + max($top + $resistor_gap, $cap_side + 2 * $plate_margin + $resistor_gap - $top)}]
        lappend placed $name

        centred m2 $near_x($name) $resistor_y $head_pad $head_pad
        centred m2 $far_end($name) $resistor_y $head_pad $head_pad
        set rise [via_steps $near_x($name) $resistor_y 2 5 1]
        drop_to_channel $near $rise [expr {$resistor_y - $drop_width / 2.0}]
        set far_x($name) [via_steps $far_end($name) $resistor_y 2 5 -1]
    }
    set resistor_right $x

    # each compensation capacitor hangs below its resistor's far end
    foreach pair $compensation {
        lassign $pair resistor name
        lassign [device $name] model nets parameters
        lassign $nets top bottom
        if {$model ne "cap_cmim" || $top ne $far_net($resistor)} {
            error "X$name must be a cap_cmim whose top plate is on $far_net($resistor)"
        }
        set side [size $name w]
        if {$side != [size $name l]} {
            error "X$name is not square"
        }
        set plate [expr {$side / 2.0 + $plate_margin}]
        set cap_y [expr {$resistor_y - $resistor_gap - $plate}]
        set centre [expr {$far_end($resistor) - $side / 4.0}]
        place [kit_cell cap_cmim w $side l $side] $centre $cap_y
        lappend placed $name

        set strap_x $far_x($resistor)
        set cut_y [top_plate_exit $strap_x $cap_y $side 1]
        wire m5 $drop_width $strap_x [expr {$cut_y - $top_cut / 2.0 - 0.1}] \
                            $strap_x [expr {$resistor_y + 0.3}]
        drop_to_channel $bottom [expr {$centre - $side / 4.0}] [expr {$cap_y + $plate - 0.3}]
    }

    # bias capacitor beyond the rows' right end
    lassign [device $bias_cap] model nets parameters
    lassign $nets top bottom
    if {$model ne "cap_cmim" || $bottom ne "VSS"} {
        error "X$bias_cap must be a cap_cmim with its bottom plate on VSS"
    }
    set side [size $bias_cap w]
    set plate [expr {$side / 2.0 + $plate_margin}]
    set bias_x [expr {$row_end + $below_gap + $plate}]
    set bias_y [expr {-$plate - $below_gap}]
    place [kit_cell cap_cmim w $side l $side] $bias_x $bias_y
    lappend placed $bias_cap
    set cut_y [top_plate_exit [expr {$bias_x + $side / 4.0}] $bias_y $side 1]
    drop_to_channel $top [expr {$bias_x + $side / 4.0}] [expr {$cut_y - $top_cut / 2.0 - 0.1}]
    set vss_x [expr {$bias_x - $side / 4.0}]
    wire m5 $drop_width $vss_x [expr {$bias_y + $plate - 0.3}] $vss_x [expr {$rail_outside / 2.0 + 0.3}]

    # every device of the schematic is drawn once
    set missing [lsort [lmap name [dict keys $netlist] {expr {$name in $placed ? [continue] : "X$name"}}]]
    if {[llength $missing] > 0} {
        error "the drawing places no [join $missing {, }]"
    }
    if {[llength [lsort -unique $placed]] != [llength $placed]} {
        error "the drawing places a device twice"
    }

    # VSS rail along the NMOS ring tops, out to the bias capacitor
    set rail_left  -3.0
    set rail_right [expr {$vss_x + 2.3}]
    rect m1 $rail_left [expr {-$rail_inside}] $rail_right $rail_outside
    via_steps [expr {$vss_x + 1.8}] [expr {$rail_outside / 2.0}] 1 5 -1
    port_label VSS metal1 [expr {$rail_left + 0.3}] [expr {$rail_outside / 2.0}]

    # and down the left side along the resistor guard rings' lower edges
    set tie_x [expr {$rail_left + 0.25}]
    set tie_y [expr {$resistor_y - $resistor_ring}]
    wire m1 0.5 $tie_x $rail_outside $tie_x [expr {$tie_y - 0.25}]
    wire m1 0.5 $tie_x $tie_y [expr {$resistor_right - $resistor_gap - 1.0}] $tie_y

    # VDD rail along the PMOS ring bottoms
    set base [pmos_base]
    rect m1 $rail_left [expr {$base - $rail_outside}] [expr {$pmos_end + 1.0}] [expr {$base + $rail_inside}]
    port_label VDD metal1 [expr {$rail_left + 0.3}] [expr {$base - $rail_outside / 2.0}]

    # channel tracks
    foreach net $tracks {
        if {![info exists falls($net)]} {
            error "nothing reaches the $net track"
        }
        set ends [lsort -real $falls($net)]
        set y [track_y $net]
        set first [expr {[lindex $ends 0] - 0.5}]
        wire m3 $track_width $first $y [expr {[lindex $ends end] + 0.5}] $y
        if {$net in $ports} {
            port_label $net metal3 [expr {$first + 0.2}] $y
        }
    }

    write_gds ota [file join $out_dir ota_drawn.gds]
}
