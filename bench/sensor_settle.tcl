set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]

namespace eval sensor_settle {
    # Each sensor cell and the prefix of its figures in the deck's output.
    variable sensors {
        shd_psens_f psens_f
        shd_psens_s psens_s
        shd_nsens_f nsens_f
        shd_nsens_s nsens_s
    }

    # The figures that the deck prints for each sensor.
    variable quantities {settle_ns flag_left node_settle_ns on_current_ua off_current_na}

    # The figures picked as the worst over the four sensors, each the greatest.
    variable worst_of {settle_ns on_current_ua off_current_na}
}

proc sensor_settle::fail {message} {
    return -code error -level 2 -errorcode {SHARD SENSOR_SETTLE} $message
}

# READING
# Returns a dict of sensor cells, each a dict of its figures.
proc sensor_settle::reading {text {source output}} {
    variable sensors
    variable quantities

    if {[catch {sim::post_figures $text $source} figures]} {
        fail [regsub {^sim: } $figures {}]
    }

    set readings {}
    set missing {}
    dict for {cell prefix} $sensors {
        set present 0
        foreach quantity $quantities {
            if {[dict exists $figures ${prefix}_$quantity]} {
                set present 1
            }
        }
        if {!$present} {
            lappend missing $cell
            continue
        }
        set figures_of_cell {}
        foreach quantity $quantities {
            set name ${prefix}_$quantity
            if {![dict exists $figures $name]} {
                fail "no figure $name in $source"
            }
            dict set figures_of_cell $quantity [dict get $figures $name]
        }
        dict set readings $cell [check $cell $figures_of_cell]
    }
    if {[llength $missing] > 0} {
        fail "no figures of [join $missing {, }] in $source"
    }
    return $readings
}

# CHECKS
# A flag that stayed within its band settles at exactly 0, and one that left it
# took time to come back. Any other pairing means the deck's search went wrong.
proc sensor_settle::check {cell figures} {
    dict for {quantity value} $figures {
        if {![sim::number $value]} {
            fail "$cell has $quantity '$value', not a number"
        }
    }
    set settle [dict get $figures settle_ns]
    set left [dict get $figures flag_left]
    if {$left ni {0 1}} {
        fail "$cell has flag_left $left, neither 0 nor 1"
    }
    if {$settle < 0} {
        fail "$cell settles in $settle ns, before RST rose"
    }
    if {$left == 0 && $settle != 0} {
        fail "$cell has a flag that stayed within its band and a settle of $settle ns"
    }
    if {$left == 1 && $settle == 0} {
        fail "$cell has a flag that left its band and a settle of 0 ns"
    }

    # The node starts parked at VSS, so a sensor that turned on takes time to settle it.
    if {[dict get $figures node_settle_ns] <= 0} {
        fail "$cell settles its node in [dict get $figures node_settle_ns] ns, so the node never moved"
    }
    foreach quantity {on_current_ua off_current_na} {
        if {[dict get $figures $quantity] <= 0} {
            fail "$cell draws [dict get $figures $quantity] from its supply as $quantity, not a current into the sensor"
        }
    }
    return $figures
}

# WORST
# The greatest value of a figure over the sensors and the sensor that gave it.
# The first sensor in the deck's order wins a tie.
proc sensor_settle::worst {readings quantity} {
    set worst {}
    set where {}
    dict for {cell figures} $readings {
        set value [dict get $figures $quantity]
        if {$where eq {} || $value > $worst} {
            set worst $value
            set where $cell
        }
    }
    if {$where eq {}} {
        fail "no sensor to pick $quantity from"
    }
    return [list $worst $where]
}

proc sensor_settle::report {readings} {
    variable worst_of
    set lines {}
    foreach quantity $worst_of {
        lassign [worst $readings $quantity] value cell
        lappend lines "$quantity = $value from $cell"
    }
    set stayed {}
    dict for {cell figures} $readings {
        if {[dict get $figures flag_left] == 0} {
            lappend stayed $cell
        }
    }
    if {[llength $stayed] > 0} {
        lappend lines "flag never left its rail, settle 0 ns: [join $stayed {, }]"
    }
    return $lines
}

# RUN
# Under signoff the deck's output is run.log in SIGNOFF_DIR. A path given reads
# another output, such as run.out of gen/sim.tcl.
proc sensor_settle::main {arguments} {
    set path [sim::post_log sensor_settle $arguments]
    if {[catch {report [reading [sim::read_log $path] $path]} lines]} {
        puts stderr "sensor_settle: [regsub {^sim: } $lines {}]"
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sensor_settle::main $::argv
}
