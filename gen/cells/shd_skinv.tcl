namespace eval shd_skinv {}
namespace eval shd_skinv_hi {}
namespace eval shd_skinv_lo {}

# DEVICES
# One NMOS and one PMOS, sized by the parameter file's skinv_hi or skinv_lo dict.
# The skew is in the sizes alone, so both cells share this device list.
proc shd_skinv::devices {values} {
    set n [list MN nmos ZN A VSS VSS \
        [dict get $values n_width] [dict get $values n_length] [dict get $values n_fingers]]
    set p [list MP pmos ZN A VDD VDD \
        [dict get $values p_width] [dict get $values p_length] [dict get $values p_fingers]]
    return [list {} [list $n $p]]
}

proc shd_skinv_hi::devices {config} {
    return [shd_skinv::devices [dict get $config skinv_hi]]
}

proc shd_skinv_lo::devices {config} {
    return [shd_skinv::devices [dict get $config skinv_lo]]
}

# ROWS
# Heights of the two devices and of the gap between them, in nanometres. The NMOS
# hangs from its highest place and the PMOS stands on its lowest, so that the gap,
# and the link track in it, stay where they are for every finger width.
proc shd_skinv::floorplan {} {
    set plan [dict create]
    set grid [row::t grid]

    # NMOS
    # Above, the diffusion stays NW.d from the NWell and the gate pSD.j from the
    # upper pSD band.
    set n_floor [row::nmos_floor]
    set n_top [expr {min([row::t nwell y0] - [rules::rule NW.d], \
        [row::t psd_upper y0] - [rules::rule pSD.j])}]

    # PMOS
    # Below, the diffusion stays NW.c inside the NWell and the gate pSD.i inside pSD.
    set p_bottom [expr {max([row::t nwell y0] + [rules::rule NW.c], \
        [row::t psd_upper y0] + [rules::rule pSD.i])}]
    set p_ceiling [row::pmos_ceiling]

    dict set plan n_top $n_top
    dict set plan p_bottom $p_bottom
    dict set plan n_widest [expr {$n_top - $n_floor}]
    dict set plan p_widest [expr {$p_ceiling - $p_bottom}]
    dict set plan narrowest [expr {[rules::rule Cnt.a] + 2 * [rules::rule Cnt.c]}]

    # GAP
    # The poly bar that joins the gates keeps a full end cap (Gat.c) from both
    # diffusions. The link track is centred in the gap and clears the Metal1 of
    # the source contacts nearest to it.
    set bar [list [expr {$n_top + [rules::rule Gat.c]}] [expr {$p_bottom - [rules::rule Gat.c]}]]
    if {[lindex $bar 1] - [lindex $bar 0] < [rules::rule Gat.a]} {
        error "the gap between the NMOS and the PMOS has no room for a poly bar (Gat.a, Gat.c)"
    }
    set centre [expr {($n_top + $p_bottom) / 2 / $grid * $grid}]
    set half [expr {[rules::rule M1.a] / 2}]
    set link [list [expr {$centre - $half}] [expr {$centre + $half}]]
    set past_contact [expr {[rules::rule M1.c1] - [rules::rule Cnt.c]}]
    set n_metal [expr {$n_top + $past_contact}]
    set p_metal [expr {$p_bottom - $past_contact}]
    if {[lindex $link 0] - $n_metal < [rules::rule M1.b] || $p_metal - [lindex $link 1] < [rules::rule M1.b]} {
        error "the gap between the NMOS and the PMOS has no room for the link track (M1.b)"
    }
    dict set plan bar $bar
    dict set plan link $link

    # EDGES
    # Every shape keeps half the widest of the diffusion, poly and Metal1 spaces
    # from the cell's sides, as the kit's own cells do.
    set space [expr {max([rules::rule Act.b], [rules::rule Gat.b], [rules::rule M1.b])}]
    dict set plan edge [expr {int(ceil($space / 2.0 / $grid)) * $grid}]

    # A on the link track holds the area of M1.d by itself.
    set length [expr {int(ceil(double([rules::area M1.d]) / [rules::rule M1.a] / $grid)) * $grid}]
    dict set plan a_length $length
    return $plan
}

proc shd_skinv::track {name} {
    return [dict get [floorplan] $name]
}

# FINGERS
# The width of one finger of the NMOS (n) or the PMOS (p) in nanometres. A finger
# the row cannot hold is refused here, before anything is drawn.
proc shd_skinv::finger {values device plan} {
    set name [dict get {n NMOS p PMOS} $device]
    set width [dict get $values ${device}_width]
    set fingers [dict get $values ${device}_fingers]
    set grid [row::t grid]
    set total [row::nm $width]
    set finger [expr {double($total) / $fingers}]
    set text "$name finger, ${device}_width $width over ${device}_fingers $fingers, is [format %.6g [expr {$finger / 1000}]] um"

    if {$finger != round($finger) || round($finger) % $grid != 0} {
        fail "$text, which is not a whole number of $grid nm grid steps"
    }
    set finger [expr {round($finger)}]
    if {$finger < [dict get $plan narrowest]} {
        fail "$text, narrower than the [um [dict get $plan narrowest]] um that holds a contact (Cnt.a, Cnt.c)"
    }
    set widest [dict get $plan ${device}_widest]
    if {$finger > $widest} {
        set where [dict get {
            n "between the ptap strip and the NWell (pSD.j, NW.d)"
            p "inside the NWell and pSD (NW.c, pSD.i)"
        } $device]
        fail "$text, wider than the [um $widest] um that fits $where; raise ${device}_fingers"
    }
    return $finger
}

proc shd_skinv::gate_length {values device} {
    set length [row::nm [dict get $values ${device}_length]]
    if {$length % [row::t grid] != 0} {
        fail "[dict get {n NMOS p PMOS} $device] gate, ${device}_length [dict get $values ${device}_length], is not a whole number of [row::t grid] nm grid steps"
    }
    return $length
}

# SIZES
# Every size of one inverter that the row must hold, refused before anything is
# drawn. bin/shard runs the same check in tclsh before Magic starts.
proc shd_skinv::inverter_sizes {values} {
    set plan [floorplan]
    return [dict create \
        n_finger [finger $values n $plan] p_finger [finger $values p $plan] \
        n_length [gate_length $values n] p_length [gate_length $values p]]
}

proc shd_skinv::check {key config} {
    try {
        inverter_sizes [dict get $config $key]
    } trap {SHARD SKINV} {message} {
        return -code error -errorcode {SHARD SKINV} "$key: $message"
    }
}

proc shd_skinv_hi::check {config} {
    shd_skinv::check skinv_hi $config
}

proc shd_skinv_lo::check {config} {
    shd_skinv::check skinv_lo $config
}

proc shd_skinv::um {nm} {
    return [format %.6g [expr {$nm / 1000.0}]]
}

proc shd_skinv::fail {message} {
    return -code error -level 2 -errorcode {SHARD SKINV} $message
}

# PLACEMENT
# Contact columns of each row, from the left, sources on the even columns and
# drains on the odd ones. The first gates keep a full end cap from the pad of A,
# and the first drain keeps M1.b from the Metal1 of A.
proc shd_skinv::columns {first length fingers} {
    set pitch [expr {$length + 2 * [rules::kit gate_to_diffcont]}]
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {$first + $j * $pitch}]
    }
    return $columns
}

proc shd_skinv::place {origin plan n_length n_fingers p_length p_fingers} {
    set to_contact [row::rule diffusion_past_contact]
    set to_gate [rules::kit gate_to_diffcont]
    set edge [dict get $plan edge]

    set a_x [expr {$origin + $edge + [row::rule poly_past_contact]}]
    set a_end [expr {$origin + $edge + [dict get $plan a_length]}]
    set first [expr {max($origin + $edge + $to_contact, \
        $a_x + [row::rule poly_past_contact] + [row::rule gate_extension] - $to_gate, \
        $a_end + [row::rule metal_spacing] + [row::rule metal_half_width] \
            - 2 * $to_gate - min($n_length, $p_length))}]

    set p [dict create a_x $a_x a_end $a_end]
    dict set p n [columns $first $n_length $n_fingers]
    dict set p p [columns $first $p_length $p_fingers]
    set right [expr {max([lindex [dict get $p n] end], [lindex [dict get $p p] end]) \
        + $to_contact + $edge - $origin}]
    set site [row::t site_width]
    set width [expr {int(ceil(double($right) / $site)) * $site}]
    dict set p width $width
    dict set p zn_end [expr {$origin + $width - $edge}]
    return $p
}

# Contact rows of a finger, from the side nearest the gap.
proc shd_skinv::contact_rows {near finger direction} {
    set to_contact [row::rule diffusion_past_contact]
    set count [expr {($finger - 2 * $to_contact) / [row::rule contact_pitch] + 1}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [expr {$near + $direction * ($to_contact + $k * [row::rule contact_pitch])}]
    }
    return $rows
}

# INVERTER
# One inverter from x = origin, with no frame and no pins. Returns its width and
# the x, origin included, of the Metal1 of A and of ZN on the link track, where a
# caller joins stages with a straight line on that track.
proc shd_skinv::draw_inverter {origin values} {
    set plan [floorplan]
    set drawn [inverter_sizes $values]
    dict with drawn {}
    set n_fingers [dict get $values n_fingers]
    set p_fingers [dict get $values p_fingers]
    set place [place $origin $plan $n_length $n_fingers $p_length $p_fingers]

    set to_contact [row::rule diffusion_past_contact]
    set to_gate [rules::kit gate_to_diffcont]
    set metal_end [row::rule metal_past_contact]
    set stub_half [row::rule metal_half_width]
    set extension [row::rule gate_extension]
    set n_top [dict get $plan n_top]
    set p_bottom [dict get $plan p_bottom]
    set n_bottom [expr {$n_top - $n_finger}]
    set p_top [expr {$p_bottom + $p_finger}]
    lassign [dict get $plan link] link_bottom link_top
    lassign [dict get $plan bar] bar_bottom bar_top
    set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
    set n_columns [dict get $place n]
    set p_columns [dict get $place p]

    # DIFFUSION
    row::rect ndiff [expr {[lindex $n_columns 0] - $to_contact}] $n_bottom \
        [expr {[lindex $n_columns end] + $to_contact}] $n_top
    row::rect pdiff [expr {[lindex $p_columns 0] - $to_contact}] $p_bottom \
        [expr {[lindex $p_columns end] + $to_contact}] $p_top

    # GATES
    # Each gate runs from its far end cap into the poly bar in the gap.
    set last_gate 0
    foreach x [lrange $n_columns 0 end-1] {
        set left [expr {$x + $to_gate}]
        row::rect poly $left [expr {$n_bottom - $extension}] [expr {$left + $n_length}] $bar_top
        set last_gate [expr {max($last_gate, $left + $n_length)}]
    }
    foreach x [lrange $p_columns 0 end-1] {
        set left [expr {$x + $to_gate}]
        row::rect poly $left $bar_bottom [expr {$left + $p_length}] [expr {$p_top + $extension}]
        set last_gate [expr {max($last_gate, $left + $p_length)}]
    }

    # A
    set a_x [dict get $place a_x]
    row::rect poly [expr {$a_x - [row::rule poly_past_contact]}] $bar_bottom $last_gate $bar_top
    row::poly_contact $a_x [dict get $plan link]
    row::hline [dict get $plan link] [expr {$origin + [dict get $plan edge]}] [dict get $place a_end]

    # SOURCES
    set n_rows [contact_rows $n_top $n_finger -1]
    set p_rows [contact_rows $p_bottom $p_finger 1]
    foreach x [lmap {source drain} $n_columns {set source}] {
        foreach y $n_rows {
            row::diffusion_contact ndc $x $y
        }
        row::stub $x 0 [expr {[lindex $n_rows 0] + $metal_end}]
    }
    foreach x [lmap {source drain} $p_columns {set source}] {
        foreach y $p_rows {
            row::diffusion_contact pdc $x $y
        }
        row::stub $x [expr {[lindex $p_rows 0] - $metal_end}] $vdd_bottom
    }

    # ZN
    # Drains of both rows run into the link track, which carries ZN to the right.
    set drains {}
    foreach x [lmap {source drain} $n_columns {set drain}] {
        if {$x eq ""} {
            continue
        }
        foreach y $n_rows {
            row::diffusion_contact ndc $x $y
        }
        row::stub $x [expr {[lindex $n_rows end] - $metal_end}] $link_top
        lappend drains $x
    }
    foreach x [lmap {source drain} $p_columns {set drain}] {
        if {$x eq ""} {
            continue
        }
        foreach y $p_rows {
            row::diffusion_contact pdc $x $y
        }
        row::stub $x $link_bottom [expr {[lindex $p_rows end] + $metal_end}]
        lappend drains $x
    }
    set zn_end [dict get $place zn_end]
    row::hline [dict get $plan link] [expr {[tcl::mathfunc::min {*}$drains] - $stub_half}] $zn_end

    return [dict create width [dict get $place width] a_x $a_x zn_x [expr {$zn_end - $stub_half}]]
}

# DRAW
proc shd_skinv::draw {key config} {
    check $key $config
    set info [draw_inverter 0 [dict get $config $key]]
    set width [dict get $info width]
    row::frame $width
    row::track_pin A [track link] [dict get $info a_x]
    row::track_pin ZN [track link] [dict get $info zn_x]
    row::rail_pins $width
    return $width
}

proc shd_skinv_hi::draw {config} {
    return [shd_skinv::draw skinv_hi $config]
}

proc shd_skinv_lo::draw {config} {
    return [shd_skinv::draw skinv_lo $config]
}
