namespace eval measure {}

# Each deck echoes one line a figure, "char CASE I J NAME VALUE", where I and
# J index the slew and the load. The reader takes nothing else from the log
# but its errors, and a run whose figures are not all there, once each and
# as numbers inside the grid, gives no table.

proc measure::fail {message} {
    return -code error -level 2 -errorcode {SHARD MEASURE} $message
}

proc measure::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs($value) < 1e30}]
}

# ngspice goes on after a failed measure, and the echo then prints whatever the
# name held before or nothing, so one failure voids the whole run.
proc measure::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|failed!|timestep too small|simulation\(s\) aborted|no such vector|unable to open|undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Returns a dict from {case i j name} to the value.
proc measure::parse {text source cases slews loads names} {
    set found [errors $text]
    if {[llength $found] > 0} {
        fail "$source: ngspice reported [llength $found] errors, the first '[lindex $found 0]'"
    }
    set readings {}
    foreach line [split $text \n] {
        if {![string match "char *" [string trimleft $line]]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            fail "$source: the line '[string trim $line]' is not 'char CASE I J NAME VALUE'"
        }
        lassign $words - case index_i index_j name value
        foreach {index count what} [list $case $cases case $index_i $slews slew $index_j $loads load] {
            if {![string is integer -strict $index] || $index < 0} {
                fail "$source: the $what index '$index' in '[string trim $line]' is not a count"
            }
            if {$index >= $count} {
                fail "$source: the $what index $index in '[string trim $line]' lies past the last of $count"
            }
        }
        if {$name ni $names} {
            fail "$source: '$name' in '[string trim $line]' is not one of $names"
        }
        if {![number $value]} {
            fail "$source: $name at $case $index_i $index_j is '$value', not a number"
        }
        set key [list $case $index_i $index_j $name]
        if {[dict exists $readings $key]} {
            fail "$source: $name at $case $index_i $index_j is printed twice"
        }
        dict set readings $key $value
    }
    set missing {}
    for {set case 0} {$case < $cases} {incr case} {
        for {set i 0} {$i < $slews} {incr i} {
            for {set j 0} {$j < $loads} {incr j} {
                foreach name $names {
                    if {![dict exists $readings [list $case $i $j $name]]} {
                        lappend missing "$name at $case $i $j"
                    }
                }
            }
        }
    }
    if {[llength $missing] > 0} {
        fail "$source: [llength $missing] figures are missing, the first [lindex $missing 0]"
    }
    return $readings
}

proc measure::read_file {path cases slews loads names} {
    if {![file isfile $path]} {
        fail "no ngspice output $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path $cases $slews $loads $names]
}

# GRIDS
# A grid is a list of rows, one a slew, each a list of values, one a load.
proc measure::grid {readings case name slews loads} {
    set rows {}
    for {set i 0} {$i < $slews} {incr i} {
        set row {}
        for {set j 0} {$j < $loads} {incr j} {
            lappend row [dict get $readings [list $case $i $j $name]]
        }
        lappend rows $row
    }
    return $rows
}

# Where several cases give one edge, each entry is the slowest case's, and its
# slew and energy go with its delay. Returns a dict of name and grid.
proc measure::slowest {readings cases slews loads names} {
    if {[llength $cases] == 0} {
        fail "no case gives this edge"
    }
    set chosen {}
    foreach name $names {
        dict set chosen $name {}
    }
    for {set i 0} {$i < $slews} {incr i} {
        set rows {}
        foreach name $names {
            dict set rows $name {}
        }
        for {set j 0} {$j < $loads} {incr j} {
            set worst [lindex $cases 0]
            foreach case [lrange $cases 1 end] {
                if {[dict get $readings [list $case $i $j [lindex $names 0]]]
                        > [dict get $readings [list $worst $i $j [lindex $names 0]]]} {
                    set worst $case
                }
            }
            foreach name $names {
                dict lappend rows $name [dict get $readings [list $worst $i $j $name]]
            }
        }
        foreach name $names {
            dict lappend chosen $name [dict get $rows $name]
        }
    }
    return $chosen
}

# A settled output lies within the share of the swing of the rail it went to.
proc measure::settled {readings cases slews loads edge supply share source {name {}}} {
    if {$name eq {}} {
        set name level_$edge
    }
    set target [expr {$edge eq "rise" ? $supply : 0.0}]
    foreach case $cases {
        for {set i 0} {$i < $slews} {incr i} {
            for {set j 0} {$j < $loads} {incr j} {
                set level [dict get $readings [list $case $i $j $name]]
                if {abs($level - $target) > $share * $supply} {
                    fail "$source: after the $edge at $case $i $j the output is at $level V, not within [expr {100 * $share}] % of $target V before the next edge"
                }
            }
        }
    }
}

# A pin's charge has settled when the part of it that still moves over the
# second half of its window is within the share of the whole.
proc measure::charge_settled {charge late share source} {
    foreach value [list $charge $late] {
        if {![number $value]} {
            fail "$source: the charge '$value' is not a number"
        }
    }
    if {abs($late) > $share * abs($charge)} {
        fail "$source: [format %.3g $late] C of [format %.3g $charge] C still moves over the second half of the window"
    }
}

# The worst output slew at the last load, against the largest input slew. Past
# it, the load where the worst slew reaches it, between the two grid loads
# around it, is the output's maximum capacitance.
proc measure::max_capacitance {transitions loads limit} {
    set worst {}
    for {set column_at 0} {$column_at < [llength $loads]} {incr column_at} {
        set highest {}
        foreach grid $transitions {
            foreach row $grid {
                set value [lindex $row $column_at]
                if {$highest eq {} || $value > $highest} {
                    set highest $value
                }
            }
        }
        lappend worst $highest
    }
    if {[lindex $worst end] <= $limit} {
        return [lindex $loads end]
    }
    set at [expr {[llength $loads] - 1}]
    while {$at > 0 && [lindex $worst $at-1] > $limit} {
        incr at -1
    }
    if {$at == 0} {
        fail "the output slew at the lightest load, [lindex $worst 0], already exceeds $limit"
    }
    set low_load [expr {double([lindex $loads $at-1])}]
    set high_load [lindex $loads $at]
    set low_slew [lindex $worst $at-1]
    set high_slew [lindex $worst $at]
    return [expr {$low_load + ($high_load - $low_load) * ($limit - $low_slew) / ($high_slew - $low_slew)}]
}
