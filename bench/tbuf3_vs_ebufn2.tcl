set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval tbuf3_vs_ebufn2 {
    variable root $::root

    # Each of our cells in the deck, the kit's cell beside it on the same load,
    # and the load's words for the report.
    variable pairs {
        tbuf3 {cell shd_tbuf3 kit ebufn2_250ff load {0.25 pF}}
        leg {cell shd_tbuf_leg kit ebufn2_100ff load {100 fF}}
    }
    variable edges {rise fall}
    variable kit_cell sg13g2_ebufn_2

    # The unit leg's committed LEF view, and the kit's standard-cell LEF under PDK_ROOT.
    variable leg_lef lef/shd_tbuf_leg.lef
    variable kit_lef {ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
}

proc tbuf3_vs_ebufn2::fail {message} {
    return -code error -level 2 -errorcode {SHARD TBUF3_VS_EBUFN2} $message
}

# READING
# Returns a dict of the deck's cells, each a dict of delay and slew, each a
# dict of edges, in ps.
proc tbuf3_vs_ebufn2::reading {text {source output}} {
    variable pairs
    variable edges

    if {[catch {sim::post_figures $text $source} figures]} {
        fail [regsub {^sim: } $figures {}]
    }

    set readings {}
    dict for {name pair} $pairs {
        foreach cell [list $name [dict get $pair kit]] {
            foreach quantity {delay slew} {
                foreach edge $edges {
                    set figure ${quantity}_${cell}_${edge}_ps
                    if {![dict exists $figures $figure]} {
                        fail "no figure $figure in $source"
                    }
                    set value [dict get $figures $figure]
                    if {$value <= 0} {
                        fail "$figure is $value in $source, so the edge was not found"
                    }
                    dict set readings $cell $quantity $edge $value
                }
            }
        }
    }
    return $readings
}

# WORSE EDGE
# The larger delay of rise and fall with its edge. Rise wins a tie.
proc tbuf3_vs_ebufn2::worse {readings cell} {
    variable edges
    set worst {}
    set where {}
    foreach edge $edges {
        set delay [dict get $readings $cell delay $edge]
        if {$where eq {} || $delay > $worst} {
            set worst $delay
            set where $edge
        }
    }
    return [list $worst $where]
}

# AREAS
# The unit leg's area and the kit cell's, in um2, from the SIZE lines of their LEF views.
proc tbuf3_vs_ebufn2::kit_lef {} {
    variable kit_lef
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set, so the kit's LEF cannot be read"
    }
    return [file join $::env(PDK_ROOT) {*}$kit_lef]
}

proc tbuf3_vs_ebufn2::areas {leg_lef kit_lef} {
    variable kit_cell
    foreach {path name} [list $leg_lef shd_tbuf_leg $kit_lef $kit_cell] {
        if {![file isfile $path]} {
            fail "no LEF $path"
        }
        if {[catch {char::area $path $name} area]} {
            fail $area
        }
        lappend areas $area
    }
    return $areas
}

# FIGURES
# The delay ratio at 0.25 pF, and the delay x area ratio of the unit leg at
# 100 fF, each cell at its own worse edge.
proc tbuf3_vs_ebufn2::report {readings leg_area kit_area} {
    variable pairs
    variable kit_cell
    foreach area [list $leg_area $kit_area] {
        if {![string is double -strict $area] || $area <= 0} {
            fail "an area of '$area' um2 cannot be compared"
        }
    }
    set lines {}
    set worst {}
    dict for {name pair} $pairs {
        set kit [dict get $pair kit]
        lassign [worse $readings $name] ours ours_edge
        lassign [worse $readings $kit] theirs theirs_edge
        lappend lines [format "%s_delay_ps = %.2f" $name $ours]
        lappend lines [format "%s_delay_ps = %.2f" $kit $theirs]
        lappend lines [format "  %s at its %s edge, %s at its %s edge, both on %s" \
            [dict get $pair cell] $ours_edge $kit_cell $theirs_edge [dict get $pair load]]
        dict set worst $name $ours
        dict set worst $kit $theirs
    }
    # ngspice prints a whole value without a point, so the ratios are taken in
    # floating point.
    lappend lines [format "delay_ratio = %.4f" [expr {double([dict get $worst tbuf3]) / [dict get $worst ebufn2_250ff]}]]
    lappend lines [format "leg_area_um2 = %.4f" $leg_area]
    lappend lines [format "ebufn2_area_um2 = %.4f" $kit_area]
    lappend lines [format "leg_delay_area_ratio = %.4f" \
        [expr {double([dict get $worst leg]) * $leg_area / ([dict get $worst ebufn2_100ff] * $kit_area)}]]
    return $lines
}

# RUN
# Under signoff the deck's output is run.log in SIGNOFF_DIR. A path given reads
# another output, and --lef names the unit leg's LEF of another build.
proc tbuf3_vs_ebufn2::main {arguments} {
    variable root
    variable leg_lef
    set lef [file join $root $leg_lef]
    if {[lindex $arguments 0] eq "--lef"} {
        if {[llength $arguments] < 2} {
            puts stderr "usage: tclsh bench/tbuf3_vs_ebufn2.tcl \[--lef LEG_LEF\] \[LOG\]"
            exit 2
        }
        set lef [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set path [sim::post_log tbuf3_vs_ebufn2 $arguments]
    if {[catch {
        set readings [reading [sim::read_log $path] $path]
        report $readings {*}[areas $lef [kit_lef]]
    } lines]} {
        puts stderr "tbuf3_vs_ebufn2: [regsub {^sim: } $lines {}]"
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    tbuf3_vs_ebufn2::main $::argv
}
