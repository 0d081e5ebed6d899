set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char rc_check.tcl]
source [file join $root bench tbuf3_vs_ebufn2.tcl]

# The driver benches held once by hand at the typical corner. The unit leg and
# sg13g2_ebufn_2 of the 100 fF pair are held against 0.69 R C of their output
# devices, and the leg ratio against the weights of the parameter file.
namespace eval driver_check {
    variable root $::root

    # The hand figure over the bench's delay must lie from 0.5 to 1.0 on each
    # edge of both cells. The hand figure is the output stage alone, and the
    # bench's delay adds the input ramp and the predriver before the output
    # device turns on, so the hand figure does not exceed it. At 100 fF the
    # output stage is the larger part of the delay of both cells, so the hand
    # figure is at least half of it. The band is a factor of 2 wide, the widest
    # that still sends a doubled or halved delay outside from anywhere within.
    # The kit cell's PMOS stack has about 1.4 times the on-resistance of its
    # NMOS stack, which puts its edges swapped outside as well. The leg's two
    # devices differ by under a tenth, so a swap of its edges moves neither
    # this check nor the figure.
    variable lowest 0.5
    variable highest 1.0

    # The bench's load of the 100 fF pair, as bench/tbuf3_vs_ebufn2.sp has it.
    variable load 100e-15

    # The cells of that pair by their names in the deck, with the levels that
    # turn on the output device of each edge.
    variable cells {
        leg {
            cell shd_tbuf_leg
            rise {A 1 EN 1}
            fall {A 0 EN 1}
        }
        ebufn2_100ff {
            cell sg13g2_ebufn_2
            rise {A 1 TE_B 0}
            fall {A 0 TE_B 0}
        }
    }
    variable edges {rise fall}

    # Each side's current ratio over the weight ratio must lie from 0.85 to
    # 1.15, the row's 3.4 to 4.6 about the default weights' 4.
    variable weight_band {0.85 1.15}

    # The bench's driver and the two enables that it compares.
    variable driver shd_tbuf3
    variable heavy 2
    variable light 0

    variable cells_loaded 0
}

proc driver_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD DRIVER_CHECK} $message
}

# ON-RESISTANCE
# Two operating points of each extracted cell for each edge, by the decks of
# char/rc_check.tcl, at its corner. Returns a dict of the deck's cell names,
# each a dict of edges and ohms.
proc driver_check::resistances {netlists folder} {
    variable cells
    variable edges
    set resistances {}
    dict for {name entry} $cells {
        set cell [dict get $entry cell]
        set netlist [dict get $netlists $cell]
        set ports [char::netlist_ports $netlist $cell]
        foreach edge $edges {
            set run_folder [file join $folder rc $cell $edge]
            file delete -force $run_folder
            set deck [rc_check::deck $cell $ports [dict get $entry $edge] Z $edge]
            set result [sim::simulate $run_folder $deck $rc_check::corner $rc_check::temperature \
                [list $netlist] $rc_check::supply]
            set figures [sim::figures $result {current_full current_half}]
            dict set resistances $name $edge [select_check::resistance $rc_check::supply \
                [dict get $figures current_full] [dict get $figures current_half]]
        }
    }
    return $resistances
}

# DELAY HOLD
# Each edge's hand delay against the bench's, and the hand delay x area ratio
# beside the bench's figure, each cell at its own worse edge. Readings are the
# bench's post reader's, in ps.
proc driver_check::hold_delays {readings resistances leg_area kit_area} {
    variable cells
    variable edges
    variable load
    variable lowest
    variable highest
    set agreed 1
    set lines {}
    set hand_worst {}
    dict for {name entry} $cells {
        set worst {}
        foreach edge $edges {
            if {![dict exists $resistances $name $edge]} {
                fail "no on-resistance of $name at its $edge edge"
            }
            set resistance [dict get $resistances $name $edge]
            if {![string is double -strict $resistance] || $resistance <= 0} {
                fail "an on-resistance of '$resistance' ohm of $name at its $edge edge cannot be used"
            }
            set hand [expr {[select_check::hand $resistance $load] * 1e12}]
            set bench [dict get $readings $name delay $edge]
            set ratio [expr {$hand / double($bench)}]
            lappend lines [format "%s %s: on-resistance %.0f ohm, hand %.1f ps on %.0f fF, bench %.1f ps, hand over bench %.3f" \
                [dict get $entry cell] $edge $resistance $hand [expr {$load * 1e15}] $bench $ratio]
            if {![char::within $ratio [list $lowest $highest]]} {
                set agreed 0
            }
            if {$worst eq {} || $hand > $worst} {
                set worst $hand
            }
        }
        dict set hand_worst $name $worst
    }

    set bench_leg [lindex [tbuf3_vs_ebufn2::worse $readings leg] 0]
    set bench_kit [lindex [tbuf3_vs_ebufn2::worse $readings ebufn2_100ff] 0]
    set hand_figure [expr {[dict get $hand_worst leg] * $leg_area / ([dict get $hand_worst ebufn2_100ff] * $kit_area)}]
    set bench_figure [expr {double($bench_leg) * $leg_area / ($bench_kit * $kit_area)}]
    lappend lines [format "hand_delay_area_ratio = %.4f" $hand_figure]
    lappend lines [format "bench_delay_area_ratio = %.4f" $bench_figure]
    return [list $agreed $lines]
}

# LEG RATIO
# The deck prints leg2_to_leg0 once for each side, pull-up first, so the name
# is taken twice here where every other name is taken once.
proc driver_check::ratio_reading {text {source output}} {
    set failed [sim::failed_measures $text]
    if {[llength $failed] > 0} {
        fail "the measure [join $failed {, }] failed in $source"
    }
    set ratios {}
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+)[ \t]*=[ \t]*(\S*)} $text] {
        if {![sim::number $value]} {
            fail "figure $name in $source is '$value', not a number"
        }
        if {$name eq "leg2_to_leg0"} {
            lappend ratios $value
            continue
        }
        if {[dict exists $figures $name]} {
            fail "figure $name is printed twice in $source"
        }
        dict set figures $name $value
    }
    if {[llength $ratios] != 2} {
        fail "$source gives leg2_to_leg0 [llength $ratios] times, not once for each side"
    }
    set reading [dict create up [lindex $ratios 0] down [lindex $ratios 1]]
    foreach name {up_leg2_ua up_leg0_ua down_leg2_ua down_leg0_ua} {
        if {![dict exists $figures $name]} {
            fail "no figure $name in $source"
        }
        if {[dict get $figures $name] <= 0} {
            fail "$name is [dict get $figures $name] in $source, so a leg drove the wrong way"
        }
        dict set reading $name [dict get $figures $name]
    }
    return $reading
}

# The weight of EN[2] over that of EN[0]. The registry names the driver and
# its enables for the parameter file, and EN[i] turns on the leg of the i-th
# weight, as gen/cells/shd_tbuf.tcl places them.
proc driver_check::weight_ratio {config_path} {
    variable driver
    variable heavy
    variable light
    variable cells_loaded
    if {[catch {config::load $config_path} config]} {
        fail $config
    }
    if {!$cells_loaded} {
        registry::load_cells
        set cells_loaded 1
    }
    set found {}
    foreach cell [registry::cells $config] {
        if {[dict get $cell family] eq "shd_tbuf"} {
            set found $cell
        }
    }
    if {$found eq {} || [dict get $found name] ne $driver} {
        fail "$config_path does not make $driver, the driver that bench/leg_ratio.sp holds"
    }
    set ports [lmap port [dict get $found ports] {dict get $port name}]
    foreach index [list $heavy $light] {
        if {"EN\[$index\]" ni $ports} {
            fail "$driver of $config_path has no EN\[$index\]"
        }
    }
    set weights [dict get $config leg_weights]
    return [expr {double([lindex $weights $heavy]) / [lindex $weights $light]}]
}

proc driver_check::hold_ratio {reading weight_ratio} {
    variable weight_band
    if {![string is double -strict $weight_ratio] || $weight_ratio <= 0} {
        fail "a weight ratio of '$weight_ratio' cannot be compared"
    }
    set agreed 1
    set lines [list [format "weight_ratio = %.4f" $weight_ratio]]
    foreach side {up down} {
        set ratio [expr {double([dict get $reading $side]) / $weight_ratio}]
        lappend lines [format "%s side: %.1f against %.1f uA, leg2_to_leg0 %s, over the weights %.4f" \
            [dict get {up pull-up down pull-down} $side] [dict get $reading ${side}_leg2_ua] \
            [dict get $reading ${side}_leg0_ua] [dict get $reading $side] $ratio]
        if {![char::within $ratio $weight_band]} {
            set agreed 0
        }
    }
    return [list $agreed $lines]
}

# RUN
# Both benches' decks at the typical corner on the given netlists, read by the
# readers that signoff's runs go through.
proc driver_check::run {extracted kit_netlist config_path folder} {
    variable root
    set netlists [dict create \
        shd_tbuf3 [file join $extracted shd_tbuf3.spice] \
        shd_tbuf_leg [file join $extracted shd_tbuf_leg.spice] \
        sg13g2_ebufn_2 $kit_netlist]
    dict for {cell path} $netlists {
        if {![file isfile $path]} {
            fail "no extracted netlist $path of $cell"
        }
    }
    set corner $rc_check::corner
    set temperature $rc_check::temperature
    set supply $rc_check::supply

    # DELAYS
    set bench_folder [file join $folder tbuf3_vs_ebufn2]
    file delete -force $bench_folder
    set text [char::read_text [file join $root bench tbuf3_vs_ebufn2.sp] deck]
    set result [sim::simulate $bench_folder $text $corner $temperature [dict values $netlists] $supply]
    sim::figures $result
    set log [file join $bench_folder run.out]
    set readings [tbuf3_vs_ebufn2::reading [sim::read_log $log] $log]
    lassign [tbuf3_vs_ebufn2::areas [file join $root $tbuf3_vs_ebufn2::leg_lef] [tbuf3_vs_ebufn2::kit_lef]] \
        leg_area kit_area
    lassign [hold_delays $readings [resistances $netlists $folder] $leg_area $kit_area] delays_agreed lines

    # CURRENTS
    # The deck prints one name twice, which sim::run_all's reader refuses, so
    # the output is read here.
    set ratio_folder [file join $folder leg_ratio]
    file delete -force $ratio_folder
    set text [char::read_text [file join $root bench leg_ratio.sp] deck]
    sim::prepare $ratio_folder [sim::deck $text $corner $temperature [list [dict get $netlists shd_tbuf3]] $supply]
    set result [dict get [sim::run_all [dict create run $ratio_folder] 1 0] run]
    set log [file join $ratio_folder run.out]
    if {[dict get $result code] ne "0"} {
        fail "ngspice failed with [dict get $result code] in $ratio_folder, see $log"
    }
    set reading [ratio_reading [sim::read_log $log] $log]
    lassign [hold_ratio $reading [weight_ratio $config_path]] ratio_agreed ratio_lines
    return [list [expr {$delays_agreed && $ratio_agreed}] [concat $lines $ratio_lines]]
}

proc driver_check::main {arguments} {
    variable root
    variable lowest
    variable highest
    variable weight_band
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh bench/driver_check.tcl EXTRACTED_FOLDER KIT_NETLIST CONFIG"
        exit 2
    }
    lassign $arguments extracted kit_netlist config_path
    if {[catch {run $extracted $kit_netlist $config_path [file join $root build driver_check]} result]} {
        puts stderr "driver_check: [regsub {^sim: } $result {}]"
        exit 1
    }
    sim::finish_check driver_check $result \
        "a hand delay over the bench's lies outside $lowest to $highest, or a leg ratio over the weights outside [join $weight_band { to }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    driver_check::main $::argv
}
