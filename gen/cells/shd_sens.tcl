namespace eval shd_sens {}
namespace eval shd_psens_f {}
namespace eval shd_psens_s {}
namespace eval shd_nsens_f {}
namespace eval shd_nsens_s {}

# DEVICES
# RST high drives RSTB low, which turns on the switch from VDD to TOP, so the bias
# current flows through the node device into the sink. RST low turns the switch
# off and the park device holds NODE at VSS. The chain of skew inverters reads
# NODE. Benches probe NODE by name, so the net names stay as they are.
proc shd_sens::devices {node_type values chain flag} {
    set fixed $::sizes::sensor_fixed
    set sections {}

    # RESET INVERTER
    lappend sections "RESET INVERTER" [list \
        [list MRSTN nmos RSTB RST VSS VSS {*}[dict get $fixed reset_n]] \
        [list MRSTP pmos RSTB RST VDD VDD {*}[dict get $fixed reset_p]]]

    # SWITCH
    lappend sections SWITCH [list [list MSWITCH pmos TOP RSTB VDD VDD {*}[dict get $fixed switch]]]

    # NODE
    # The PMOS has gate and drain on NODE and its source on TOP. The NMOS has
    # gate and drain on TOP and its source on NODE.
    set diode [list [dict get $values diode_width] [dict get $values diode_length] [dict get $values diode_fingers]]
    if {$node_type eq "pmos"} {
        set node [list MDIODE pmos NODE NODE TOP VDD {*}$diode]
    } else {
        set node [list MDIODE nmos TOP TOP NODE VSS {*}$diode]
    }
    lappend sections NODE [list $node]

    # SINK
    # A resistor sink cannot turn itself off, so a switch on RST sits under it.
    # A mixed sink adds an NMOS on RST beside the resistor, so that part of the
    # bias current follows the NMOS corner and less of it the rppd sheet.
    set sink [dict get $values sink]
    set width [dict get $values sink_width]
    set length [dict get $values sink_length]
    if {$sink in {rppd mixed}} {
        set devices [list \
            [list RSINK resistor rppd NODE SINKX VSS $width $length] \
            [list MSINKSWITCH nmos SINKX RST VSS VSS {*}[dict get $fixed sink_switch]]]
        if {$sink eq "mixed"} {
            lappend devices [list MSINKMOS nmos NODE RST VSS VSS \
                [dict get $values mos_width] [dict get $values mos_length] [dict get $values mos_fingers]]
        }
        lappend sections SINK $devices
    } else {
        set gate [dict get {rst RST node NODE} $sink]
        lappend sections SINK [list [list MSINK nmos NODE $gate VSS VSS \
            $width $length [dict get $values sink_fingers]]]
    }

    # PARK
    lappend sections PARK [list [list MPARK nmos NODE RSTB VSS VSS {*}[dict get $fixed park]]]

    # CHAIN
    # Instances of the skew inverters, hi or lo stage by stage, the last driving the flag.
    set stages {}
    set input NODE
    set index 1
    foreach skew $chain {
        set output [expr {$index == [llength $chain] ? $flag : "STAGE$index"}]
        lappend stages [list STAGE$index instance shd_skinv_$skew [list $input $output VDD VSS]]
        set input $output
        incr index
    }
    lappend sections CHAIN $stages
    return $sections
}

# The fast flags read NODE through hi, lo, lo and the slow flags through hi, hi, lo.
proc shd_psens_f::devices {config} {
    return [shd_sens::devices pmos [dict get $config psens_f] {hi lo lo} PF]
}

proc shd_psens_s::devices {config} {
    return [shd_sens::devices pmos [dict get $config psens_s] {hi hi lo} PS]
}

proc shd_nsens_f::devices {config} {
    return [shd_sens::devices nmos [dict get $config nsens_f] {hi lo lo} NF]
}

proc shd_nsens_s::devices {config} {
    return [shd_sens::devices nmos [dict get $config nsens_s] {hi hi lo} NS]
}


# FLOORPLAN CHOICES
# Placement values of the PMOS sensors that no rule fixes, in micrometres.
namespace eval shd_sens {
    variable choices {
        first_contact 0.37
        rstb_centre   1.73
        edge_margin   0.11
    }
}

# FLOORPLAN
# Heights of rows, lines and the resistor, in nanometres. RSTB runs in the band
# between the NMOS and PMOS rows, SINKX just under it, TOP under the VDD rail, and
# NODE over the poly bar that joins the node device's gates.
proc shd_sens::floorplan {} {
    variable choices
    set plan [dict create]
    dict for {key value} $choices {
        dict set plan $key [row::nm $value]
    }
    set spacing [row::rule metal_spacing]
    set metal_end [row::rule metal_past_contact]
    set pad_half [row::rule poly_past_contact]
    set line [rules::rule M1.a]

    # ROWS
    # NMOS gates keep pSD.j from the tap's pSD and NMOS diffusion keeps NW.d from
    # the NWell. PMOS gates keep pSD.i inside the upper pSD and NW.c inside the NWell.
    dict set plan n_bottom [expr {[row::t psd_lower y1] + [rules::rule pSD.j]}]
    dict set plan n_top [expr {[row::t nwell y0] - [rules::rule NW.d]}]
    dict set plan p_top [expr {[row::t psd_upper y1] - [rules::rule pSD.i]}]
    dict set plan p_bottom [expr {max([row::t nwell y0] + [rules::rule NW.c], \
        [row::t psd_upper y0] + [rules::rule pSD.i])}]

    # The RST strip of poly runs under the NMOS row, Gat.d clear of both diffusions.
    dict set plan strip [list [expr {[row::t ptap y1] + [rules::rule Gat.d]}] \
        [expr {[dict get $plan n_bottom] - [rules::rule Gat.d]}]]

    # LINES
    set centre [dict get $plan rstb_centre]
    set rstb [list [expr {$centre - $line / 2}] [expr {$centre + $line / 2}]]
    dict set plan rstb $rstb
    dict set plan sinkx [list [expr {[lindex $rstb 0] - $spacing - $line}] [expr {[lindex $rstb 0] - $spacing}]]
    set low [expr {[lindex $rstb 1] + $spacing}]
    dict set plan top_low [list $low [expr {$low + $line}]]
    set vdd_bottom [expr {[row::t vdd_y] - [row::t rail_width] / 2}]
    dict set plan vdd_bottom $vdd_bottom

    # TOP runs beside the rail for the whole node device, so it keeps M1.e from it.
    set beside_rail [rules::rule M1.e]
    dict set plan top [list [expr {$vdd_bottom - $beside_rail - $line}] [expr {$vdd_bottom - $beside_rail}]]

    # NODE DEVICE
    # Its contacts sit one spacing under TOP, and NODE one spacing under them, so
    # that the drain stubs down and the source stubs up pass each other.
    set contact [expr {[lindex [dict get $plan top] 0] - $spacing - $metal_end}]
    dict set plan diode_contact $contact
    set node_top [expr {$contact - $metal_end - $spacing}]
    dict set plan node [list [expr {$node_top - $line}] $node_top]
    set bar_centre [expr {$node_top - $line / 2}]
    dict set plan bar [list [expr {$bar_centre - $pad_half}] [expr {$bar_centre + $pad_half}]]

    # RESISTOR
    # The rppd's pSD and EXTBlock keep pSD.b and EXTB.c from the tap's pSD below and
    # the PMOS row's pSD above. These bound the body, which pmos_sizes places.
    set around [expr {max([rules::rule Rppd.b], [rules::rule Rppd.d])}]
    set apart [expr {max([rules::rule pSD.b], [rules::rule EXTB.c])}]
    dict set plan resistor_low [expr {[row::t psd_lower y1] + $apart + $around}]
    dict set plan resistor_high [expr {[row::t psd_upper y0] - $apart - $around}]
    dict set plan resistor_around $around

    # Magic's SalBlock over the body reaches Sal.c to each side, and unrelated poly
    # keeps Sal.d from it.
    dict set plan resistor_clear [expr {[rules::rule Sal.c] + [rules::rule Sal.d]}]

    # The head's contact sits exactly Rppd.c beyond the body's SalBlock, so the
    # head's length is fixed.
    dict set plan head_contact [expr {[rules::rule Rppd.c] + [row::rule contact] / 2}]
    dict set plan head [expr {[dict get $plan head_contact] + [row::rule poly_past_contact]}]
    return $plan
}

# DEVICES IN ROWS
# Contacts in a column of diffusion from y0 to y1, as many as fit. Returns the
# lowest and the highest contact's centre.
proc shd_sens::contact_column {layer x y0 y1} {
    set inset [row::rule diffusion_past_contact]
    set pitch [row::rule contact_pitch]
    set span [expr {$y1 - $y0 - 2 * $inset}]
    if {$span < 0} {
        error "diffusion $y0 to $y1 is too short for a contact"
    }
    set count [expr {$span / $pitch + 1}]
    set first [expr {$y0 + $inset + ($span - ($count - 1) * $pitch) / 2}]
    for {set index 0} {$index < $count} {incr index} {
        row::diffusion_contact $layer $x [expr {$first + $index * $pitch}]
    }
    return [list $first [expr {$first + ($count - 1) * $pitch}]]
}

proc shd_sens::gate {x length y0 y1} {
    set half [expr {$length / 2}]
    row::rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Fingers of one device on a strip of diffusion from y0 to y1, with a contact
# column before, between and after the gates. Returns the contacts' x, the
# gates' x and each column's lowest and highest contact.
proc shd_sens::fingers {type x0 count length y0 y1} {
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set cut [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set step [expr {$length / 2 + [rules::kit gate_to_diffcont]}]
    set inset [row::rule diffusion_past_contact]
    set contacts {}
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend contacts [expr {$x0 + 2 * $step * $index}]
        if {$index < $count} {
            lappend gates [expr {$x0 + 2 * $step * $index + $step}]
        }
    }
    row::rect $diffusion [expr {$x0 - $inset}] $y0 [expr {[lindex $contacts end] + $inset}] $y1
    foreach x $contacts {
        set column [contact_column $cut $x $y0 $y1]
    }
    return [dict create contacts $contacts gates $gates column $column step $step]
}

proc shd_sens::finger_width {name width fingers limit} {
    set finger [row::nm [expr {double($width) / $fingers}]]
    if {$finger > $limit} {
        error "$name: a finger of [expr {$finger / 1000.0}] um is wider than the [expr {$limit / 1000.0}] um that its row holds"
    }
    return $finger
}

# SIZES
# Every size that the PMOS sensor draws, in nanometres, checked before anything
# is drawn so that a refused sensor leaves its cell empty.
proc shd_sens::pmos_sizes {config key chain} {
    set plan [floorplan]
    dict with plan {}
    set values [dict get $config $key]
    set fixed $::sizes::sensor_fixed
    set to_contact [row::rule diffusion_past_contact]
    set n_room [expr {$n_top - $n_bottom}]
    set p_room [expr {$p_top - $p_bottom}]
    set drawn [dict create]

    if {[dict get $values sink] ne "rppd"} {
        error "$key: only an rppd sink is drawn, not [dict get $values sink]"
    }
    foreach {device name room} [list reset_n "reset NMOS" $n_room reset_p "reset PMOS" $p_room \
            switch switch $p_room sink_switch "sink switch" $n_room park park $n_room] {
        lassign [dict get $fixed $device] width - fingers
        dict set drawn $device [finger_width "$key: $name" $width $fingers $room]
        dict set drawn ${device}_fingers $fingers
    }

    # The switch's first and last contacts are TOP, so its fingers come in pairs.
    if {[dict get $drawn switch_fingers] % 2 != 0} {
        error "$key: the switch is drawn in pairs of fingers, not [dict get $drawn switch_fingers]"
    }

    # A node finger narrower than a contact's diffusion widens to it at each contact.
    dict set drawn diode [finger_width "$key: node device" [dict get $values diode_width] \
        [dict get $values diode_fingers] [expr {2 * $to_contact}]]
    dict set drawn diode_length [row::nm [dict get $values diode_length]]
    dict set drawn diode_fingers [dict get $values diode_fingers]

    # The body sits midway between its bounds, or lower where the poly pads on
    # RSTB come within resistor_clear of it.
    set body_width [row::nm [dict get $values sink_width]]
    if {$body_width > $resistor_high - $resistor_low} {
        error "$key: an rppd [expr {$body_width / 1000.0}] um wide does not fit the NMOS half of the row"
    }
    set pad_bottom [expr {[row::mid $rstb] - [row::rule poly_past_contact]}]
    set r_bottom [expr {min(($resistor_low + $resistor_high - $body_width) / 2, \
        $pad_bottom - $resistor_clear - $body_width)}]
    if {$r_bottom < $resistor_low} {
        error "$key: an rppd [expr {$body_width / 1000.0}] um wide comes within [expr {$resistor_clear / 1000.0}] um of the RSTB pads"
    }
    dict set drawn body_width $body_width
    dict set drawn body_length [row::nm [dict get $values sink_length]]
    dict set drawn body_bottom $r_bottom

    # The chain's fingers are the skew inverters' own to refuse.
    set inverter_plan [shd_skinv::floorplan]
    foreach skew [lsort -unique $chain] {
        foreach device {n p} {
            if {[catch {shd_skinv::finger [dict get $config skinv_$skew] $device $inverter_plan} message]} {
                error "$key: skinv_$skew: $message"
            }
        }
    }
    return $drawn
}

# DRAW
# A PMOS sensor with an rppd sink, from left to right: reset inverter, switch
# above the sink switch, node device above the resistor, park device and chain.
proc shd_sens::draw_pmos {config key chain} {
    set drawn [pmos_sizes $config $key $chain]
    set plan [floorplan]
    dict with plan {}
    set length [row::nm $sizes::length]
    set extension [row::rule gate_extension]
    set to_contact [row::rule diffusion_past_contact]
    set metal_end [row::rule metal_past_contact]
    set break [row::rule diffusion_break]
    set spacing [row::rule metal_spacing]
    set half_line [row::rule metal_half_width]

    # RESET INVERTER
    set n_width [dict get $drawn reset_n]
    set p_width [dict get $drawn reset_p]
    set x0 $first_contact
    set n [fingers nmos $x0 1 $length $n_bottom [expr {$n_bottom + $n_width}]]
    set p [fingers pmos $x0 1 $length [expr {$p_top - $p_width}] $p_top]
    set reset_gate [lindex [dict get $n gates] 0]
    gate $reset_gate $length [lindex $strip 0] [expr {$p_top + $extension}]
    set drain [lindex [dict get $n contacts] 1]
    row::stub $x0 0 [expr {[lindex [dict get $n column] 1] + $metal_end}]
    row::stub $x0 [expr {[lindex [dict get $p column] 0] - $metal_end}] $vdd_bottom
    row::stub $drain [expr {[lindex [dict get $n column] 0] - $metal_end}] [lindex $rstb 1]
    row::stub $drain [lindex $rstb 0] [expr {[lindex [dict get $p column] 1] + $metal_end}]

    # RST pad left of the gate, clear of the RSTB line that starts at the drains.
    # A pad alone is under M1.d, so it grows downwards into the free band.
    set rst_x [expr {$drain - $half_line - $spacing - $metal_end}]
    row::poly_contact $rst_x $rstb
    set pad_height [expr {int(ceil(double([rules::area M1.d]) / (2 * $metal_end) / [row::t grid])) * [row::t grid]}]
    row::rect metal1 [expr {$rst_x - $metal_end}] [expr {[lindex $rstb 1] - $pad_height}] \
        [expr {$rst_x + $metal_end}] [lindex $rstb 1]

    # SWITCH AND SINK SWITCH
    set x1 [expr {$drain + $break}]
    set p_width [dict get $drawn switch]
    set switch [fingers pmos $x1 [dict get $drawn switch_fingers] $length [expr {$p_top - $p_width}] $p_top]
    lassign [dict get $switch column] low high
    foreach x [dict get $switch gates] {
        gate $x $length [expr {[row::mid $rstb] - [row::rule poly_past_contact]}] [expr {$p_top + $extension}]
        row::poly_contact $x $rstb
    }
    set index 0
    foreach x [dict get $switch contacts] {
        if {$index % 2 == 0} {
            row::stub $x [lindex $top_low 0] [expr {$high + $metal_end}]
        } else {
            row::stub $x [expr {$low - $metal_end}] $vdd_bottom
        }
        incr index
    }
    set switch_last [lindex [dict get $switch contacts] end]
    row::hline $top_low [expr {$x1 - $half_line}] [expr {$switch_last + $half_line}]
    row::stub $switch_last [lindex $top_low 0] [lindex $top 1]

    set n_width [dict get $drawn sink_switch]
    set sink [fingers nmos $x1 [dict get $drawn sink_switch_fingers] $length $n_bottom [expr {$n_bottom + $n_width}]]
    lassign [dict get $sink column] low high
    foreach x [dict get $sink gates] {
        gate $x $length [lindex $strip 0] [expr {$n_bottom + $n_width + $extension}]
    }
    row::rect poly [expr {$reset_gate - $length / 2}] [lindex $strip 0] \
        [expr {[lindex [dict get $sink gates] end] + $length / 2}] [lindex $strip 1]
    set sinkx_contacts {}
    set index 0
    foreach x [dict get $sink contacts] {
        if {$index % 2 == 0} {
            row::stub $x 0 [expr {$high + $metal_end}]
        } else {
            row::stub $x [expr {$low - $metal_end}] [lindex $sinkx 1]
            lappend sinkx_contacts $x
        }
        incr index
    }
    set sink_right [expr {[lindex [dict get $sink contacts] end] + $to_contact}]

    # NODE DEVICE
    # Each gate keeps Gat.d from the widened diffusion around its contacts.
    set finger [dict get $drawn diode]
    set diode_length [dict get $drawn diode_length]
    set step [expr {max($diode_length / 2 + [rules::kit gate_to_diffcont], \
        $diode_length / 2 + [rules::rule Gat.d] + $to_contact)}]
    set count [dict get $drawn diode_fingers]
    set x2 [expr {$switch_last + $break}]
    set contacts {}
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$x2 + 2 * $step * $index}]
        lappend contacts $x
        if {$index < $count} {
            lappend gates [expr {$x + $step}]
        }
    }
    set band [list [expr {$diode_contact - $finger / 2}] [expr {$diode_contact + $finger - $finger / 2}]]
    row::rect pdiff [expr {$x2 - $to_contact}] [lindex $band 0] [expr {[lindex $contacts end] + $to_contact}] [lindex $band 1]
    foreach x $contacts {
        row::square pdiff $x $diode_contact [expr {2 * $to_contact}]
        row::diffusion_contact pdc $x $diode_contact
    }
    foreach x $gates {
        gate $x $diode_length [lindex $bar 0] [expr {[lindex $band 1] + $extension}]
    }
    # With an odd count the last contact is a drain beyond the last gate, and
    # the bar reaches on to take its poly contact like the others.
    set bar_right [expr {[lindex $gates end] + $diode_length / 2}]
    if {$count % 2 == 1} {
        set bar_right [expr {[lindex $contacts end] + [row::rule poly_past_contact]}]
    }
    row::rect poly [expr {[lindex $gates 0] - $diode_length / 2}] [lindex $bar 0] $bar_right [lindex $bar 1]
    set index 0
    foreach x $contacts {
        if {$index % 2 == 0} {
            row::stub $x [expr {$diode_contact - $metal_end}] [lindex $top 1]
        } else {
            row::stub $x [lindex $node 0] [expr {$diode_contact + $metal_end}]
            row::cut pc $x [row::mid $node]
        }
        incr index
    }
    # Sources take the even contacts and drains the odd ones.
    set sources [lmap {even odd} $contacts {set even}]
    set drains [lmap {even odd} $contacts {expr {$odd eq "" ? [continue] : $odd}}]
    row::hline $top [expr {$switch_last - $half_line}] [expr {[lindex $sources end] + $half_line}]

    # RESISTOR
    # A straight rppd body with a poly head at each end, SINKX on the left.
    set body_width [dict get $drawn body_width]
    set body_length [dict get $drawn body_length]
    set r_bottom [dict get $drawn body_bottom]
    set r_top [expr {$r_bottom + $body_width}]
    set r_mid [expr {($r_bottom + $r_top) / 2}]
    set r0 [expr {$sink_right + [rules::rule pSD.d] + $resistor_around}]
    set body0 [expr {$r0 + $head}]
    set body1 [expr {$body0 + $body_length}]
    row::rect poly $r0 $r_bottom $body0 $r_top
    row::rect pres $body0 $r_bottom $body1 $r_top
    row::rect poly $body1 $r_bottom [expr {$body1 + $head}] $r_top

    # Magic writes no EXTBlock over an rppd, so the layout carries it as a hint.
    set block [rules::rule Rppd.d]
    row::hint EXTBLOCK [expr {$r0 - $block}] [expr {$r_bottom - $block}] \
        [expr {$body1 + $head + $block}] [expr {$r_top + $block}]
    set left_contact [expr {$body0 - $head_contact}]
    set right_contact [expr {$body1 + $head_contact}]
    row::cut pc $left_contact $r_mid
    row::cut pc $right_contact $r_mid
    row::stub $left_contact [expr {$r_mid - $metal_end}] [lindex $sinkx 1]
    row::hline $sinkx [expr {[lindex $sinkx_contacts 0] - $half_line}] [expr {$left_contact + $half_line}]

    # NODE
    # The riser from the right head to NODE crosses the RSTB band, so RSTB reaches
    # the park device's gate under it in poly.
    row::stub $right_contact [expr {$r_mid - $metal_end}] [lindex $node 1]
    set last_node [lindex $drains end]
    row::hline $node [expr {[lindex $drains 0] - $metal_end}] [expr {max($last_node, $right_contact) + $half_line}]

    # PARK
    set n_width [dict get $drawn park]
    set x3 [expr {$body1 + $head + $resistor_around + [rules::rule pSD.d] + $to_contact}]
    set park [fingers nmos $x3 [dict get $drawn park_fingers] $length $n_bottom [expr {$n_bottom + $n_width}]]
    lassign [dict get $park column] low high
    set park_gate [lindex [dict get $park gates] 0]
    set pad_half [row::rule poly_past_contact]
    gate $park_gate $length [lindex $strip 0] [expr {[row::mid $rstb] + $pad_half}]
    set jumper [expr {$right_contact - $half_line - $spacing - $metal_end}]
    row::poly_contact $jumper $rstb
    row::rect poly [expr {$jumper - $pad_half}] [expr {[row::mid $rstb] - $pad_half}] \
        [expr {$park_gate + $length / 2}] [expr {[row::mid $rstb] + $pad_half}]
    row::hline $rstb [expr {$drain - $half_line}] [expr {$jumper + $metal_end}]
    set park_drain [lindex [dict get $park contacts] 0]
    set park_source [lindex [dict get $park contacts] 1]
    row::stub $park_drain [expr {$low - $metal_end}] [expr {$r_mid + $metal_end}]
    row::rect metal1 [expr {$right_contact - $half_line}] [expr {$r_mid - $metal_end}] \
        [expr {$park_drain + $half_line}] [expr {$r_mid + $metal_end}]
    row::stub $park_source 0 [expr {$high + $metal_end}]

    # CHAIN
    # The skew inverters follow from the next site on. NODE reaches the first on
    # the link track from the riser, and each bridge carries one stage's output to
    # the next stage's input across their common edge.
    set site [row::t site_width]
    set right [expr {$park_source + $to_contact + $edge_margin}]
    set origin [expr {int(ceil(double($right) / $site)) * $site}]
    set link [shd_skinv::track link]
    set from [expr {$right_contact - $half_line}]
    set stage 1
    foreach skew $chain {
        set info [shd_skinv::draw_inverter $origin [dict get $config skinv_$skew]]
        if {$stage == 1} {
            row::hline $link $from [expr {[dict get $info a_x] + $half_line}]
        } else {
            bridge $link $from [dict get $info a_x]
        }
        set from [dict get $info zn_x]
        incr origin [dict get $info width]
        incr stage
    }
    return [dict create width $origin rst_x $rst_x flag_x $from]
}

# One stage's output to the next stage's input, on the link track.
proc shd_sens::bridge {link from to} {
    set half_line [row::rule metal_half_width]
    row::hline $link [expr {$from - $half_line}] [expr {$to + $half_line}]
}

# Every size of shd_psens_f, checked in tclsh before Magic starts.
proc shd_psens_f::check {config} {
    shd_sens::pmos_sizes $config psens_f {hi lo lo}
}

proc shd_psens_f::draw {config} {
    set info [shd_sens::draw_pmos $config psens_f {hi lo lo}]
    set width [dict get $info width]
    row::frame $width
    row::track_pin RST [dict get [shd_sens::floorplan] rstb] [dict get $info rst_x]
    row::track_pin PF [shd_skinv::track link] [dict get $info flag_x]
    row::rail_pins $width
    return $width
}
