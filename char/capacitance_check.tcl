set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

# Two holds on the Liberty pin capacitances. Each pin's rise and fall figures
# must agree, since a gate or a released drain gives back on its fall the
# charge it took on its rise. The released outputs, whose capacitance signoff
# does not simulate again, are held against their small-signal admittance, a
# second method beside the characteriser's charge over the swing.
namespace eval capacitance_check {
    variable root $::root

    # The larger of a pin's rise and fall figures over the smaller.
    variable spread_limit 1.05

    # A released output's capacitance, rise and fall figures over its
    # admittance.
    variable band {0.95 1.05}

    # At 10 MHz a released output is a plain capacitance. The mean of the
    # admittance at the middle of each of ten equal steps of the swing stands
    # for the charge over the swing.
    variable frequency 10e6
    variable steps 10

    # Released outputs, with the enables held low and the data input taken
    # at each level.
    variable released {
        shd_tbuf_leg {output Z data A enables {EN}}
        shd_tbuf3    {output Z data A enables {EN[0] EN[1] EN[2]}}
    }
}

proc capacitance_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD CAPACITANCE_CHECK} $message
}

# SPREAD
# The larger over the smaller, whichever edge is larger.
proc capacitance_check::spread {rise fall} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "'$value' is not a positive capacitance"
        }
    }
    return [expr {max($rise, $fall) / min($rise, $fall)}]
}

# Every pin with an input direction or a capacitance of its own. Returns the
# count, the misses' lines and the widest pin's line.
proc capacitance_check::spreads {library corner farad} {
    variable spread_limit
    set count 0
    set misses {}
    set widest {}
    set widest_spread 0
    foreach cell [liberty::children $library cell] {
        set cell_name [lindex [dict get $cell names] 0]
        foreach pin [liberty::pins $cell] {
            set pin_name [lindex [dict get $pin names] 0]
            if {[liberty::attribute $pin direction none] ne "input"
                    && ![dict exists $pin attributes capacitance]} {
                continue
            }
            set figures {}
            foreach key {rise_capacitance fall_capacitance} {
                if {![dict exists $pin attributes $key]} {
                    fail "$corner: $cell_name $pin_name has no $key"
                }
                lappend figures [liberty::attribute $pin $key]
            }
            if {[catch {spread {*}$figures} ratio]} {
                fail "$corner: $cell_name $pin_name: $ratio"
            }
            lassign $figures rise fall
            set line [format "%s %s: rise %.2f fF, fall %.2f fF, %.4f apart" $cell_name $pin_name \
                [expr {$rise * $farad * 1e15}] [expr {$fall * $farad * 1e15}] $ratio]
            incr count
            if {$ratio > $spread_limit} {
                lappend misses $line
            }
            if {$ratio > $widest_spread} {
                set widest_spread $ratio
                set widest $line
            }
        }
    }
    if {$count == 0} {
        fail "$corner: no pin has a capacitance"
    }
    return [list $count $misses $widest]
}

# ADMITTANCE
# The output is driven by a source at each bias point, and its current at
# 10 MHz gives the capacitance. The admittance of a capacitance leads the
# voltage, so its current into the cell is -i(vout) with a positive imaginary
# part.
proc capacitance_check::admittance_deck {cell ports setting supply} {
    variable frequency
    variable steps
    set output [dict get $setting output]
    set nodes {}
    foreach port $ports {
        if {$port eq $output} {
            lappend nodes out
        } elseif {$port eq [dict get $setting data]} {
            lappend nodes data
        } elseif {$port in [dict get $setting enables]} {
            lappend nodes vss
        } elseif {$port in {VDD VSS}} {
            lappend nodes [string tolower $port]
        } else {
            fail "$cell has a port $port that the admittance deck does not set"
        }
    }
    set lines [list "admittance of $cell $output, every enable off" "vvdd vdd 0 $supply" "vvss vss 0 0" \
        "vdata data 0 0" "vout out 0 dc 0 ac 1" "xdut [join $nodes] $cell" ".control" "set num_threads=1"]
    set at 0
    foreach level {0 1} {
        lappend lines "alter vdata dc = [expr {$level * $supply}]"
        for {set step 0} {$step < $steps} {incr step} {
            lappend lines "alter vout dc = [expr {($step + 0.5) / $steps * $supply}]" \
                "ac lin 1 $frequency $frequency" \
                "let capacitance_$at = -imag(i(vout)) / (2 * pi * $frequency)" \
                "echo \"capacitance_$at = \$&capacitance_$at\"" "destroy all"
            incr at
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Writes the deck of one released output at one corner into its folder.
proc capacitance_check::prepare {cell setting corner extracted folder} {
    set setting_of [dict get $char::corners $corner]
    set supply [dict get $setting_of supply]
    set netlist [file join $extracted $cell.spice]
    set ports [char::netlist_ports $netlist $cell]
    sim::prepare $folder [sim::deck [admittance_deck $cell $ports $setting $supply] \
        [dict get $setting_of process] [dict get $setting_of temperature] [list $netlist] $supply]
}

# The mean capacitance of a run, every bias point and data level alike.
proc capacitance_check::admittance {result label} {
    variable steps
    set names {}
    for {set at 0} {$at < 2 * $steps} {incr at} {
        lappend names capacitance_$at
    }
    set figures [sim::figures $result $names]
    set values [lmap name $names {dict get $figures $name}]
    foreach value $values {
        if {$value <= 0} {
            fail "$label: the admittance gives $value F, not a capacitance"
        }
    }
    return [char::mean $values]
}

# RUN
proc capacitance_check::run {lib_folder extracted folder} {
    variable released
    variable band
    variable spread_limit
    set libraries {}
    set runs {}
    foreach corner [dict keys $char::corners] {
        dict set libraries $corner [liberty::read_file [file join $lib_folder shd_$corner.lib]]
        dict for {cell setting} $released {
            set run_folder [file join $folder $corner $cell]
            prepare $cell $setting $corner $extracted $run_folder
            dict set runs "$corner $cell" $run_folder
        }
    }
    set results [sim::run_all $runs]

    set agreed 1
    set lines {}
    dict for {corner library} $libraries {
        set farad [char::scale [liberty::attribute $library capacitive_load_unit]]

        lassign [spreads $library $corner $farad] count misses widest
        lappend lines [format "%s: %d of %d pins have rise and fall within %.2f, the widest %s" \
            $corner [expr {$count - [llength $misses]}] $count $spread_limit $widest]
        foreach miss $misses {
            lappend lines "$corner past $spread_limit: $miss"
            set agreed 0
        }

        dict for {cell setting} $released {
            set output [dict get $setting output]
            set pin [liberty::pin [liberty::cell $library $cell] $output]
            set measured [admittance [dict get $results "$corner $cell"] "$corner $cell $output"]
            set parts {}
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set value [liberty::attribute $pin $key]
                if {![string is double -strict $value]} {
                    fail "$corner: $cell $output $key is '$value', not a number"
                }
                set ratio [expr {$value * $farad / $measured}]
                lappend parts [format "%s %.2f fF (%.4f)" $key [expr {$value * $farad * 1e15}] $ratio]
                if {![char::within $ratio $band]} {
                    set agreed 0
                }
            }
            lappend lines [format "%s %s %s released: admittance %.2f fF, %s" $corner $cell $output \
                [expr {$measured * 1e15}] [join $parts {, }]]
        }
    }
    return [list $agreed $lines]
}

proc capacitance_check::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh char/capacitance_check.tcl LIB_FOLDER EXTRACTED"
        exit 2
    }
    set folder [file join $root build capacitance_check]
    file delete -force $folder
    if {[catch {run {*}$arguments $folder} result]} {
        puts stderr "capacitance_check: [regsub {^sim: } $result {}]"
        exit 1
    }
    sim::finish_check capacitance_check $result \
        "a pin's rise and fall differ by more than 5 %, or a released output's figure lies outside 0.95 to 1.05 of its admittance"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    capacitance_check::main $::argv
}
