# ============================================================================
# cmfb.tcl    switched-capacitor common-mode feedback
# ============================================================================
source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------------
# Transmission gates stand in columns, the PMOS above the NMOS. Neighbouring
# guard rings overlap by their own width, so each row shares one tap ring.
set gate_pitch      1.53
set pmos_row_y      7.0
set pad_cut_width   0.2
set pad_cut_height  0.2

# The generator puts the poly contact of so narrow a gate within M1.b and
# V1.b of the drain contacts, so its contacts are moved out and drawn
# without Via1. Drain and source pads are grown to the minimum metal areas
# (M1.d, M2.d).
set gate_contact    0.5
set pad_width       0.3
set pad_m1_half     0.16
set pad_m2_half     0.26
set gate_cut        0.2
set gate_pad_width  0.6
set gate_pad_height 0.22
set nmos_width      0.3
set pmos_width      0.6
set switch_length   0.13
set pad_offset [expr {$switch_length / 2.0 + [dict get $sg13g2::ruleset gate_to_diffcont]}]

# Metal4 tracks between the rows carry the switched nets
set track_first     0.6
set track_pitch     0.7
set track_width     0.3
set tracks {VCMFB OUTP OUTN RBP RBN RAP RAN VCMREF VCM}

# Metal3 phase buses outside the rows
set bus_offset      2.0
set bus_pitch       0.7
set bus_width       0.3
set ring_side       0.765
set tie_height      0.5
set tie_y          -0.6
set ports {OUTP OUTN VCM VCMREF VCMFB P1 P1B P2 P2B VDD VSS}

# capacitors above the switches
set cap_row_gap     5.0
set cap_space       2.0
set drop_width      0.6
set strap_width     1.64
set top_cut         0.8
set top_cut_drop    1.8

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# name, PMOS gate, NMOS gate, drain net, source net, in column order
set gates {
    {1AP P1B P1 VCM    RAP}
    {1BP P1B P1 VCMREF RBP}
    {2AP P2B P2 OUTP   RAP}
    {2BP P2B P2 VCMFB  RBP}
    {2BN P2B P2 VCMFB  RBN}
    {2AN P2B P2 OUTN   RAN}
    {1BN P1B P1 VCMREF RBN}
    {1AN P1B P1 VCM    RAN}
}

# name, side, top plate net, bottom plate net, bottom drop and top drop
# offsets from the centre, in column order
set capacitors {
    {CRP  5.8 RAP   RBP   -1.45  1.45}
    {CSP  8.2 OUTP  VCMFB -2.05  2.05}
    {CF  21.0 VCMFB VSS   -9.0   5.25}
    {CSN  8.2 OUTN  VCMFB -2.05  2.05}
    {CRN  5.8 RAN   RBN   -1.45  1.45}
}

proc track_y {net} {
    global tracks track_first track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$track_first + $index * $track_pitch}]
}

proc bus_y {net} {
    global pmos_row_y bus_offset bus_pitch
    switch -- $net {
        P1  { return [expr {-$bus_offset}] }
        P2  { return [expr {-$bus_offset - $bus_pitch}] }
        P1B { return [expr {$pmos_row_y + $bus_offset}] }
        P2B { return [expr {$pmos_row_y + $bus_offset + $bus_pitch}] }
    }
    error "no phase bus for $net"
}

# ----------------------------------------------------------------------------
# Transmission gate column
# ----------------------------------------------------------------------------
# Drain and source rise on Metal3 from both devices and drop on their tracks.
# Each gate leaves its far contact on Metal2 for its phase bus.
proc draw_gate {x pmos_gate nmos_gate drain source} {
    global pmos_row_y pad_offset pad_cut_width pad_cut_height
    global gate_contact gate_cut gate_pad_width gate_pad_height pad_width pad_m1_half pad_m2_half
    global nmos_width pmos_width switch_length track_width bus_width
    set options [list nf 1 guard 1 viagate 0 gate_to_polycont $gate_contact]
    place [kit_cell sg13_lv_pmos w $pmos_width l $switch_length {*}$options] $x $pmos_row_y
    place [kit_cell sg13_lv_nmos w $nmos_width l $switch_length {*}$options] $x 0

    foreach {offset net} [list -$pad_offset $drain $pad_offset $source] {
        set pad_x [expr {$x + $offset}]
        centred m1 $pad_x 0 $pad_width [expr {2 * $pad_m1_half}]
        foreach y [list 0 $pmos_row_y] {
            centred m2 $pad_x $y $pad_width [expr {2 * $pad_m2_half}]
            centred via2 $pad_x $y $pad_cut_width $pad_cut_height
        }
        wire m3 $pad_cut_width $pad_x [expr {-$pad_cut_height}] \
                               $pad_x [expr {$pmos_row_y + $pad_cut_height}]
        centred via3 $pad_x [track_y $net] $pad_cut_width $track_width
    }

    # both gate contacts grown to the minimum area, the far one to its bus
    foreach {row width} [list $pmos_row_y $pmos_width 0 $nmos_width] {
        foreach direction {1 -1} {
            set y [expr {$row + $direction * ($width / 2.0 + $gate_contact)}]
            centred m1 $x $y $gate_pad_width $gate_pad_height
        }
    }
    foreach {y direction bus} [list [expr {$pmos_row_y + $pmos_width / 2.0 + $gate_contact}] 1 $pmos_gate \
                                    [expr {-$nmos_width / 2.0 - $gate_contact}] -1 $nmos_gate] {
        centred via1 $x $y $gate_cut $gate_cut
        wire m2 $gate_cut $x [expr {$y - $direction * 1.5 * $gate_cut / 2.0}] \
                          $x [expr {[bus_y $bus] + $direction * $bus_width}]
        centred via2 $x [bus_y $bus] $gate_cut $bus_width
    }
}

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
# The bottom plate drops on Metal5 from a tab. The top plate leaves on
# TopMetal1 past the plate's edge and drops through TopVia1 on a Metal5 island.
proc draw_capacitor {x y side top bottom bottom_dx top_dx} {
    global drop_width strap_width top_cut top_cut_drop
    place [kit_cell cap_cmim w $side l $side] $x $y
    set plate_edge [expr {$y - $side / 2.0 - 0.6}]
    set bottom_x [expr {$x + $bottom_dx}]
    set top_x    [expr {$x + $top_dx}]

    set low [expr {[landing_y $bottom] - $drop_width / 2.0}]
    wire m5 $drop_width $bottom_x $plate_edge $bottom_x $low
    land $bottom $bottom_x

    set cut_y [expr {$plate_edge - $top_cut_drop}]
    wire m6 $strap_width $top_x [expr {$y - $side / 2.0 + 0.2}] \
                         $top_x [expr {$cut_y - $strap_width / 2.0}]
    centred via5 $top_x $cut_y $top_cut $top_cut
    set low [expr {[landing_y $top] - $drop_width / 2.0}]
    wire m5 $drop_width $top_x [expr {$cut_y + $top_cut / 2.0 + 0.1}] $top_x $low
    land $top $top_x
}

# a Metal5 drop ends on its track, or for VSS on a tie to the NMOS ring
proc landing_y {net} {
    global tie_y
    if {$net eq "VSS"} {
        return $tie_y
    }
    return [track_y $net]
}

proc land {net x} {
    global drop_width track_width step_pitch
    set y [landing_y $net]
    if {$net eq "VSS"} {
        via_steps [expr {$x + 3 * $step_pitch}] $y 1 5 -1
    } else {
        centred via4 $x $y $drop_width $track_width
    }
    lappend ::landings($net) $x
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
run_drawing {
    start_cell cmfb

    # switches
    set count [llength $gates]
    set left [expr {-($count - 1) * $gate_pitch / 2.0}]
    set index 0
    foreach gate $gates {
        lassign $gate name pmos_gate nmos_gate drain source
        set x [expr {$left + $index * $gate_pitch}]
        draw_gate $x $pmos_gate $nmos_gate $drain $source
        foreach net [list $drain $source] {
            lappend landings($net) [expr {$x + ($net eq $drain ? -$pad_offset : $pad_offset)}]
        }
        incr index
    }
    set right [expr {$left + ($count - 1) * $gate_pitch}]

    # capacitors
    set cap_base [expr {$pmos_row_y + $bus_offset + $bus_pitch + $cap_row_gap}]
    set width 0
    foreach capacitor $capacitors {
        set width [expr {$width + [lindex $capacitor 1] + 1.2 + $cap_space}]
    }
    set x [expr {-($width - $cap_space) / 2.0}]
    foreach capacitor $capacitors {
        lassign $capacitor name side top bottom bottom_dx top_dx
        set half [expr {$side / 2.0 + 0.6}]
        set x [expr {$x + $half}]
        draw_capacitor $x [expr {$cap_base + $half}] $side $top $bottom $bottom_dx $top_dx
        set x [expr {$x + $half + $cap_space}]
    }

    # tracks
    foreach net $tracks {
        set ends [lsort -real $landings($net)]
        set y [track_y $net]
        set first [expr {[lindex $ends 0] - 1.0}]
        wire m4 $track_width $first $y [expr {[lindex $ends end] + 0.3}] $y
        if {$net in $ports} {
            port_label $net metal4 [expr {$first + 0.3}] $y
        }
    }

    # phase buses
    foreach net {P1 P2 P1B P2B} {
        set y [bus_y $net]
        wire m3 $bus_width [expr {$left - 1.0}] $y [expr {$right + 0.3}] $y
        port_label $net metal3 [expr {$left - 0.7}] $y
    }

    # supplies on the tap rings, and VSS tied out to its capacitor
    set ring_x [expr {$left - $ring_side}]
    set tie_left [expr {[lindex [lsort -real $landings(VSS)] 0] - $step_width / 2.0}]
    wire m1 $tie_height $tie_left $tie_y $ring_x $tie_y
    port_label VSS metal1 [expr {$ring_x - 1.0}] $tie_y
    wire m1 $tie_height [expr {$ring_x - 1.0}] $pmos_row_y $ring_x $pmos_row_y
    port_label VDD metal1 [expr {$ring_x - 0.5}] $pmos_row_y

    write_gds cmfb
}
