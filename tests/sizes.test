package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root gen registry.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]

# DRAWN SIZES IN TCLSH
# bin/shard runs these checks before Magic starts, so here they run in tclsh,
# where the kit's Magic ruleset is read from its own script.
proc check {name} {
    set path [file join $::cases $name.tcl]
    set config [config::load $path]
    if {[catch {registry::check_sizes $config $path} message options]} {
        return "[dict get $options -errorcode] / [string map [list $::cases/ {}] $message]"
    }
    return fits
}

test sizes-1.1 {the checks run outside Magic, with no sg13g2::ruleset loaded} -body {
    check sizes_at_limits
    info exists ::sg13g2::ruleset
} -result 0

test sizes-1.2 {the committed parameter files fit every drawn cell} -body {
    lmap name {default two_legs leg_stacked leg_grown} {
        set path [file join $root configs $name.tcl]
        registry::check_sizes [config::load $path] $path
        set name
    }
} -result {default two_legs leg_stacked leg_grown}

# An inverter NMOS finger of 0.96 um, a PMOS finger of 1.24 um, a node finger of
# 0.30 um and an rppd 0.51 um wide, each the most its row holds.
test sizes-1.3 {every drawn size at its limit fits} -body {
    check sizes_at_limits
} -result fits

test sizes-2.1 {an inverter NMOS finger of 0.965 um, one grid step past the row, is refused} -body {
    check sizes_inverter_nmos_past
} -result {SHARD SIZES / sizes_inverter_nmos_past.tcl: shd_skinv_lo cannot be drawn: skinv_lo: NMOS finger, n_width 3.86 over n_fingers 4, is 0.965 um, wider than the 0.96 um that fits between the ptap strip and the NWell (pSD.j, NW.d); raise n_fingers}

test sizes-2.2 {an inverter PMOS finger of 1.245 um, one grid step past the row, is refused} -body {
    check sizes_inverter_pmos_past
} -result {SHARD SIZES / sizes_inverter_pmos_past.tcl: shd_skinv_hi cannot be drawn: skinv_hi: PMOS finger, p_width 9.96 over p_fingers 8, is 1.245 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers}

test sizes-2.3 {the issue's 9 um inverter finger is refused by the cell that draws it} -body {
    check shard_skinv_finger_wide
} -result {SHARD SIZES / shard_skinv_finger_wide.tcl: shd_skinv_hi cannot be drawn: skinv_hi: PMOS finger, p_width 9 over p_fingers 1, is 9 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers}

test sizes-2.4 {a node finger of 0.305 um, one grid step past a contact's diffusion, is refused} -body {
    check sizes_node_finger_past
} -result {SHARD SIZES / sizes_node_finger_past.tcl: shd_psens_f cannot be drawn: psens_f: node device: a finger of 0.305 um is wider than the 0.3 um that its row holds}

test sizes-2.5 {an rppd 0.515 um wide, one grid step past the RSTB pads' clearance, is refused} -body {
    check sizes_rppd_wide
} -result {SHARD SIZES / sizes_rppd_wide.tcl: shd_psens_f cannot be drawn: psens_f: an rppd 0.515 um wide comes within 0.4 um of the RSTB pads}

test sizes-2.6 {an rst sink, which shd_psens_f does not draw, is refused} -body {
    check shard_psens_f_rst_sink
} -result {SHARD SIZES / shard_psens_f_rst_sink.tcl: shd_psens_f cannot be drawn: psens_f: only an rppd sink is drawn, not rst}

test sizes-2.7 {a mixed sink, which shd_psens_f does not draw, is refused} -body {
    check sizes_mixed_sink
} -result {SHARD SIZES / sizes_mixed_sink.tcl: shd_psens_f cannot be drawn: psens_f: only an rppd sink is drawn, not mixed}

# STACKED LEG
# The stacked fingers come from gen/sizes.tcl, so each case sets them for one
# check and puts them back however the check ends.
proc check_stacked {name changes} {
    set kept $sizes::stacked
    set sizes::stacked [dict merge $kept $changes]
    try {
        set path [file join $::root configs $name.tcl]
        if {[catch {registry::check_sizes [config::load $path] $path} message options]} {
            return "[dict get $options -errorcode] / [string map [list $::root/ {}] $message]"
        }
        return fits
    } finally {
        set sizes::stacked $kept
    }
}

test sizes-3.1 {stacked fingers of 0.765 um, the most the pads allow, fit} -body {
    check_stacked leg_stacked {n_finger 0.765 p_finger 0.765}
} -result fits

test sizes-3.2 {a stacked NMOS finger one grid step wider is refused before Magic starts} -body {
    check_stacked leg_stacked {n_finger 0.77}
} -result {SHARD SIZES / configs/leg_stacked.tcl: shd_tbuf_leg cannot be drawn: stacked leg: 0.77 um NMOS and 0.75 um PMOS fingers leave the NMOS and the EN pads 0.065 um apart, under Gat.d 0.07 um}

test sizes-3.3 {a stacked PMOS finger one grid step wider is refused} -body {
    check_stacked leg_stacked {p_finger 0.77}
} -result {SHARD SIZES / configs/leg_stacked.tcl: shd_tbuf_leg cannot be drawn: stacked leg: 0.74 um NMOS and 0.77 um PMOS fingers leave the ENB pads and the PMOS 0.065 um apart, under Gat.d 0.07 um}

test sizes-3.4 {the split leg does not read the stacked sizes} -body {
    check_stacked default {n_finger 0.77}
} -result fits

test sizes-3.5 {a stacked size that gen/sizes.tcl leaves out is refused} -body {
    set kept $sizes::stacked
    set sizes::stacked [dict remove $kept p_finger]
    try {
        set path [file join $root configs leg_stacked.tcl]
        catch {registry::check_sizes [config::load $path] $path} message options
        list [dict get $options -errorcode] [string match "*cannot be drawn: key \"p_finger\" not known in dictionary" $message]
    } finally {
        set sizes::stacked $kept
    }
} -result {{SHARD SIZES} 1}

# GROWN LEG
# The finger caps come from gen/sizes.tcl and are put back however the check ends.
proc check_grown {name changes} {
    set kept $sizes::grown
    set sizes::grown [dict merge $kept $changes]
    try {
        set path [file join $::root configs $name.tcl]
        if {[catch {registry::check_sizes [config::load $path] $path} message options]} {
            return "[dict get $options -errorcode] / [string map [list $::root/ {}] $message]"
        }
        return fits
    } finally {
        set sizes::grown $kept
    }
}

test sizes-4.1 {grown fingers of 0.9 um NMOS and 0.765 um PMOS, the most the row holds, fit} -body {
    check_grown leg_grown {max_n 0.9 max_p 0.765}
} -result fits

test sizes-4.2 {a grown NMOS cap one grid step wider is refused before Magic starts} -body {
    check_grown leg_grown {max_n 0.905}
} -result {SHARD SIZES / configs/leg_grown.tcl: shd_tbuf_leg cannot be drawn: grown leg: 0.905 um NMOS and 0.765 um PMOS fingers leave the NMOS and the NWell 0.305 um apart, under NW.d 0.31 um}

test sizes-4.3 {a grown PMOS cap one grid step wider is refused} -body {
    check_grown leg_grown {max_p 0.77}
} -result {SHARD SIZES / configs/leg_grown.tcl: shd_tbuf_leg cannot be drawn: grown leg: 0.74 um NMOS and 0.77 um PMOS fingers leave the pads on T3 and the PMOS 0.065 um apart, under Gat.d 0.07 um}

test sizes-4.4 {the split and stacked legs do not read the grown caps} -body {
    list [check_grown default {max_p 0.77}] [check_grown leg_stacked {max_p 0.77}]
} -result {fits fits}

test sizes-4.5 {a grown cap that gen/sizes.tcl leaves out is refused} -body {
    set kept $sizes::grown
    set sizes::grown [dict remove $kept max_p]
    try {
        set path [file join $root configs leg_grown.tcl]
        catch {registry::check_sizes [config::load $path] $path} message options
        list [dict get $options -errorcode] [string match "*cannot be drawn: key \"max_p\" not known in dictionary" $message]
    } finally {
        set sizes::grown $kept
    }
} -result {{SHARD SIZES} 1}

cleanupTests
