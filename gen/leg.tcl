namespace eval leg {
    # ROWS
    # NMOS sit on y = 0.54 and PMOS hang from y = 3.30, so every predriver width
    # fits the same contacts. pSD.i puts the PMOS top 0.30 below the pSD edge.
    variable n_bottom 540
    variable p_top 3300

    # Contact rows.
    variable n_low 690
    variable n_high 1130
    variable p_high 3150
    variable p_low 2700

    # Horizontal Metal1 tracks, bottom and top edges. T1 and T3 carry local nets and
    # poly contacts, T2 is the A bus, and the Z bus runs over the PMOS row.
    variable zline {1030 1240}
    variable t1 {1480 1690}
    variable t2 {1870 2030}
    variable t3 {2210 2420}
    variable zbus {2600 2810}

    variable edge_margin 110
    variable bus_margin 120
}

# PLACEMENT
proc leg::track_at_or_after {x} {
    set pitch [draw::t metal2_track pitch]
    set offset [draw::t metal2_track offset]
    set k [expr {int(ceil(double($x - $offset) / $pitch))}]
    return [expr {$offset + $k * $pitch}]
}

# Columns of the predriver and the output stage. Contacts that take a Metal2
# strap sit on a Metal2 track, the others at the closest legal pitch.
proc leg::place {weight} {
    set gate_to_contact 255
    set contact_break 510
    # A via on a local track beside a poly contact on the same track.
    set via_to_pad 455

    set p [dict create]
    dict set p c0 370
    dict set p gA2 [expr {[dict get $p c0] + $gate_to_contact}]
    dict set p c1 [expr {[dict get $p gA2] + $gate_to_contact}]
    dict set p gENB [expr {[dict get $p c1] + $gate_to_contact}]
    dict set p c2 [track_at_or_after [expr {[dict get $p gENB] + $gate_to_contact}]]
    dict set p c3 [track_at_or_after [expr {[dict get $p c2] + $contact_break}]]
    dict set p gEN2 [expr {[dict get $p c3] + $via_to_pad}]
    dict set p c4 [expr {[dict get $p gEN2] + $gate_to_contact}]
    dict set p gEN1 [expr {[dict get $p c4] + $gate_to_contact}]
    dict set p c5 [track_at_or_after [expr {[dict get $p gEN1] + $via_to_pad}]]
    dict set p gA [expr {[dict get $p c5] + $gate_to_contact}]
    dict set p c6 [track_at_or_after [expr {[dict get $p gA] + $gate_to_contact}]]

    set fingers [expr {$sizes::out_p_per_unit * $weight}]
    set d0 [expr {[dict get $p c6] + $contact_break}]
    set outputs {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend outputs [expr {$d0 + 2 * $gate_to_contact * $j}]
    }
    dict set p out $outputs

    # Z strap on the track closest to the first output drain.
    set d1 [lindex $outputs 1]
    set track [track_at_or_after [expr {$d1 - 240}]]
    dict set p zstrap $track

    set last [lindex $outputs end]
    set site [draw::t site_width]
    set right [expr {$last + 150 + $leg::edge_margin}]
    dict set p width [expr {int(ceil(double($right) / $site)) * $site}]
    return $p
}

# DEVICE DRAWING
proc leg::ndiff {x0 x1 width} {
    draw::rect ndiff $x0 $leg::n_bottom $x1 [expr {$leg::n_bottom + [draw::nm $width]}]
}

proc leg::pdiff {x0 x1 width} {
    draw::rect pdiff $x0 [expr {$leg::p_top - [draw::nm $width]}] $x1 $leg::p_top
}

proc leg::shared_diffusion {layer left shared right left_width right_width} {
    set step $shared
    if {$left_width > $right_width} {
        set step [expr {$shared + 80}]
    } elseif {$left_width < $right_width} {
        set step [expr {$shared - 80}]
    }
    leg::$layer [expr {$left - 150}] $step $left_width
    leg::$layer $step $right $right_width
}

proc leg::gate {x y0 y1} {
    draw::rect poly [expr {$x - 65}] $y0 [expr {$x + 65}] $y1
}

# Poly contact on a horizontal track, with its pad of Metal1.
proc leg::poly_contact {x track} {
    lassign $track y0 y1
    set y [expr {($y0 + $y1) / 2}]
    draw::rect poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    draw::cut pc $x $y
    draw::rect metal1 [expr {$x - 130}] $y0 [expr {$x + 130}] $y1
}

# Diffusion contact with a Metal1 stub to a rail or up to a track.
proc leg::ncontact {x y} {
    draw::cut ndc $x $y
}

proc leg::pcontact {x y} {
    draw::cut pdc $x $y
}

proc leg::stub {x y0 y1} {
    draw::rect metal1 [expr {$x - 80}] $y0 [expr {$x + 80}] $y1
}

# Via1 with its Metal1 landing, centred on (x, y). On a track the landing runs
# along the track. A lone landing on a contact needs the 0.09 um2 of M1.d.
proc leg::via {x y shape} {
    draw::cut via1 $x $y 200
    switch -- $shape {
        track {draw::rect metal1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]}
        lone {draw::rect metal1 [expr {$x - 160}] [expr {$y - 145}] [expr {$x + 160}] [expr {$y + 145}]}
        default {error "unknown via landing '$shape'"}
    }
}

proc leg::strap {x y0 y1} {
    draw::rect metal2 [expr {$x - 100}] [expr {min($y0, $y1) - 145}] [expr {$x + 100}] [expr {max($y0, $y1) + 145}]
}

proc leg::mid {track} {
    return [expr {([lindex $track 0] + [lindex $track 1]) / 2}]
}

proc leg::hline {track x0 x1} {
    lassign $track y0 y1
    draw::rect metal1 $x0 $y0 $x1 $y1
}

# DRAW
# From left to right NOR2, inverter, NAND2 and the output fingers, in integer
# nanometres from x = origin. Returns the leg's width and the x of its EN track,
# where the caller puts the pin.
proc leg::draw {origin weight} {
    variable n_bottom
    variable p_top
    variable n_low
    variable n_high
    variable p_high
    variable p_low
    variable t1
    variable t2
    variable t3
    variable zline
    variable zbus

    set p [place $weight]
    dict for {key value} $p {
        if {$key eq "out"} {
            set out {}
            foreach x $value {
                lappend out [expr {$x + $origin}]
            }
            set value $out
        } elseif {$key ne "width"} {
            set value [expr {$value + $origin}]
        }
        set $key $value
    }
    set w [sizes::predriver $weight]
    set vss_top [expr {[draw::t rail_width] / 2}]
    set vdd_bottom [expr {[draw::t vdd_y] - [draw::t rail_width] / 2}]
    set gate_bottom [expr {$n_bottom - 180}]
    set gate_top [expr {$p_top + 180}]

    # NOR2
    leg::ndiff [expr {$c0 - 150}] [expr {$c2 + 150}] [dict get $w nor_n]
    leg::pdiff [expr {$c0 - 150}] [expr {$c2 + 150}] [dict get $w nor_p]
    leg::gate $gA2 $gate_bottom $gate_top
    leg::gate $gENB $gate_bottom $gate_top

    # INVERTER AND NAND2
    # The inverter and the NAND share the contact c4 on both rows.
    # Where the two widths step at c4, the wider device keeps 0.23 um of diffusion
    # beyond its gate (Act.c) and the step stays 0.07 um clear of the other gate (Gat.d).
    leg::shared_diffusion ndiff $c3 $c4 [expr {$c6 + 150}] $sizes::inv_n [dict get $w nand_n]
    leg::shared_diffusion pdiff $c3 $c4 [expr {$c6 + 150}] $sizes::inv_p [dict get $w nand_p]
    leg::gate $gEN2 $gate_bottom $gate_top
    leg::gate $gEN1 $gate_bottom $gate_top
    leg::gate $gA $gate_bottom $gate_top

    # OUTPUT STAGE
    set fingers [expr {[llength $out] - 1}]
    set n_fingers $weight
    set first [lindex $out 0]
    set last [lindex $out end]
    leg::ndiff [expr {$first - 150}] [expr {[lindex $out $n_fingers] + 150}] $sizes::out_n_finger
    leg::pdiff [expr {$first - 150}] [expr {$last + 150}] $sizes::out_p_finger
    set n_gates {}
    set p_gates {}
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {[lindex $out $j] + 255}]
        lappend p_gates $x
        leg::gate $x [expr {[lindex $t3 0] - 45}] $gate_top
        leg::poly_contact $x $t3
        if {$j < $n_fingers} {
            lappend n_gates $x
            leg::gate $x $gate_bottom [expr {[lindex $t1 1] + 45}]
            leg::poly_contact $x $t1
        }
    }

    # RAIL CONTACTS
    foreach x [list $c0 $c2 $c4] {
        leg::ncontact $x $n_low
        leg::stub $x 0 [expr {$n_low + 130}]
    }
    foreach x [list $c0 $c4 $c6] {
        leg::pcontact $x $p_high
        leg::stub $x [expr {$p_high - 130}] $vdd_bottom
    }
    for {set j 0} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        leg::pcontact $x $p_high
        leg::stub $x [expr {$p_high - 130}] $vdd_bottom
        if {$j <= $n_fingers} {
            leg::ncontact $x $n_low
            leg::stub $x 0 [expr {$n_low + 130}]
        }
    }

    # POLY CONTACTS
    leg::poly_contact $gA2 $t2
    leg::poly_contact $gA $t2
    leg::poly_contact $gENB $t3
    leg::poly_contact $gEN2 $t3
    leg::poly_contact $gEN1 $t3

    # NG
    # Drain contacts c1 (NMOS) and c2 (PMOS), gate of every output NMOS, on T1.
    leg::ncontact $c1 $n_low
    leg::stub $c1 [expr {$n_low - 130}] [lindex $t1 1]
    leg::pcontact $c2 $p_high
    leg::via $c2 $p_high lone
    leg::via $c2 [leg::mid $t1] track
    leg::strap $c2 [leg::mid $t1] $p_high
    leg::hline $t1 [expr {$c1 - 80}] [expr {[lindex $n_gates end] + 130}]

    # ENB
    # Inverter drains at c3 on both rows, to the NOR gate on T3.
    leg::ncontact $c3 $n_low
    leg::via $c3 $n_low lone
    leg::pcontact $c3 $p_high
    leg::via $c3 $p_high lone
    leg::via $c3 [leg::mid $t3] track
    leg::strap $c3 $n_low $p_high
    leg::hline $t3 [expr {$gENB - 130}] [expr {$c3 + 145}]

    # EN
    leg::hline $t3 [expr {$gEN2 - 130}] [expr {$gEN1 + 130}]

    # PG
    # NAND drains at c5 (PMOS) and c6 (NMOS), to every output PMOS gate on T3.
    leg::pcontact $c5 $p_high
    leg::via $c5 $p_high lone
    leg::via $c5 [leg::mid $t3] track
    leg::strap $c5 [leg::mid $t3] $p_high
    leg::ncontact $c6 $n_low
    leg::via $c6 $n_low lone
    leg::via $c6 [leg::mid $t3] track
    leg::strap $c6 $n_low [leg::mid $t3]
    leg::hline $t3 [expr {$c5 - 145}] [expr {[lindex $p_gates end] + 130}]

    # Z
    # Output drains take two contacts each. The NMOS drains meet on a line at the top
    # of their row, which one strap lifts to the Z bus over the PMOS row.
    set z_ends {}
    for {set j 1} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        leg::pcontact $x $p_low
        leg::pcontact $x [expr {$p_low + 340}]
        leg::stub $x [lindex $zbus 0] [expr {$p_low + 340 + 130}]
        if {$j <= $n_fingers} {
            leg::ncontact $x $n_low
            leg::ncontact $x $n_high
            leg::stub $x [expr {$n_low - 130}] [lindex $zline 1]
            lappend z_ends $x
        }
    }
    set zx [expr {$zstrap}]
    lappend z_ends $zx
    leg::hline $zline [expr {min([tcl::mathfunc::min {*}$z_ends] - 145, $zx - 145)}] \
        [expr {[tcl::mathfunc::max {*}$z_ends] + 145}]
    leg::via $zx [leg::mid $zline] track
    leg::via $zx [leg::mid $zbus] track
    leg::strap $zx [leg::mid $zline] [leg::mid $zbus]

    return [dict create width $width en_x [expr {($gEN2 + $gEN1) / 2}]]
}

# Buses of A and Z over a run of legs, short of the outer edges.
proc leg::buses {x0 x1} {
    variable bus_margin
    leg::hline $leg::t2 [expr {$x0 + $bus_margin}] [expr {$x1 - $bus_margin}]
    leg::hline $leg::zbus [expr {$x0 + $bus_margin}] [expr {$x1 - $bus_margin}]
}
