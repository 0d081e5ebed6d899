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
proc shd_tbuf_leg::leg_devices {weight {topology split}} {
    known $topology
    if {$topology eq "stacked"} {
        return [stacked_devices $weight]
    }
    if {$topology eq "grown"} {
        set w [sizes::grown_predriver $weight]
    } else {
        set w [sizes::predriver $weight]
    }
    set n_fingers $weight
    set p_fingers [expr {$sizes::out_p_per_unit * $weight}]
    set length $sizes::length
    set nand [fingers $w nand]
    set nor [fingers $w nor]
    set devices [stack NANDX {{MNNA nmos PG A NANDX VSS} {MNNE nmos NANDX EN VSS VSS}} \
        [dict get $w nand_n] $nand]
    lappend devices \
        [list MPNA pmos PG A VDD VDD [dict get $w nand_p] $length $nand] \
        [list MPNE pmos PG EN VDD VDD [dict get $w nand_p] $length $nand] \
        [list MNIN nmos ENB EN VSS VSS $sizes::inv_n $length 1] \
        [list MPIN pmos ENB EN VDD VDD $sizes::inv_p $length 1] \
        [list MNRA nmos NG A VSS VSS [dict get $w nor_n] $length $nor] \
        [list MNRB nmos NG ENB VSS VSS [dict get $w nor_n] $length $nor]
    lappend devices {*}[stack NORX {{MPRA pmos NORX A VDD VDD} {MPRB pmos NG ENB NORX VDD}} \
        [dict get $w nor_p] $nor]
    lappend devices \
        [list MNOUT nmos Z NG VSS VSS [expr {$sizes::out_n_finger * $n_fingers}] $length $n_fingers] \
        [list MPOUT pmos Z PG VDD VDD [expr {$sizes::out_p_finger * $p_fingers}] $length $p_fingers]
    return $devices
}

# Fingers of a predriver gate. The split leg's gates have one each.
proc shd_tbuf_leg::fingers {widths gate} {
    if {[dict exists $widths ${gate}_fingers]} {
        return [dict get $widths ${gate}_fingers]
    }
    return 1
}

# A grown leg whose NAND2 and NOR2 each fit one finger is drawn as the split leg.
proc shd_tbuf_leg::single {widths} {
    return [expr {[fingers $widths nand] == 1 && [fingers $widths nor] == 1}]
}

# Devices in series, each given as {name type drain gate source bulk} with the
# series node named middle. A gate of several fingers has a stack per finger,
# each with its own series node as the layout draws them, so the stacks are
# listed one at a time with the finger's index on the names.
proc shd_tbuf_leg::stack {middle devices width fingers} {
    set finger $width
    set suffixes {{}}
    if {$fingers > 1} {
        set finger [expr {round($width * 1000) / $fingers / 1000.0}]
        set suffixes {}
        for {set index 0} {$index < $fingers} {incr index} {
            lappend suffixes $index
        }
    }
    set listed {}
    foreach device $devices {
        lassign $device name type drain gate source bulk
        foreach suffix $suffixes {
            set nets [lmap net [list $drain $gate $source] {
                expr {$net eq $middle ? "$middle$suffix" : $net}
            }]
            lappend listed [list $name$suffix $type {*}$nets $bulk $finger $sizes::length 1]
        }
    }
    return $listed
}

proc shd_tbuf_leg::devices {config} {
    return [list {} [leg_devices 1 [topology $config]]]
}

# A configuration made in a test rather than read from a file may leave the key out.
proc shd_tbuf_leg::topology {config} {
    if {[dict exists $config leg_topology]} {
        return [dict get $config leg_topology]
    }
    return $config::default_topology
}

# SIZES
# bin/shard refuses stacked fingers that the floorplan cannot hold before Magic starts.
proc shd_tbuf_leg::check {config} {
    if {[topology $config] eq "stacked"} {
        stacked_place 0 1 [stacked_floorplan]
    }
    if {[topology $config] eq "grown"} {
        grown_floorplan
    }
}

proc shd_tbuf_leg::known {topology} {
    if {$topology ni $config::topologies} {
        error "shd_tbuf_leg: no leg topology '$topology', only [config::choices $config::topologies and]"
    }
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

    return [output_columns $p [expr {[dict get $p c6] + $break}] $weight $plan 0]
}

# OUTPUT COLUMNS
# The output fingers' contact columns from the first one at d0, the Z strap on
# the track closest to the first output drain, and the leg's width in whole
# sites from its origin.
proc shd_tbuf_leg::output_columns {p d0 weight plan origin} {
    set step [row::rule gate_to_contact]
    set fingers [expr {$sizes::out_p_per_unit * $weight}]
    set outputs {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend outputs [expr {$d0 + 2 * $step * $j}]
    }
    dict set p out $outputs
    dict set p zstrap [row::nearest_track [lindex $outputs 1]]

    set right [expr {[lindex $outputs end] + [row::rule diffusion_past_contact] \
        + [dict get $plan edge_margin]}]
    set site [row::t site_width]
    dict set p width [expr {int(ceil(double($right - $origin) / $site)) * $site}]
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
# One leg of the topology, in integer nanometres from x = origin. Returns the
# leg's width and the x of its EN track, where the caller puts the pin.
proc shd_tbuf_leg::draw_leg {origin weight {topology split}} {
    known $topology
    if {$topology eq "stacked"} {
        return [stacked_draw_leg $origin $weight]
    }
    if {$topology eq "grown"} {
        set widths [sizes::grown_predriver $weight]
        if {[single $widths]} {
            return [split_draw_leg $origin $weight $widths]
        }
        return [grown_draw_leg $origin $weight $widths]
    }
    return [split_draw_leg $origin $weight [sizes::predriver $weight]]
}

# SPLIT LEG
# From left to right NOR2, inverter, NAND2 and the output fingers. The widths
# are those of sizes::predriver, or of a grown leg whose NAND2 and NOR2 each
# take one finger.
proc shd_tbuf_leg::split_draw_leg {origin weight w} {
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
    set to_contact [row::rule diffusion_past_contact]
    set metal_end [row::rule metal_past_contact]
    set stub_half [row::rule metal_half_width]
    set landing_end [row::rule via_landing_end]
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
    lassign [output_devices $plan $out $weight] n_gates p_gates

    # RAIL CONTACTS
    foreach x [list $c0 $c2 $c4] {
        row::diffusion_contact ndc $x $n_low
        row::stub $x 0 [expr {$n_low + $metal_end}]
    }
    foreach x [list $c0 $c4 $c6] {
        row::diffusion_contact pdc $x $p_high
        row::stub $x [expr {$p_high - $metal_end}] $vdd_bottom
    }
    output_rails $plan $out $weight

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
    output_z $plan $out $weight $zstrap

    return [dict create width $width en_x [expr {($gEN2 + $gEN1) / 2}]]
}

# OUTPUT STAGE
# One NMOS finger and out_p_per_unit PMOS fingers per unit of weight on the
# columns out. PMOS gates end on the poly contact pads of T3, NMOS gates on those
# of T1. Returns the x of the NMOS gates and of the PMOS gates.
proc shd_tbuf_leg::output_devices {plan out weight} {
    set to_contact [row::rule diffusion_past_contact]
    set pad_half [row::rule poly_past_contact]
    set step [row::rule gate_to_contact]
    set gate_bottom [expr {[dict get $plan n_bottom] - [row::rule gate_extension]}]
    set gate_top [expr {[dict get $plan p_top] + [row::rule gate_extension]}]
    set t1 [dict get $plan t1]
    set t3 [dict get $plan t3]
    set fingers [expr {[llength $out] - 1}]
    set first [lindex $out 0]
    set last [lindex $out end]
    ndiff $plan [expr {$first - $to_contact}] [expr {[lindex $out $weight] + $to_contact}] $sizes::out_n_finger
    pdiff $plan [expr {$first - $to_contact}] [expr {$last + $to_contact}] $sizes::out_p_finger
    set n_gates {}
    set p_gates {}
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {[lindex $out $j] + $step}]
        lappend p_gates $x
        row::gate $x [expr {[row::mid $t3] - $pad_half}] $gate_top
        row::poly_contact $x $t3
        if {$j < $weight} {
            lappend n_gates $x
            row::gate $x $gate_bottom [expr {[row::mid $t1] + $pad_half}]
            row::poly_contact $x $t1
        }
    }
    return [list $n_gates $p_gates]
}

# Rail contacts of the output columns, every other one from the first.
proc shd_tbuf_leg::output_rails {plan out weight} {
    set metal_end [row::rule metal_past_contact]
    set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
    set n_low [dict get $plan n_low]
    set p_high [dict get $plan p_high]
    set fingers [expr {[llength $out] - 1}]
    for {set j 0} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        row::diffusion_contact pdc $x $p_high
        row::stub $x [expr {$p_high - $metal_end}] $vdd_bottom
        if {$j <= $weight} {
            row::diffusion_contact ndc $x $n_low
            row::stub $x 0 [expr {$n_low + $metal_end}]
        }
    }
}

# Output drains take two contacts each. The NMOS drains meet on the Z line at the
# top of their row, which one strap lifts to the Z bus over the PMOS row.
proc shd_tbuf_leg::output_z {plan out weight zstrap} {
    set metal_end [row::rule metal_past_contact]
    set landing_end [row::rule via_landing_end]
    set n_low [dict get $plan n_low]
    set n_high [dict get $plan n_high]
    set p_low [dict get $plan p_low]
    set zbus [dict get $plan zbus]
    set zline [dict get $plan zline]
    set fingers [expr {[llength $out] - 1}]
    set p_upper [expr {$p_low + [row::rule contact_pitch]}]
    set z_ends {}
    for {set j 1} {$j <= $fingers} {incr j 2} {
        set x [lindex $out $j]
        row::diffusion_contact pdc $x $p_low
        row::diffusion_contact pdc $x $p_upper
        row::stub $x [lindex $zbus 0] [expr {$p_upper + $metal_end}]
        if {$j <= $weight} {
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
}

# GROWN FLOORPLAN
# The grown leg keeps the rows and tracks of the split leg. Its NAND2 has EN pads
# on T3 between its PG drains, so PG runs on a line of its own at the height of
# the Z line, over the NAND2's NMOS, and rises to T3 past the last EN pad.
proc shd_tbuf_leg::grown_floorplan {} {
    set plan [floorplan]
    dict set plan pgline [dict get $plan zline]

    # CLEARANCES
    # Finger caps from gen/sizes.tcl that the NWell, the pSD band or the pads
    # leave no room for are refused.
    set max_n [dict get $sizes::grown max_n]
    set max_p [dict get $sizes::grown max_p]
    set n_top [expr {[dict get $plan n_bottom] + [row::nm $max_n]}]
    set p_bottom [expr {[dict get $plan p_top] - [row::nm $max_p]}]
    set pad_half [row::rule poly_past_contact]
    set contact_half [expr {[row::rule contact] / 2}]
    set t2_middle [row::mid [dict get $plan t2]]
    set t3_middle [row::mid [dict get $plan t3]]
    set checks [list \
        "the NMOS and the NWell" [expr {[row::t nwell y0] - $n_top}] NW.d \
        "the NMOS gates and the pSD" [expr {[row::t psd_upper y0] - $n_top}] pSD.j \
        "the NMOS and the A pads" [expr {$t2_middle - $pad_half - $n_top}] Gat.d \
        "the NMOS and the A pad contacts" [expr {$t2_middle - $contact_half - $n_top}] Cnt.e \
        "the pads on T3 and the PMOS" [expr {$p_bottom - $t3_middle - $pad_half}] Gat.d \
        "the pad contacts on T3 and the PMOS" [expr {$p_bottom - $t3_middle - $contact_half}] Cnt.e \
        "the pSD edge and the PMOS gates" [expr {$p_bottom - [row::t psd_upper y0]}] pSD.i \
    ]
    foreach {name space rule} $checks {
        if {$space < [rules::rule $rule]} {
            error "grown leg: $max_n um NMOS and $max_p um PMOS fingers leave $name [expr {$space / 1000.0}] um apart, under $rule [expr {[rules::rule $rule] / 1000.0}] um"
        }
    }
    return $plan
}

# GATE COLUMNS
# The fingers of a gate mirror in turn, so that neighbours share a contact and
# each finger's series node sits between its two gates without one. Column j
# takes the role roles[j mod 4], and a drain column moves to within reach of a
# Metal2 track. Returns the columns as {x role ?track?} and the gates as {x net}.
proc shd_tbuf_leg::gate_columns {x fingers inputs roles} {
    set step [row::rule gate_to_contact]
    set columns [list [list $x [lindex $roles 0]]]
    set gates {}
    for {set index 0} {$index < 2 * $fingers} {incr index} {
        set gate [expr {$x + $step}]
        lappend gates [list $gate [lindex $inputs [expr {($index + $index / 2) % 2}]]]
        set x [expr {$gate + $step}]
        set role [lindex $roles [expr {($index + 1) % 4}]]
        if {$role eq "drain"} {
            lassign [drain_place $x $x] x track
            lappend columns [list $x $role $track]
        } else {
            lappend columns [list $x $role]
        }
    }
    return [list $columns $gates]
}

# GROWN PLACEMENT
# Columns from the left, in nanometres from x = origin: the NOR2, the inverter,
# the NAND2, the PG riser and the output stage.
proc shd_tbuf_leg::grown_place {origin weight widths plan} {
    set step [row::rule gate_to_contact]
    set break [row::rule diffusion_break]
    set spacing [row::rule metal_spacing]
    set landing_end [row::rule via_landing_end]
    set p [dict create]

    # NOR2
    # NG drains sit on the NMOS row in the odd columns and on the PMOS row in
    # every other even one, the series nodes of the PMOS between them.
    set x [expr {$origin + [dict get $plan first_contact]}]
    lassign [gate_columns $x [dict get $widths nor_fingers] {A ENB} {rail ng drain ng}] columns gates
    dict set p nor_columns $columns
    dict set p nor_gates $gates

    # INVERTER
    # Its drain takes a Metal2 track a diffusion break past the NOR2, with its
    # landings clear of the last NG landing.
    lassign [lindex $columns end] last role track
    set earliest [expr {$last + $break}]
    if {$role eq "drain"} {
        set right [lindex [landing_span $last $track] 1]
        set earliest [expr {max($earliest, $right + $spacing + [row::rule lone_landing_half_width])}]
    }
    set c3 [row::track_at_or_after $earliest]
    set gEN2 [expr {$c3 + [row::rule via_to_poly_contact]}]
    set c4 [expr {$gEN2 + $step}]
    dict set p c3 $c3
    dict set p gEN2 $gEN2
    dict set p c4 $c4

    # NAND2
    # PG drains sit on the PMOS row in the odd columns and on the NMOS row in
    # every other even one, the series nodes of the NMOS between them.
    lassign [gate_columns $c4 [dict get $widths nand_fingers] {EN A} {rail drain pg drain}] columns gates
    dict set p nand_columns $columns
    dict set p nand_gates $gates

    # PG RISER
    # A track one metal space past the last EN pad and past the last PG strap.
    set en_last [tcl::mathfunc::max {*}[lmap gate $gates {
        if {[lindex $gate 1] ne "EN"} continue
        lindex $gate 0
    }]]
    set strap_last [tcl::mathfunc::max {*}[lmap column $columns {
        if {[lindex $column 1] ne "drain"} continue
        lindex $column 2
    }]]
    set riser [riser_track $en_last $strap_last]
    dict set p riser $riser

    # OUTPUT STAGE
    # A diffusion break past the NAND2, and far enough past the riser that the Z
    # line, at the PG line's height, starts a metal space after its landing.
    set d0 [expr {max([lindex $columns end 0] + $break, \
        $riser + 2 * $landing_end + $spacing - 2 * $step)}]
    return [output_columns $p $d0 $weight $plan $origin]
}

# The PG riser's track, whose landing on T3 keeps a metal space from the last EN
# pad and whose strap keeps a track from the last PG strap.
proc shd_tbuf_leg::riser_track {en_last strap_last} {
    set by_pad [expr {$en_last + [row::rule metal_past_contact] + [row::rule metal_spacing] \
        + [row::rule via_landing_end]}]
    set by_strap [expr {$strap_last + [row::t metal2_track pitch]}]
    return [row::track_at_or_after [expr {max($by_pad, $by_strap)}]]
}

# Width of one finger of a grown gate's device, in micrometres.
proc shd_tbuf_leg::finger_width {widths gate side} {
    return [expr {[row::nm [dict get $widths ${gate}_$side]] / [dict get $widths ${gate}_fingers] / 1000.0}]
}

# GROWN LEG
# From left to right NOR2, inverter, NAND2 and the output fingers, as in the split
# leg. Returns the leg's width and the x of its EN track.
# PREDRIVER GATES
# Each gate finger with its poly contact, on T2 for A and on T3 for the enable.
# Returns the enable fingers' columns.
proc shd_tbuf_leg::gate_fingers {gates bottom top t2 t3} {
    set enables {}
    foreach gate $gates {
        lassign $gate x net
        row::gate $x $bottom $top
        if {$net eq "A"} {
            row::poly_contact $x $t2
        } else {
            row::poly_contact $x $t3
            lappend enables $x
        }
    }
    return $enables
}

proc shd_tbuf_leg::grown_draw_leg {origin weight widths} {
    set plan [grown_floorplan]
    set p [grown_place $origin $weight $widths $plan]
    set to_contact [row::rule diffusion_past_contact]
    set metal_end [row::rule metal_past_contact]
    set stub_half [row::rule metal_half_width]
    set landing_end [row::rule via_landing_end]
    set gate_bottom [expr {[dict get $plan n_bottom] - [row::rule gate_extension]}]
    set gate_top [expr {[dict get $plan p_top] + [row::rule gate_extension]}]
    set n_low [dict get $plan n_low]
    set p_high [dict get $plan p_high]
    set t1 [dict get $plan t1]
    set t2 [dict get $plan t2]
    set t3 [dict get $plan t3]
    set pgline [dict get $plan pgline]
    set c3 [dict get $p c3]
    set gEN2 [dict get $p gEN2]
    set c4 [dict get $p c4]
    set riser [dict get $p riser]
    set out [dict get $p out]
    set nor_columns [dict get $p nor_columns]
    set nand_columns [dict get $p nand_columns]

    # NOR2
    set first [lindex $nor_columns 0 0]
    set last [lindex $nor_columns end 0]
    ndiff $plan [expr {$first - $to_contact}] [expr {$last + $to_contact}] [finger_width $widths nor n]
    pdiff $plan [expr {$first - $to_contact}] [expr {$last + $to_contact}] [finger_width $widths nor p]
    set enb_gates [gate_fingers [dict get $p nor_gates] $gate_bottom $gate_top $t2 $t3]

    # NG
    # NMOS drains rise to T1, and PMOS drains come down to it on Metal2. T1 runs
    # on to the gate of every output NMOS.
    set ng_first {}
    foreach column $nor_columns {
        lassign $column x role track
        switch -- $role {
            rail {
                rail_contact $plan $x {n p}
            }
            ng {
                row::diffusion_contact ndc $x $n_low
                row::stub $x [expr {$n_low - $metal_end}] [lindex $t1 1]
                if {$ng_first eq {}} {
                    set ng_first $x
                }
            }
            drain {
                rail_contact $plan $x n
                row::diffusion_contact pdc $x $p_high
                drain_landing $x $track $p_high
                row::via $track [row::mid $t1] track
                row::strap $track [row::mid $t1] $p_high
            }
        }
    }

    # INVERTER
    # Its drains at c3 on both rows go to the NOR2's ENB pads on T3.
    set nand_last [lindex $nand_columns end 0]
    shared_diffusion $plan ndiff $c3 $c4 [expr {$nand_last + $to_contact}] $sizes::inv_n \
        [finger_width $widths nand n]
    shared_diffusion $plan pdiff $c3 $c4 [expr {$nand_last + $to_contact}] $sizes::inv_p \
        [finger_width $widths nand p]
    row::gate $gEN2 $gate_bottom $gate_top
    row::poly_contact $gEN2 $t3
    row::diffusion_contact ndc $c3 $n_low
    row::via $c3 $n_low lone
    row::diffusion_contact pdc $c3 $p_high
    row::via $c3 $p_high lone
    row::via $c3 [row::mid $t3] track
    row::strap $c3 $n_low $p_high
    row::hline $t3 [expr {[lindex $enb_gates 0] - $metal_end}] [expr {$c3 + $landing_end}]

    # NAND2
    set en_gates [gate_fingers [dict get $p nand_gates] $gate_bottom $gate_top $t2 $t3]

    # EN
    row::hline $t3 [expr {$gEN2 - $metal_end}] [expr {[lindex $en_gates end] + $metal_end}]

    # PG
    # NMOS drains rise to the PG line and PMOS drains come down to it on Metal2.
    # The riser lifts it to T3, which runs on to the gate of every output PMOS.
    set pg_ends {}
    foreach column $nand_columns {
        lassign $column x role track
        switch -- $role {
            rail {
                rail_contact $plan $x {n p}
            }
            pg {
                rail_contact $plan $x p
                row::diffusion_contact ndc $x $n_low
                row::stub $x [expr {$n_low - $metal_end}] [lindex $pgline 1]
                lappend pg_ends [expr {$x - $stub_half}]
            }
            drain {
                row::diffusion_contact pdc $x $p_high
                drain_landing $x $track $p_high
                row::via $track [row::mid $pgline] track
                row::strap $track [row::mid $pgline] $p_high
                lappend pg_ends [expr {$track - $landing_end}]
            }
        }
    }
    row::hline $pgline [tcl::mathfunc::min {*}$pg_ends] [expr {$riser + $landing_end}]
    row::via $riser [row::mid $pgline] track
    row::via $riser [row::mid $t3] track
    row::strap $riser [row::mid $pgline] [row::mid $t3]

    # OUTPUT STAGE
    lassign [output_devices $plan $out $weight] n_gates p_gates
    output_rails $plan $out $weight
    output_z $plan $out $weight [dict get $p zstrap]
    row::hline $t1 [expr {$ng_first - $stub_half}] [expr {[lindex $n_gates end] + $metal_end}]
    row::hline $t3 [expr {$riser - $landing_end}] [expr {[lindex $p_gates end] + $metal_end}]

    return [dict create width [dict get $p width] en_x [expr {($gEN2 + [lindex $en_gates 0]) / 2}]]
}

# STACKED DEVICES
# Each outer device has a series node of its own with the inner device beside it,
# as the layout draws them, so the stacks are listed one finger at a time.
proc shd_tbuf_leg::stacked_devices {weight} {
    set length $sizes::length
    set size $sizes::stacked
    set n_finger [dict get $size n_finger]
    set p_finger [dict get $size p_finger]
    set devices [list \
        [list MNIA nmos AB A VSS VSS [expr {[dict get $size a_n] * $weight}] $length $weight] \
        [list MPIA pmos AB A VDD VDD [expr {[dict get $size a_p] * $weight}] $length $weight] \
        [list MNIE nmos ENB EN VSS VSS [expr {[dict get $size en_n] * $weight}] $length $weight] \
        [list MPIE pmos ENB EN VDD VDD [expr {[dict get $size en_p] * $weight}] $length $weight] \
    ]
    for {set j 0} {$j < [dict get $size n_per_unit] * $weight} {incr j} {
        lappend devices [list MNEN$j nmos NSTACK$j EN VSS VSS $n_finger $length 1]
        lappend devices [list MNAB$j nmos Z AB NSTACK$j VSS $n_finger $length 1]
    }
    for {set j 0} {$j < [dict get $size p_per_unit] * $weight} {incr j} {
        lappend devices [list MPEN$j pmos PSTACK$j ENB VDD VDD $p_finger $length 1]
        lappend devices [list MPAB$j pmos Z AB PSTACK$j VDD $p_finger $length 1]
    }
    return $devices
}

# STACKED FLOORPLAN
# The stacked leg keeps the A bus on T2, EN and ENB on T3 and the Z bus and Z
# line of the split leg. EN runs on a track of its own below T2, where the poly
# band that joins the inner gates leaves room for it.
proc shd_tbuf_leg::stacked_floorplan {} {
    set plan [floorplan]
    set to_contact [row::rule diffusion_past_contact]
    set pad_half [row::rule poly_past_contact]
    set poly_space [rules::rule Gat.b]
    set to_poly [rules::rule Gat.d]

    # ROWS
    set n_top [expr {[dict get $plan n_bottom] + [row::nm [dict get $sizes::stacked n_finger]]}]
    set p_bottom [expr {[dict get $plan p_top] - [row::nm [dict get $sizes::stacked p_finger]]}]
    dict set plan n_top $n_top
    dict set plan p_bottom $p_bottom
    dict set plan n_high [expr {$n_top - $to_contact}]
    dict set plan p_low [expr {$p_bottom + $to_contact}]

    # GATE BLOCKS
    # Gates that join beyond their diffusion do so Gat.d clear of it.
    dict set plan n_block [expr {$n_top + $to_poly}]
    dict set plan p_block [expr {$p_bottom - $to_poly}]

    # BAND AND EN TRACK
    # The band lies one poly space under the ENB pads of T3, and the pads of the
    # EN track one poly space under the band.
    set t3_pad [expr {[row::mid [dict get $plan t3]] - $pad_half}]
    set band_top [expr {$t3_pad - $poly_space}]
    set band_bottom [expr {$band_top - [rules::rule Gat.a]}]
    dict set plan band [list $band_bottom $band_top]
    set en_middle [expr {$band_bottom - $poly_space - $pad_half}]
    set half [row::rule via_landing_side]
    dict set plan entrack [list [expr {$en_middle - $half}] [expr {$en_middle + $half}]]

    # CLEARANCES
    # Finger widths from gen/sizes.tcl that these leave no room for are refused.
    set contact_half [expr {[row::rule contact] / 2}]
    set en_middle [row::mid [dict get $plan entrack]]
    set t3_middle [row::mid [dict get $plan t3]]
    set checks [list \
        "the EN track and the Z line" [expr {$en_middle - $half - [lindex [dict get $plan zline] 1]}] M1.b \
        "the EN track and the A bus" [expr {[lindex [dict get $plan t2] 0] - $en_middle - $half}] M1.b \
        "the NMOS and the EN pads" [expr {$en_middle - $pad_half - $n_top}] Gat.d \
        "the NMOS and the EN pad contacts" [expr {$en_middle - $contact_half - $n_top}] Cnt.e \
        "the ENB pads and the PMOS" [expr {$p_bottom - $t3_middle - $pad_half}] Gat.d \
        "the ENB pad contacts and the PMOS" [expr {$p_bottom - $t3_middle - $contact_half}] Cnt.e \
    ]
    foreach {name space rule} $checks {
        if {$space < [rules::rule $rule]} {
            error "stacked leg: [dict get $sizes::stacked n_finger] um NMOS and [dict get $sizes::stacked p_finger] um PMOS fingers leave $name [expr {$space / 1000.0}] um apart, under $rule [expr {[rules::rule $rule] / 1000.0}] um"
        }
    }
    return $plan
}

# STACKED PLACEMENT
# Columns from the left, in nanometres from x = origin: the EN strap, the EN
# inverter, the stacks and the A inverter. Each stack pair is a rail contact, an
# outer gate, an inner gate, the Z contact and the same mirrored, and pairs share
# their rail contacts. The NMOS pairs lie under the first PMOS pairs.
proc shd_tbuf_leg::stacked_place {origin weight plan} {
    set size $sizes::stacked
    set step [row::rule gate_to_contact]
    set series [expr {[row::nm $sizes::length] + [rules::rule Gat.b]}]
    set pad_half [row::rule poly_past_contact]
    set gate_half [row::rule gate_half]
    foreach key {n_per_unit p_per_unit} {
        if {[dict get $size $key] % 2} {
            error "stacked leg: $key [dict get $size $key] is odd, and the stacks come in pairs of fingers"
        }
    }

    set p [dict create]
    dict set p n_pairs [expr {[dict get $size n_per_unit] * $weight / 2}]
    dict set p p_pairs [expr {[dict get $size p_per_unit] * $weight / 2}]

    # EN INVERTER
    # EN rises from its track to its pin on T3 by the first Metal2 track. The pin's
    # piece of T3 is long enough for M1.d, and the ENB drains, each on a Metal2
    # track, start a metal space after it. The inverter's contacts alternate
    # drains and rail contacts, and the last is the stack's first rail contact.
    set strap [expr {$origin + [row::t metal2_track offset]}]
    dict set p en_strap $strap
    set landing_end [row::rule via_landing_end]
    set height [expr {[lindex [dict get $plan t3] 1] - [lindex [dict get $plan t3] 0]}]
    set grid [row::t grid]
    set length [expr {int(ceil(double([rules::area M1.d]) / $height / $grid)) * $grid}]
    set pin_end [expr {$strap - $landing_end + $length}]
    dict set p en_pin_end $pin_end
    set first_drain [expr {$pin_end + [row::rule metal_spacing] + $landing_end}]
    set columns $weight
    set x [expr {$origin + [dict get $plan first_contact]}]
    if {$columns % 2} {
        lassign [drain_place $x $first_drain] x track
        set contacts [list [list $x drain $track]]
    } else {
        set contacts [list [list $x rail]]
    }
    set gates {}
    for {set index [expr {$columns - 1}]} {$index >= 0} {incr index -1} {
        set gate [expr {$x + $step}]
        lappend gates $gate
        set x [expr {$gate + $step}]
        if {$index % 2} {
            lassign [drain_place $x $first_drain] x track
            lappend contacts [list $x drain $track]
        } else {
            lappend contacts [list $x rail]
        }
    }
    dict set p en_contacts $contacts
    dict set p en_gates $gates

    # STACKS
    set rails {}
    set outputs {}
    set pair [expr {2 * (2 * $step + $series)}]
    for {set j 0} {$j <= [dict get $p p_pairs]} {incr j} {
        lappend rails [expr {$x + $j * $pair}]
        if {$j < [dict get $p p_pairs]} {
            lappend outputs [expr {$x + $j * $pair + $pair / 2}]
        }
    }
    dict set p rails $rails
    dict set p outputs $outputs
    dict set p zstrap [row::nearest_track [lindex $outputs 0]]

    # A INVERTER
    # The last ENB pad leans towards its gate, and the first A pad sits beside
    # its gate, a poly space from that ENB pad. The contacts alternate AB drains
    # on Metal2 tracks and rail contacts.
    set lean [expr {$gate_half - $step + [rules::rule Gat.b] + $pad_half}]
    dict set p lean $lean
    set last [lindex $rails end]
    set gate [expr {$last + $step}]
    dict set p a_pad [expr {max($gate, $last - $lean + 2 * $pad_half + [rules::rule Gat.b])}]
    set gates {}
    set contacts {}
    for {set index 1} {$index <= $weight} {incr index} {
        lappend gates $gate
        set x [expr {$gate + $step}]
        if {$index % 2} {
            lassign [drain_place $x $x] x track
            lappend contacts [list $x drain $track]
        } else {
            lappend contacts [list $x rail]
        }
        set gate [expr {$x + $step}]
    }
    dict set p a_gates $gates
    dict set p a_contacts $contacts

    # RIGHT EDGE
    # Diffusion and the last AB landing on the EN track keep half their spacing
    # from the edge.
    set right [expr {max($x + [row::rule diffusion_past_contact] + [dict get $plan edge_margin], \
        $track + $landing_end + [row::rule metal_spacing] / 2)}]
    set site [row::t site_width]
    dict set p width [expr {int(ceil(double($right - $origin) / $site)) * $site}]
    return $p
}

# Diffusion through contacts that devices of different widths share. The step in
# width sits on each shared contact's edge, towards the narrower side.
proc shd_tbuf_leg::diffusion_run {plan layer ends widths} {
    set to_contact [row::rule diffusion_past_contact]
    set edges [list [expr {[lindex $ends 0] - $to_contact}]]
    for {set index 1} {$index < [llength $ends] - 1} {incr index} {
        set shared [lindex $ends $index]
        set left [lindex $widths $index-1]
        set right [lindex $widths $index]
        if {$left > $right} {
            lappend edges [expr {$shared + [row::rule diffusion_step]}]
        } elseif {$left < $right} {
            lappend edges [expr {$shared - [row::rule diffusion_step]}]
        } else {
            lappend edges $shared
        }
    }
    lappend edges [expr {[lindex $ends end] + $to_contact}]
    foreach width $widths x0 [lrange $edges 0 end-1] x1 [lrange $edges 1 end] {
        $layer $plan $x0 $x1 $width
    }
}

# DRAINS ON TRACKS
# A drain contact within reach of a Metal2 track keeps its place, and a landing
# on its row joins it to the strap. One further away moves to within reach of the
# next track. The reach keeps that landing a metal space from the rail contacts
# on either side. Returns the contact's x and the track's.
proc shd_tbuf_leg::drain_place {natural earliest} {
    set reach [expr {2 * [row::rule gate_to_contact] - [row::rule metal_half_width] \
        - [row::rule metal_spacing] - [row::rule via_landing_side]}]
    set track [row::track_at_or_after [expr {max($natural - $reach, $earliest)}]]
    return [list [expr {max($natural, $track - $reach)}] $track]
}

# Landing on a row that holds the via at the track and covers the contact, wide
# enough for M1.d. It grows away from the track, so that a last drain keeps its
# metal clear of the cell's edge.
proc shd_tbuf_leg::drain_landing {x track y} {
    set half_height [row::rule lone_landing_half_height]
    lassign [landing_span $x $track] x0 x1
    row::square via1 $track $y [row::rule via]
    row::rect metal1 $x0 [expr {$y - $half_height}] $x1 [expr {$y + $half_height}]
}

# Left and right ends of that landing.
proc shd_tbuf_leg::landing_span {x track} {
    set side [row::rule via_landing_side]
    set width [expr {2 * [row::rule lone_landing_half_width]}]
    if {$track >= $x} {
        set x1 [expr {$track + $side}]
        set x0 [expr {min($x1 - $width, $x - $side)}]
    } else {
        set x0 [expr {$track - $side}]
        set x1 [expr {max($x0 + $width, $x + $side)}]
    }
    return [list $x0 $x1]
}

# Drain contacts at x on the rows named, joined by a Metal2 strap on the track,
# with a via on the Metal1 track that carries the net on. An NMOS drain left out
# of the strap rises to that track on Metal1.
proc shd_tbuf_leg::drain_strap {plan x track rows wire} {
    set n_low [dict get $plan n_low]
    set p_high [dict get $plan p_high]
    set bottom [row::mid $wire]
    row::diffusion_contact ndc $x $n_low
    if {"n" in $rows} {
        drain_landing $x $track $n_low
        set bottom $n_low
    } else {
        row::stub $x [expr {$n_low - [row::rule metal_past_contact]}] [lindex $wire 0]
    }
    row::diffusion_contact pdc $x $p_high
    drain_landing $x $track $p_high
    row::via $track [row::mid $wire] track
    row::strap $track $bottom $p_high
}

# Rail contacts on the rows that have diffusion at x.
proc shd_tbuf_leg::rail_contact {plan x rows} {
    set metal_end [row::rule metal_past_contact]
    if {"n" in $rows} {
        row::diffusion_contact ndc $x [dict get $plan n_low]
        row::stub $x 0 [expr {[dict get $plan n_low] + $metal_end}]
    }
    if {"p" in $rows} {
        set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
        row::diffusion_contact pdc $x [dict get $plan p_high]
        row::stub $x [expr {[dict get $plan p_high] - $metal_end}] $vdd_bottom
    }
}

# STACKED LEG
# From left to right the EN strap, the EN inverter, the stacks and the A
# inverter. Returns the leg's width and the x of its EN pin.
proc shd_tbuf_leg::stacked_draw_leg {origin weight} {
    set plan [stacked_floorplan]
    set p [stacked_place $origin $weight $plan]
    set size $sizes::stacked
    set step [row::rule gate_to_contact]
    set series [expr {[row::nm $sizes::length] + [rules::rule Gat.b]}]
    set pad_half [row::rule poly_past_contact]
    set metal_end [row::rule metal_past_contact]
    set landing_end [row::rule via_landing_end]
    set block_half [expr {$step + [row::rule gate_half]}]
    set gate_bottom [expr {[dict get $plan n_bottom] - [row::rule gate_extension]}]
    set gate_top [expr {[dict get $plan p_top] + [row::rule gate_extension]}]
    set n_block [dict get $plan n_block]
    set p_block [dict get $plan p_block]
    set entrack [dict get $plan entrack]
    set t2 [dict get $plan t2]
    set t3 [dict get $plan t3]
    set en_pad_bottom [expr {[row::mid $entrack] - $pad_half}]
    set en_pad_top [expr {[row::mid $entrack] + $pad_half}]
    set enb_pad_bottom [expr {[row::mid $t3] - $pad_half}]
    set lean [dict get $p lean]

    set rails [dict get $p rails]
    set outputs [dict get $p outputs]
    set n_pairs [dict get $p n_pairs]
    set p_pairs [dict get $p p_pairs]
    set en_contacts [lmap contact [dict get $p en_contacts] {lindex $contact 0}]
    set a_contacts [lmap contact [dict get $p a_contacts] {lindex $contact 0}]
    set first [lindex $rails 0]
    set last [lindex $rails end]

    # DIFFUSION
    # The NMOS stack ends with the NMOS pairs, and the A inverter's NMOS starts
    # again under the last rail contact.
    diffusion_run $plan ndiff [list [lindex $en_contacts 0] $first [lindex $rails $n_pairs]] \
        [list [dict get $size en_n] [dict get $size n_finger]]
    ndiff $plan [expr {$last - [row::rule diffusion_past_contact]}] \
        [expr {[lindex $a_contacts end] + [row::rule diffusion_past_contact]}] [dict get $size a_n]
    diffusion_run $plan pdiff [list [lindex $en_contacts 0] $first $last [lindex $a_contacts end]] \
        [list [dict get $size en_p] [dict get $size p_finger] [dict get $size a_p]]

    # INVERTER GATES
    # The EN gate beside the stack joins the first EN block. The others take pads
    # on the EN track, and every A gate a pad on the A bus.
    set en_gates [dict get $p en_gates]
    foreach x $en_gates {
        row::gate $x $gate_bottom $gate_top
    }
    foreach x [lrange $en_gates 0 end-1] {
        row::poly_contact $x $entrack
    }
    foreach x [dict get $p a_gates] {
        row::gate $x $gate_bottom $gate_top
    }
    row::poly_contact [dict get $p a_pad] $t2
    foreach x [lrange [dict get $p a_gates] 1 end] {
        row::poly_contact $x $t2
    }

    # STACK GATES
    # Inner gates of an NMOS pair run through both rows. The inner gates of a pair
    # join in a block over its Z contact, and the outer gates beside a rail
    # contact join in blocks over that contact.
    for {set j 0} {$j < $p_pairs} {incr j} {
        set rail [lindex $rails $j]
        set z [lindex $outputs $j]
        set outer [list [expr {$rail + $step}] [expr {$z + $step + $series}]]
        set inner [list [expr {$rail + $step + $series}] [expr {$z + $step}]]
        if {$j < $n_pairs} {
            foreach x $inner {
                row::gate $x $gate_bottom $gate_top
            }
            foreach x $outer {
                row::gate $x $gate_bottom $n_block
                row::gate $x $p_block $gate_top
            }
            row::rect poly [expr {$z - $block_half}] $n_block [expr {$z + $block_half}] $p_block
        } else {
            foreach x [concat $inner $outer] {
                row::gate $x $p_block $gate_top
            }
            row::rect poly [expr {$z - $block_half}] $en_pad_bottom [expr {$z + $block_half}] $p_block
            row::poly_contact $z $entrack
        }
    }

    # EN AND ENB BLOCKS
    for {set j 0} {$j <= $n_pairs} {incr j} {
        set rail [lindex $rails $j]
        row::rect poly [expr {$rail - $block_half}] $n_block [expr {$rail + $block_half}] $en_pad_top
        row::poly_contact $rail $entrack
    }
    for {set j 0} {$j <= $p_pairs} {incr j} {
        set rail [lindex $rails $j]
        set left [expr {$rail - $block_half}]
        set right [expr {$rail + $block_half}]
        set pad $rail
        if {$j == 0} {
            set pad [expr {$rail + $lean}]
            set left [expr {$pad - $pad_half}]
        } elseif {$j == $p_pairs} {
            set pad [expr {$rail - $lean}]
            set right [expr {$pad + $pad_half}]
        }
        row::rect poly $left $enb_pad_bottom $right $p_block
        row::poly_contact $pad $t3
    }

    # BAND
    row::rect poly [expr {[lindex $outputs 0] - $block_half}] [lindex [dict get $plan band] 0] \
        [expr {[lindex $outputs end] + $block_half}] [lindex [dict get $plan band] 1]

    # RAIL CONTACTS
    foreach contact [dict get $p en_contacts] {
        lassign $contact x kind
        if {$kind eq "rail" && $x != $first} {
            rail_contact $plan $x {n p}
        }
    }
    for {set j 0} {$j <= $p_pairs} {incr j} {
        set rows p
        if {$j <= $n_pairs || $j == $p_pairs} {
            lappend rows n
        }
        rail_contact $plan [lindex $rails $j] $rows
    }
    foreach contact [dict get $p a_contacts] {
        lassign $contact x kind
        if {$kind eq "rail"} {
            rail_contact $plan $x {n p}
        }
    }

    # ENB
    # Inverter drains to the ENB pads on T3.
    set drains {}
    foreach contact [dict get $p en_contacts] {
        lassign $contact x kind track
        if {$kind eq "drain"} {
            drain_strap $plan $x $track {n p} $t3
            lappend drains $track
        }
    }
    row::hline $t3 [expr {[lindex $drains 0] - $landing_end}] [expr {$last - $lean + $metal_end}]

    # EN
    # From the pin on T3 down to the EN track, which joins the EN gates.
    set strap [dict get $p en_strap]
    row::via $strap [row::mid $t3] track
    row::via $strap [row::mid $entrack] track
    row::strap $strap [row::mid $entrack] [row::mid $t3]
    row::hline $t3 [expr {$strap - $landing_end}] [dict get $p en_pin_end]
    row::hline $entrack [expr {$strap - $landing_end}] [expr {[lindex $rails $n_pairs] + $metal_end}]

    # AB
    # Inverter drains to the pads of the inner gates of the PMOS-only pairs.
    set drains {}
    foreach contact [dict get $p a_contacts] {
        lassign $contact x kind track
        if {$kind eq "drain"} {
            drain_strap $plan $x $track p $entrack
            lappend drains $track
        }
    }
    row::hline $entrack [expr {[lindex $outputs $n_pairs] - $metal_end}] [expr {[lindex $drains end] + $landing_end}]

    # Z
    # As in the split leg, the PMOS Z contacts reach the Z bus over their row and
    # the NMOS ones meet on the Z line, which one strap lifts to the Z bus.
    set zbus [dict get $plan zbus]
    set zline [dict get $plan zline]
    set n_low [dict get $plan n_low]
    set n_high [dict get $plan n_high]
    set p_low [dict get $plan p_low]
    set p_upper [expr {$p_low + [row::rule contact_pitch]}]
    set zstrap [dict get $p zstrap]
    set z_ends [list $zstrap]
    for {set j 0} {$j < $p_pairs} {incr j} {
        set x [lindex $outputs $j]
        row::diffusion_contact pdc $x $p_low
        row::diffusion_contact pdc $x $p_upper
        row::stub $x [lindex $zbus 0] [expr {$p_upper + $metal_end}]
        if {$j < $n_pairs} {
            row::diffusion_contact ndc $x $n_low
            row::diffusion_contact ndc $x $n_high
            row::stub $x [expr {$n_low - $metal_end}] [lindex $zline 1]
            lappend z_ends $x
        }
    }
    row::hline $zline [expr {[tcl::mathfunc::min {*}$z_ends] - $landing_end}] \
        [expr {[tcl::mathfunc::max {*}$z_ends] + $landing_end}]
    row::via $zstrap [row::mid $zline] track
    row::via $zstrap [row::mid $zbus] track
    row::strap $zstrap [row::mid $zline] [row::mid $zbus]

    return [dict create width [dict get $p width] en_x $strap]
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
    set info [draw_leg 0 1 [topology $config]]
    set width [dict get $info width]
    row::frame $width
    buses 0 $width
    row::track_pin A [track t2] [expr {$width / 2}]
    row::track_pin EN [track t3] [dict get $info en_x]
    row::track_pin Z [track zbus] [expr {$width / 2}]
    row::rail_pins $width
    return $width
}
