namespace eval shd_tbuf_leg {
    # FLOORPLAN CHOICES
    # Placement values that no rule fixes, in micrometres. The rows and the other
    # tracks follow from these, the template and the rules in floorplan.
    variable choices {
        first_contact  0.37
        t1_bottom      1.48
        zline_below_t1 0.24
        edge_margin    0.11
        bus_margin     0.12
    }
}

# DEVICES
# One leg of weight k as a device list {name type drain gate source bulk width length fingers}.
# Net names are local to the leg, and A, EN, Z, VDD and VSS are its ports.
proc shd_tbuf_leg::leg_devices {weight} {
    set w [sizes::predriver $weight]
    set n_fingers $weight
    set p_fingers [expr {$sizes::out_p_per_unit * $weight}]
    set length $sizes::length
    return [list \
        [list MNNA nmos PG A NANDX VSS [dict get $w nand_n] $length 1] \
        [list MNNE nmos NANDX EN VSS VSS [dict get $w nand_n] $length 1] \
        [list MPNA pmos PG A VDD VDD [dict get $w nand_p] $length 1] \
        [list MPNE pmos PG EN VDD VDD [dict get $w nand_p] $length 1] \
        [list MNIN nmos ENB EN VSS VSS $sizes::inv_n $length 1] \
        [list MPIN pmos ENB EN VDD VDD $sizes::inv_p $length 1] \
        [list MNRA nmos NG A VSS VSS [dict get $w nor_n] $length 1] \
        [list MNRB nmos NG ENB VSS VSS [dict get $w nor_n] $length 1] \
        [list MPRA pmos NORX A VDD VDD [dict get $w nor_p] $length 1] \
        [list MPRB pmos NG ENB NORX VDD [dict get $w nor_p] $length 1] \
        [list MNOUT nmos Z NG VSS VSS [expr {$sizes::out_n_finger * $n_fingers}] $length $n_fingers] \
        [list MPOUT pmos Z PG VDD VDD [expr {$sizes::out_p_finger * $p_fingers}] $length $p_fingers] \
    ]
}

proc shd_tbuf_leg::devices {config} {
    return [list {} [leg_devices 1]]
}

# FLOORPLAN
# Rows of contacts and horizontal Metal1 tracks as {bottom top}, in nanometres.
# T1 and T3 carry local nets and poly contacts, T2 is the A bus, and the Z bus runs
# over the PMOS row. T1 to the Z bus are packed at M1.b.
proc shd_tbuf_leg::floorplan {} {
    variable choices
    set plan [dict create]
    dict for {key value} $choices {
        dict set plan $key [row::nm $value]
    }
    set to_contact [row::rule diffusion_past_contact]
    set spacing [row::rule metal_spacing]
    set local [expr {2 * [row::rule via_landing_side]}]

    # ROWS
    # The NMOS gate ends stay one diffusion space above the ptap strip, and the PMOS
    # hang from the pSD edge less pSD.i, so every predriver width fits the same contacts.
    set n_bottom [expr {[row::t ptap y1] + [row::rule diffusion_spacing] + [row::rule gate_extension]}]
    set p_top [expr {[row::t psd_upper y1] - [rules::rule pSD.i]}]
    dict set plan n_bottom $n_bottom
    dict set plan p_top $p_top
    dict set plan n_low [expr {$n_bottom + $to_contact}]
    dict set plan n_high [expr {$n_bottom + [row::nm $sizes::out_n_finger] - $to_contact}]
    dict set plan p_high [expr {$p_top - $to_contact}]
    dict set plan p_low [expr {$p_top - [row::nm $sizes::out_p_finger] + $to_contact}]

    # TRACKS
    set t1 [list [dict get $plan t1_bottom] [expr {[dict get $plan t1_bottom] + $local}]]
    set t2_bottom [expr {[lindex $t1 1] + $spacing}]
    set t2 [list $t2_bottom [expr {$t2_bottom + [rules::rule M1.a]}]]
    set t3_bottom [expr {[lindex $t2 1] + $spacing}]
    set t3 [list $t3_bottom [expr {$t3_bottom + $local}]]
    set zbus_bottom [expr {[lindex $t3 1] + $spacing}]
    set zline_top [expr {[lindex $t1 0] - [dict get $plan zline_below_t1]}]
    dict set plan t1 $t1
    dict set plan t2 $t2
    dict set plan t3 $t3
    dict set plan zbus [list $zbus_bottom [expr {$zbus_bottom + $local}]]
    dict set plan zline [list [expr {$zline_top - $local}] $zline_top]
    return $plan
}

# PLACEMENT
# Columns of the predriver and the output stage. Contacts that take a Metal2
# strap sit on a Metal2 track, the others at the closest legal pitch.
proc shd_tbuf_leg::place {weight plan} {
    set step [row::rule gate_to_contact]
    set break [row::rule diffusion_break]
    set beside_pad [row::rule via_to_poly_contact]

    set p [dict create]
    dict set p c0 [dict get $plan first_contact]
    dict set p gA2 [expr {[dict get $p c0] + $step}]
    dict set p c1 [expr {[dict get $p gA2] + $step}]
    dict set p gENB [expr {[dict get $p c1] + $step}]
    dict set p c2 [row::track_at_or_after [expr {[dict get $p gENB] + $step}]]
    dict set p c3 [row::track_at_or_after [expr {[dict get $p c2] + $break}]]
    dict set p gEN2 [expr {[dict get $p c3] + $beside_pad}]
    dict set p c4 [expr {[dict get $p gEN2] + $step}]
    dict set p gEN1 [expr {[dict get $p c4] + $step}]
    dict set p c5 [row::track_at_or_after [expr {[dict get $p gEN1] + $beside_pad}]]
    dict set p gA [expr {[dict get $p c5] + $step}]
    dict set p c6 [row::track_at_or_after [expr {[dict get $p gA] + $step}]]

    set fingers [expr {$sizes::out_p_per_unit * $weight}]
    set d0 [expr {[dict get $p c6] + $break}]
    set outputs {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend outputs [expr {$d0 + 2 * $step * $j}]
    }
    dict set p out $outputs

    # Z strap on the track closest to the first output drain.
    dict set p zstrap [row::nearest_track [lindex $outputs 1]]

    set right [expr {[lindex $outputs end] + [row::rule diffusion_past_contact] \
        + [dict get $plan edge_margin]}]
    set site [row::t site_width]
    dict set p width [expr {int(ceil(double($right) / $site)) * $site}]
    return $p
}

# DIFFUSION
proc shd_tbuf_leg::ndiff {plan x0 x1 width} {
    set bottom [dict get $plan n_bottom]
    row::rect ndiff $x0 $bottom $x1 [expr {$bottom + [row::nm $width]}]
}

proc shd_tbuf_leg::pdiff {plan x0 x1 width} {
    set top [dict get $plan p_top]
    row::rect pdiff $x0 [expr {$top - [row::nm $width]}] $x1 $top
}

# Two devices that share the contact at x, each with its own width. The step in
# width sits on the contact's edge, towards the narrower side.
proc shd_tbuf_leg::shared_diffusion {plan layer left shared right left_width right_width} {
    set step $shared
    if {$left_width > $right_width} {
        set step [expr {$shared + [row::rule diffusion_step]}]
    } elseif {$left_width < $right_width} {
        set step [expr {$shared - [row::rule diffusion_step]}]
    }
    $layer $plan [expr {$left - [row::rule diffusion_past_contact]}] $step $left_width
    $layer $plan $step $right $right_width
}

# LEG
# From left to right NOR2, inverter, NAND2 and the output fingers, in integer
# nanometres from x = origin. Returns the leg's width and the x of its EN track,
# where the caller puts the pin.
proc shd_tbuf_leg::draw_leg {origin weight} {
    set plan [floorplan]
    dict with plan {}
    set p [place $weight $plan]
    dict for {key value} $p {
        if {$key eq "out"} {
            set value [lmap x $value {expr {$x + $origin}}]
        } elseif {$key ne "width"} {
            set value [expr {$value + $origin}]
        }
        set $key $value
    }
    set w [sizes::predriver $weight]
    set to_contact [row::rule diffusion_past_contact]
    set metal_end [row::rule metal_past_contact]
    set stub_half [row::rule metal_half_width]
    set landing_end [row::rule via_landing_end]
    set pad_half [row::rule poly_past_contact]
    set step [row::rule gate_to_contact]
    set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
    set gate_bottom [expr {$n_bottom - [row::rule gate_extension]}]
    set gate_top [expr {$p_top + [row::rule gate_extension]}]

    # NOR2
    ndiff $plan [expr {$c0 - $to_contact}] [expr {$c2 + $to_contact}] [dict get $w nor_n]
    pdiff $plan [expr {$c0 - $to_contact}] [expr {$c2 + $to_contact}] [dict get $w nor_p]
    row::gate $gA2 $gate_bottom $gate_top
    row::gate $gENB $gate_bottom $gate_top

    # INVERTER AND NAND2
    # The inverter and the NAND share the contact c4 on both rows.
    shared_diffusion $plan ndiff $c3 $c4 [expr {$c6 + $to_contact}] $sizes::inv_n [dict get $w nand_n]
    shared_diffusion $plan pdiff $c3 $c4 [expr {$c6 + $to_contact}] $sizes::inv_p [dict get $w nand_p]
    row::gate $gEN2 $gate_bottom $gate_top
    row::gate $gEN1 $gate_bottom $gate_top
    row::gate $gA $gate_bottom $gate_top

    # OUTPUT STAGE
    # PMOS gates end on the poly contact pads of T3, NMOS gates on those of T1.
    set fingers [expr {[llength $out] - 1}]
    set n_fingers $weight
    set first [lindex $out 0]
    set last [lindex $out end]
    ndiff $plan [expr {$first - $to_contact}] [expr {[lindex $out $n_fingers] + $to_contact}] $sizes::out_n_finger
    pdiff $plan [expr {$first - $to_contact}] [expr {$last + $to_contact}] $sizes::out_p_finger
    set n_gates {}
    set p_gates {}
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {[lindex $out $j] + $step}]
        lappend p_gates $x
        row::gate $x [expr {[row::mid $t3] - $pad_half}] $gate_top
        row::poly_contact $x $t3
        if {$j < $n_fingers} {
            lappend n_gates $x
            row::gate $x $gate_bottom [expr {[row::mid $t1] + $pad_half}]
            row::poly_contact $x $t1
        }
    }

    # RAIL CONTACTS
    foreach x [list $c0 $c2 $c4] {
        row::diffusion_contact ndc $x $n_low
        row::stub $x 0 [expr {$n_low + $metal_end}]
    }
    foreach x [list $c0 $c4 $c6] {
        row::diffusion_contact pdc $x $p_high
        row::stub $x [expr {$p_high - $metal_end}] $vdd_bottom
    }
    for {set j 0} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        row::diffusion_contact pdc $x $p_high
        row::stub $x [expr {$p_high - $metal_end}] $vdd_bottom
        if {$j <= $n_fingers} {
            row::diffusion_contact ndc $x $n_low
            row::stub $x 0 [expr {$n_low + $metal_end}]
        }
    }

    # POLY CONTACTS
    row::poly_contact $gA2 $t2
    row::poly_contact $gA $t2
    row::poly_contact $gENB $t3
    row::poly_contact $gEN2 $t3
    row::poly_contact $gEN1 $t3

    # NG
    # Drain contacts c1 (NMOS) and c2 (PMOS), gate of every output NMOS, on T1.
    row::diffusion_contact ndc $c1 $n_low
    row::stub $c1 [expr {$n_low - $metal_end}] [lindex $t1 1]
    row::diffusion_contact pdc $c2 $p_high
    row::via $c2 $p_high lone
    row::via $c2 [row::mid $t1] track
    row::strap $c2 [row::mid $t1] $p_high
    row::hline $t1 [expr {$c1 - $stub_half}] [expr {[lindex $n_gates end] + $metal_end}]

    # ENB
    # Inverter drains at c3 on both rows, to the NOR gate on T3.
    row::diffusion_contact ndc $c3 $n_low
    row::via $c3 $n_low lone
    row::diffusion_contact pdc $c3 $p_high
    row::via $c3 $p_high lone
    row::via $c3 [row::mid $t3] track
    row::strap $c3 $n_low $p_high
    row::hline $t3 [expr {$gENB - $metal_end}] [expr {$c3 + $landing_end}]

    # EN
    row::hline $t3 [expr {$gEN2 - $metal_end}] [expr {$gEN1 + $metal_end}]

    # PG
    # NAND drains at c5 (PMOS) and c6 (NMOS), to every output PMOS gate on T3.
    row::diffusion_contact pdc $c5 $p_high
    row::via $c5 $p_high lone
    row::via $c5 [row::mid $t3] track
    row::strap $c5 [row::mid $t3] $p_high
    row::diffusion_contact ndc $c6 $n_low
    row::via $c6 $n_low lone
    row::via $c6 [row::mid $t3] track
    row::strap $c6 $n_low [row::mid $t3]
    row::hline $t3 [expr {$c5 - $landing_end}] [expr {[lindex $p_gates end] + $metal_end}]

    # Z
    # Output drains take two contacts each. The NMOS drains meet on a line at the top
    # of their row, which one strap lifts to the Z bus over the PMOS row.
    set p_upper [expr {$p_low + [row::rule contact_pitch]}]
    set z_ends {}
    for {set j 1} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        row::diffusion_contact pdc $x $p_low
        row::diffusion_contact pdc $x $p_upper
        row::stub $x [lindex $zbus 0] [expr {$p_upper + $metal_end}]
        if {$j <= $n_fingers} {
            row::diffusion_contact ndc $x $n_low
            row::diffusion_contact ndc $x $n_high
            row::stub $x [expr {$n_low - $metal_end}] [lindex $zline 1]
            lappend z_ends $x
        }
    }
    lappend z_ends $zstrap
    row::hline $zline [expr {min([tcl::mathfunc::min {*}$z_ends] - $landing_end, $zstrap - $landing_end)}] \
        [expr {[tcl::mathfunc::max {*}$z_ends] + $landing_end}]
    row::via $zstrap [row::mid $zline] track
    row::via $zstrap [row::mid $zbus] track
    row::strap $zstrap [row::mid $zline] [row::mid $zbus]

    return [dict create width $width en_x [expr {($gEN2 + $gEN1) / 2}]]
}

# Buses of A and Z over a run of legs, short of the outer edges.
proc shd_tbuf_leg::buses {x0 x1} {
    set plan [floorplan]
    set margin [dict get $plan bus_margin]
    row::hline [dict get $plan t2] [expr {$x0 + $margin}] [expr {$x1 - $margin}]
    row::hline [dict get $plan zbus] [expr {$x0 + $margin}] [expr {$x1 - $margin}]
}

proc shd_tbuf_leg::track {name} {
    return [dict get [floorplan] $name]
}

# DRAW
proc shd_tbuf_leg::draw {config} {
    set info [draw_leg 0 1]
    set width [dict get $info width]
    row::frame $width
    buses 0 $width
    row::track_pin A [track t2] [expr {$width / 2}]
    row::track_pin EN [track t3] [dict get $info en_x]
    row::track_pin Z [track zbus] [expr {$width / 2}]
    row::rail_pins $width
    return $width
}
