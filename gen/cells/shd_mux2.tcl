namespace eval shd_mux2 {}

# DEVICES
# The select inverter makes SB, two clocked inverters share Y, and the output
# inverter restores the sense. In each clocked inverter the select devices sit at
# the rails and the data devices at Y.
proc shd_mux2::devices {config} {
    set length $sizes::length
    dict with sizes::mux2 {}
    return [list \
        "SELECT INVERTER" [list \
            [list MNS nmos SB S VSS VSS $select_n $length 1] \
            [list MPS pmos SB S VDD VDD $select_p $length 1] \
        ] \
        "CLOCKED INVERTER OF A0" [clocked_inverter 0 SB S] \
        "CLOCKED INVERTER OF A1" [clocked_inverter 1 S SB] \
        "OUTPUT INVERTER" [list \
            [list MNX nmos X Y VSS VSS $output_n $length 1] \
            [list MPX pmos X Y VDD VDD $output_p $length 1] \
        ] \
    ]
}

# The clocked inverter of A0 or A1, enabled by n_select on its NMOS and
# p_select on its PMOS.
proc shd_mux2::clocked_inverter {index n_select p_select} {
    set length $sizes::length
    set n_width [dict get $sizes::mux2 stack_n]
    set p_width [dict get $sizes::mux2 stack_p]
    return [list \
        [list MN${index}S nmos N$index $n_select VSS VSS $n_width $length 1] \
        [list MN${index}A nmos Y A$index N$index VSS $n_width $length 1] \
        [list MP${index}S pmos P$index $p_select VDD VDD $p_width $length 1] \
        [list MP${index}A pmos Y A$index P$index VDD $p_width $length 1] \
    ]
}

proc shd_mux2::fail {message} {
    return -code error -level 2 -errorcode {SHARD MUX2} $message
}

# SLICE TRACKS
# A0 takes the NG track of its slot in the slice plan and A1 the PG track, in the
# cell's own x. Y rises on the track between them, so the three slots must agree.
proc shd_mux2::tracks {} {
    set plan [dict get $row::template slice_plan]
    set tracks [dict get $row::template bus_tracks]
    set pitch [row::t metal2_track pitch]
    set offset [row::t metal2_track offset]
    set found {}
    dict for {slot place} $plan {
        if {![regexp {^shd_mux2_(\d+)$} $slot -> index]} {
            continue
        }
        set sites [dict get $place offset]
        set a0 [expr {[dict get $tracks "NG\[$index\]"] - $sites}]
        set a1 [expr {[dict get $tracks "PG\[$index\]"] - $sites}]
        if {$found ne {} && $found ne [list $a0 $a1]} {
            fail "slot $slot puts NG and PG on local tracks $a0 and $a1, other slots on [join $found { and }]"
        }
        set found [list $a0 $a1]
    }
    if {$found eq {}} {
        fail "the slice plan has no shd_mux2 slot"
    }
    lassign $found a0 a1
    if {$a1 - $a0 != 2} {
        fail "NG and PG of a slot are $a0 and $a1, not two tracks apart with Y between them"
    }
    return [dict create \
        a0 [expr {$offset + $a0 * $pitch}] \
        y [expr {$offset + ($a0 + 1) * $pitch}] \
        a1 [expr {$offset + $a1 * $pitch}]]
}

# FLOORPLAN
# Rows and horizontal Metal1 tracks as {bottom top}, in nanometres. Poly contacts
# sit on two tracks between the rows, low for the NMOS halves of the split gates
# and high for the PMOS halves, one pad above the other in a column. The under
# track runs over the NMOS and the over track over the PMOS, where the rail
# contacts leave room.
#
# S on the high track and SB on the over track switch in opposite senses side by
# side, so the over track sits as high as two rows of PMOS rail contacts allow and
# the high track is only as tall as its contacts. At M1.b apart the pair coupled
# 0.89 fF and cost shd_mux2 a fifth more energy than the kit's cell when S fell.
proc shd_mux2::floorplan {} {
    set plan [dict create]
    set half_contact [expr {[rules::rule Cnt.a] / 2}]
    set to_poly_contact [expr {[rules::rule Cnt.e] + $half_contact}]
    set landing [row::rule via_landing_side]
    set spacing [row::rule metal_spacing]
    set n_widest [expr {max([width select_n], [width stack_n], [width output_n])}]

    # ROWS
    set n_bottom [row::nmos_floor]
    set p_top [row::pmos_ceiling]
    dict set plan n_bottom $n_bottom
    dict set plan p_top $p_top

    # PAD TRACKS
    # The low pads keep Cnt.e from the widest NMOS, and the high pads a poly space
    # above them. The PMOS keeps Cnt.e below the high pads.
    set low [expr {$n_bottom + $n_widest + $to_poly_contact}]
    set high [expr {$low + 2 * [row::rule poly_past_contact] + [rules::rule Gat.b]}]
    set high_half [expr {[rules::rule M1.a] / 2}]
    dict set plan low [list [expr {$low - $landing}] [expr {$low + $landing}]]
    dict set plan high [list [expr {$high - $high_half}] [expr {$high + $high_half}]]
    dict set plan p_floor [expr {$high + $to_poly_contact}]

    # CONTACT ROWS
    # One NMOS rail contact under the under track, and two PMOS rail contacts over
    # the over track.
    set n_low [expr {$n_bottom + [row::rule diffusion_past_contact]}]
    set p_high [expr {$p_top - [row::rule diffusion_past_contact]}]
    dict set plan n_low $n_low
    dict set plan p_high $p_high
    dict set plan n_ceiling $n_low
    dict set plan p_floor_contact [expr {$p_high - [row::rule contact_pitch]}]

    # CROSSING TRACKS
    set under_top [expr {$low - $landing - $spacing}]
    set under_bottom [expr {$under_top - [rules::rule M1.a]}]
    set over_top [expr {[dict get $plan p_floor_contact] - [row::rule metal_past_contact] - $spacing}]
    set over_bottom [expr {$over_top - [rules::rule M1.a]}]
    dict set plan under [list $under_bottom $under_top]
    dict set plan over [list $over_bottom $over_top]
    if {$under_bottom - $spacing < $n_low + [row::rule metal_past_contact]} {
        fail "no NMOS rail contact fits below the under track (M1.b)"
    }
    if {$over_bottom - $spacing < $high + $high_half} {
        fail "the over track does not fit between the high track and the PMOS rail contacts (M1.b)"
    }

    # EDGES
    # Every shape keeps half the widest of the diffusion, poly and Metal1 spaces
    # from the cell's sides.
    set space [expr {max([rules::rule Act.b], [rules::rule Gat.b], [rules::rule M1.b])}]
    set grid [row::t grid]
    dict set plan edge [expr {int(ceil($space / 2.0 / $grid)) * $grid}]

    # Magic grows pSD by pSD.c around the PMOS, so the diffusion keeps that less
    # the template's pSD overhang from the sides.
    dict set plan diffusion_edge [expr {max([dict get $plan edge], \
        [rules::rule pSD.c] - [row::t psd_upper overhang])}]
    return $plan
}

# A width of sizes::mux2 in nanometres, refused if the row cannot hold it.
proc shd_mux2::width {key} {
    set width [row::nm [dict get $sizes::mux2 $key]]
    set narrowest [expr {[rules::rule Cnt.a] + 2 * [rules::rule Cnt.c]}]
    if {$width % [row::t grid] != 0} {
        fail "$key [dict get $sizes::mux2 $key] um is not a whole number of grid steps"
    }
    if {$width < $narrowest} {
        fail "$key [dict get $sizes::mux2 $key] um is narrower than a contact's diffusion (Cnt.a, Cnt.c)"
    }
    return $width
}

proc shd_mux2::check_pmos {plan} {
    set widest [expr {[dict get $plan p_top] - [dict get $plan p_floor]}]
    foreach key {select_p stack_p output_p} {
        if {[width $key] > $widest} {
            fail "$key [dict get $sizes::mux2 $key] um is wider than the [expr {$widest / 1000.0}] um\
                between the high poly contacts (Cnt.e) and the top of the PMOS row"
        }
    }
}

# PLACEMENT
# Columns from the left: the select inverter's drain c0, its gate g0 and the rail
# contact c1, then g1 (S over SB), A0 on g2, Y on c2, A1 on g3, g4 (SB over S), the
# rail contact c3, the output gate g5 and X on c4. Y sits on its track, and the
# rest is packed at the Metal1 and poly spaces around the pads.
proc shd_mux2::place {plan} {
    set tracks [tracks]
    set step [row::rule gate_to_contact]
    set pad [row::rule metal_past_contact]
    set stub [row::rule metal_half_width]
    set landing [row::rule via_landing_end]
    set spacing [row::rule metal_spacing]
    set beside_stub [expr {$pad + $spacing + $stub}]

    set p [dict create]
    dict set p c0 [expr {[dict get $plan diffusion_edge] + [row::rule diffusion_past_contact]}]
    dict set p g0 [expr {[dict get $p c0] + $beside_stub}]
    dict set p c1 [expr {[dict get $p g0] + $step}]
    dict set p g1 [expr {[dict get $p c1] + $step}]
    dict set p c2 [dict get $tracks y]
    dict set p g2 [expr {[dict get $p c2] - $step}]
    dict set p g3 [expr {[dict get $p c2] + $step}]
    dict set p a0 [dict get $tracks a0]
    dict set p a1 [dict get $tracks a1]

    # The low pad of g1 keeps M1.b from the via of A0.
    set g1_limit [expr {[dict get $p a0] - $landing - $spacing - $pad}]
    if {[dict get $p g1] > $g1_limit} {
        fail "the select inverter and g1 reach [dict get $p g1] nm, past $g1_limit nm where the via of A0 sits"
    }

    # S drops from the high track to the low one right of the via of A1, and g4's
    # pads keep M1.b from that drop.
    dict set p drop [expr {[dict get $p a1] + $landing + $spacing + $stub}]
    dict set p g4 [expr {[dict get $p drop] + $stub + $spacing + $pad}]
    dict set p c3 [expr {[dict get $p g4] + $step}]
    dict set p g5 [expr {[dict get $p c3] + $step}]
    dict set p c4 [expr {[dict get $p g5] + $beside_stub}]

    set right [expr {[dict get $p c4] + [row::rule diffusion_past_contact] + [dict get $plan diffusion_edge]}]
    set site [row::t site_width]
    dict set p width [expr {int(ceil(double($right) / $site)) * $site}]
    return $p
}

# DIFFUSION
# One row of diffusion over the contact columns, a width between each pair. Where
# two widths meet at a shared contact the step sits on the contact's edge, towards
# the narrower side.
proc shd_mux2::diffusion {layer plan columns widths} {
    set to_contact [row::rule diffusion_past_contact]
    set half [row::rule diffusion_step]
    set left [expr {[lindex $columns 0] - $to_contact}]
    set count [llength $widths]
    for {set i 0} {$i < $count} {incr i} {
        set width [lindex $widths $i]
        set x [lindex $columns [expr {$i + 1}]]
        if {$i == $count - 1} {
            set right [expr {$x + $to_contact}]
        } else {
            set next [lindex $widths [expr {$i + 1}]]
            set right [expr {$x + ($width > $next ? $half : ($width < $next ? -$half : 0))}]
        }
        if {$layer eq "ndiff"} {
            set bottom [dict get $plan n_bottom]
            row::rect ndiff $left $bottom $right [expr {$bottom + $width}]
        } else {
            set top [dict get $plan p_top]
            row::rect pdiff $left [expr {$top - $width}] $right $top
        }
        set left $right
    }
}

# Contact rows of a column, from the rail side, that fit a diffusion of the given
# width and stay at or inside the limit, if there is one.
proc shd_mux2::contact_rows {first width direction {limit {}}} {
    set pitch [row::rule contact_pitch]
    set reach [expr {$width - 2 * [row::rule diffusion_past_contact]}]
    set rows {}
    for {set k 0} {$k * $pitch <= $reach} {incr k} {
        set y [expr {$first + $direction * $k * $pitch}]
        if {$limit ne {} && $direction * ($y - $limit) > 0} {
            break
        }
        lappend rows $y
    }
    return $rows
}

proc shd_mux2::contacts {layer x rows} {
    foreach y $rows {
        row::diffusion_contact $layer $x $y
    }
}

# DRAW
proc shd_mux2::draw {config} {
    set plan [floorplan]
    check_pmos $plan
    set p [place $plan]
    foreach key {c0 g0 c1 g1 g2 c2 g3 g4 c3 g5 c4 a0 a1 drop width} {
        set $key [dict get $p $key]
    }
    foreach key {n_bottom p_top n_low p_high n_ceiling p_floor_contact low high under over} {
        set $key [dict get $plan $key]
    }
    set select_n [width select_n]
    set stack_n [width stack_n]
    set output_n [width output_n]
    set select_p [width select_p]
    set stack_p [width stack_p]
    set output_p [width output_p]

    set extension [row::rule gate_extension]
    set pad_half [row::rule poly_past_contact]
    set metal_end [row::rule metal_past_contact]
    set stub_half [row::rule metal_half_width]
    set landing_end [row::rule via_landing_end]
    set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
    set gate_bottom [expr {$n_bottom - $extension}]
    set gate_top [expr {$p_top + $extension}]

    # DIFFUSION
    diffusion ndiff $plan [list $c0 $c1 $c3 $c4] [list $select_n $stack_n $output_n]
    diffusion pdiff $plan [list $c0 $c1 $c3 $c4] [list $select_p $stack_p $output_p]

    # GATES
    # g1 and g4 are split between the rows, each half ending on its own pad.
    foreach x [list $g0 $g2 $g3 $g5] {
        row::gate $x $gate_bottom $gate_top
    }
    foreach x [list $g1 $g4] {
        row::gate $x $gate_bottom [expr {[row::mid $low] + $pad_half}]
        row::gate $x [expr {[row::mid $high] - $pad_half}] $gate_top
    }

    # POLY CONTACTS
    row::poly_contact $g0 $high
    foreach x [list $g1 $g2 $g3 $g4 $g5] {
        row::poly_contact $x $low
    }
    foreach x [list $g1 $g4] {
        row::poly_contact $x $high
    }

    # RAIL CONTACTS
    set n_rail [contact_rows $n_low [expr {min($select_n, $stack_n, $output_n)}] 1 $n_ceiling]
    set p_rail [contact_rows $p_high [expr {min($select_p, $stack_p, $output_p)}] -1 $p_floor_contact]
    foreach x [list $c1 $c3] {
        contacts ndc $x $n_rail
        row::stub $x 0 [expr {[lindex $n_rail end] + $metal_end}]
        contacts pdc $x $p_rail
        row::stub $x [expr {[lindex $p_rail end] - $metal_end}] $vdd_bottom
    }

    # SB
    # The select inverter's drains at c0 run on the under track to the low pad of g1
    # and on the over track to the high pad of g4.
    set n_rows [contact_rows $n_low $select_n 1]
    set p_rows [contact_rows $p_high $select_p -1]
    contacts ndc $c0 $n_rows
    contacts pdc $c0 $p_rows
    row::stub $c0 [expr {$n_low - $metal_end}] [expr {$p_high + $metal_end}]
    row::hline $under [expr {$c0 - $stub_half}] [expr {$g1 + $stub_half}]
    row::stub $g1 [lindex $under 0] [row::mid $low]
    row::hline $over [expr {$c0 - $stub_half}] [expr {$g4 + $stub_half}]
    row::stub $g4 [row::mid $high] [lindex $over 1]

    # S
    # The high track joins the select inverter's gate and the PMOS half of g1, and
    # drops to the low track right of A1 for the NMOS half of g4.
    row::hline $high [expr {$g0 - $metal_end}] [expr {$drop + $stub_half}]
    row::stub $drop [lindex $low 0] [lindex $high 1]
    row::hline $low [expr {$drop - $stub_half}] [expr {$g4 + $metal_end}]

    # A0 AND A1
    # Each low pad runs to a via on the slice's Metal2 track, which crosses the
    # whole cell so that the tracks of a stack of slices meet.
    row::hline $low [expr {$a0 - $landing_end}] [expr {$g2 + $metal_end}]
    row::hline $low [expr {$g3 - $metal_end}] [expr {$a1 + $landing_end}]
    set strap_half [expr {[row::t metal2_track width] / 2}]
    foreach x [list $a0 $a1] {
        row::via $x [row::mid $low] track
        row::rect metal2 [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] [row::t height]
    }

    # Y
    # The drains at c2 meet on Metal2, since S and SB cross between the rows. The
    # NMOS drain runs on the under track to the output gate's low pad.
    set n_rows [contact_rows $n_low $stack_n 1]
    set p_rows [contact_rows $p_high $stack_p -1 $p_floor_contact]
    contacts ndc $c2 $n_rows
    contacts pdc $c2 $p_rows
    row::stub $c2 [expr {$n_low - $metal_end}] [lindex $under 1]
    row::stub $c2 [expr {[lindex $p_rows end] - $metal_end}] [expr {$p_high + $metal_end}]
    row::via $c2 $n_low lone
    row::via $c2 $p_high lone
    row::strap $c2 $n_low $p_high
    row::hline $under [expr {$c2 - $stub_half}] [expr {$g5 + $stub_half}]
    row::stub $g5 [lindex $under 0] [row::mid $low]

    # X
    set n_rows [contact_rows $n_low $output_n 1]
    set p_rows [contact_rows $p_high $output_p -1]
    contacts ndc $c4 $n_rows
    contacts pdc $c4 $p_rows
    row::stub $c4 [expr {$n_low - $metal_end}] [expr {$p_high + $metal_end}]

    # FRAME AND PINS
    row::frame $width
    row::pin A0 metal2 [expr {$a0 - $strap_half}] 0 [expr {$a0 + $strap_half}] [row::t height]
    row::pin A1 metal2 [expr {$a1 - $strap_half}] 0 [expr {$a1 + $strap_half}] [row::t height]
    row::track_pin S $high $g0
    row::pin X metal1 [expr {$c4 - $stub_half}] [lindex $under 0] [expr {$c4 + $stub_half}] [lindex $over 1]
    row::rail_pins $width
    return $width
}
