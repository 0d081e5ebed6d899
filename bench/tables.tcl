namespace eval tables {
    variable here [file dirname [file normalize [info script]]]
    variable temperatures {-40 27 125}
    variable codes {1 2 3 4 5 6 7}
    variable edges {rise fall}
    variable flags {PF PS NF NS}
    variable device_states {FAST TYPICAL SLOW}
    variable driver_columns {corner temp code rise_ns fall_ns}
    variable flag_columns {corner temp PF PS NF NS}

    # PMOS state first, NMOS state second. In cornerMOSlv sf is a slow NMOS
    # with a fast PMOS, and fs a fast NMOS with a slow PMOS.
    variable corner_states {ff FAST_FAST sf FAST_SLOW tt TYPICAL_TYPICAL fs SLOW_FAST ss SLOW_SLOW}

    # Slews carry four significant digits, so two errors or ratios closer than
    # this are the same figure rounded two ways, and count as a tie.
    variable tie 1e-9
}
source [file join [file dirname $tables::here] gen sim.tcl]

proc tables::fail {message} {
    return -code error -level 2 -errorcode {SHARD TABLE} $message
}

# The input as messages name it, relative to the repository when it lies inside.
proc tables::name {path} {
    variable here
    set full [file split [file normalize $path]]
    set base [file split [file dirname $here]]
    if {[lrange $full 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $full [llength $base] end]]
    }
    return [file normalize $path]
}

proc tables::point {corner temperature} {
    return ${corner}_[string map {- m} $temperature]C
}

# READING
proc tables::read_text {path} {
    if {[file isdirectory $path]} {
        fail "$path: is a folder, not a table"
    }
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        fail "$path: cannot read: $message"
    }
    return $text
}

# Returns one {line fields} pair per data row, each fields a dict by column.
# Every column must be named once, and no other column may be named.
proc tables::read_csv {path columns} {
    set text [read_text $path]
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]

        if {$header eq {}} {
            foreach column $fields {
                if {$column ni $columns} {
                    fail "$path: line $number: unknown column '$column'"
                }
                if {$column in $header} {
                    fail "$path: line $number: column '$column' is named twice"
                }
                lappend header $column
            }
            foreach column $columns {
                if {$column ni $header} {
                    fail "$path: line $number: no column '$column'"
                }
            }
            continue
        }

        if {[llength $fields] != [llength $header]} {
            fail "$path: line $number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        lappend rows [list $number $row]
    }
    if {$header eq {}} {
        fail "$path: no header line"
    }
    return $rows
}

proc tables::check_point {path number row} {
    variable temperatures
    set corner [dict get $row corner]
    set temperature [dict get $row temp]
    if {$corner ni $sim::corners} {
        fail "$path: line $number: corner '$corner' is not one of $sim::corners"
    }
    if {$temperature ni $temperatures} {
        fail "$path: line $number: temp '$temperature' is not one of $temperatures"
    }
}

# Returns a dict by corner, temperature and code of {rise ns fall ns}.
proc tables::read_driver {path} {
    variable temperatures
    variable codes
    variable driver_columns
    set driver {}
    set lines {}
    foreach entry [read_csv $path $driver_columns] {
        lassign $entry number row
        check_point $path $number $row
        set corner [dict get $row corner]
        set temperature [dict get $row temp]
        set code [dict get $row code]
        if {$code ni $codes} {
            fail "$path: line $number: code '$code' is not one of $codes"
        }
        foreach column {rise_ns fall_ns} {
            set value [dict get $row $column]
            if {![sim::number $value] || $value <= 0} {
                fail "$path: line $number: $column '$value' is not a positive number"
            }
        }
        set key [list $corner $temperature $code]
        if {[dict exists $lines $key]} {
            fail "$path: line $number: a second row for $corner at $temperature C, code $code (the first is line [dict get $lines $key])"
        }
        dict set lines $key $number
        dict set driver $corner $temperature $code \
            [dict create rise [dict get $row rise_ns] fall [dict get $row fall_ns]]
    }
    foreach corner $sim::corners {
        foreach temperature $temperatures {
            foreach code $codes {
                if {![dict exists $driver $corner $temperature $code]} {
                    fail "$path: no row for $corner at $temperature C, code $code"
                }
            }
        }
    }
    return $driver
}

# Returns a dict by corner and temperature of the four flag levels.
proc tables::read_flag_table {path} {
    variable temperatures
    variable flags
    variable flag_columns
    set table {}
    set lines {}
    foreach entry [read_csv $path $flag_columns] {
        lassign $entry number row
        check_point $path $number $row
        set corner [dict get $row corner]
        set temperature [dict get $row temp]
        foreach flag $flags {
            set level [dict get $row $flag]
            if {$level ni {0 1}} {
                fail "$path: line $number: $flag is '$level', not 0 or 1"
            }
        }
        set key [list $corner $temperature]
        if {[dict exists $lines $key]} {
            fail "$path: line $number: a second row for $corner at $temperature C (the first is line [dict get $lines $key])"
        }
        dict set lines $key $number
        dict set table $corner $temperature [dict filter $row key {*}$flags]
    }
    foreach corner $sim::corners {
        foreach temperature $temperatures {
            if {![dict exists $table $corner $temperature]} {
                fail "$path: no row for $corner at $temperature C"
            }
        }
    }
    return $table
}

# Returns a dict by name of {width value line}. Only blank lines, // comments
# and `define lines with a sized binary, decimal or hexadecimal value are read.
proc tables::read_defines {path} {
    set defines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string range $line 0 1] eq "//"} {
            continue
        }
        if {![regexp {^`define[ \t]+([A-Za-z_][A-Za-z0-9_]*)[ \t]+([1-9][0-9]*)'([bdh])([0-9a-fA-F]+)$} \
                $line -> name width base digits]} {
            fail "$path: line $number: cannot parse '$line', expected `define NAME and a sized value"
        }
        set pattern [dict get {b {^[01]+$} d {^[0-9]+$} h {^[0-9a-fA-F]+$}} $base]
        if {![regexp $pattern $digits]} {
            fail "$path: line $number: '$digits' is not a number of base '$base'"
        }
        set value [scan $digits [dict get {b %b d %d h %x} $base]]
        if {$value >= (1 << $width)} {
            fail "$path: line $number: $name is $value, which does not fit in $width bits"
        }
        if {[dict exists $defines $name]} {
            fail "$path: line $number: $name is defined twice (first on line [lindex [dict get $defines $name] 2])"
        }
        dict set defines $name [list $width $value $number]
    }
    return $defines
}

# Every name must be known, and every needed name given with its width.
proc tables::check_defines {path defines widths} {
    dict for {name entry} $defines {
        if {![dict exists $widths $name]} {
            fail "$path: line [lindex $entry 2]: unknown `define $name"
        }
    }
    dict for {name width} $widths {
        if {![dict exists $defines $name]} {
            fail "$path: no `define $name"
        }
        lassign [dict get $defines $name] given value number
        if {$given != $width} {
            fail "$path: line $number: $name has $given bits, not $width"
        }
    }
}

# Returns a dict by flag of the level it has when asserted.
proc tables::read_senses {path} {
    variable flags
    set defines [read_defines $path]
    set widths {}
    foreach flag $flags {
        dict set widths SHD_${flag}_ASSERTED 1
    }
    check_defines $path $defines $widths
    set senses {}
    foreach flag $flags {
        dict set senses $flag [lindex [dict get $defines SHD_${flag}_ASSERTED] 1]
    }
    return $senses
}

# Returns {nominal {rise P fall N} rows {STATE {rise P fall N} ...}}, where
# the rise code is the Pcode and the fall code the Ncode.
proc tables::read_codes {path} {
    variable device_states
    set defines [read_defines $path]
    set widths {}
    foreach state $device_states {
        dict set widths SHD_STATE_$state 2
    }
    dict set widths SHD_NOMINAL_PCODE 3
    dict set widths SHD_NOMINAL_NCODE 3
    foreach state [all_states] {
        dict set widths SHD_PCODE_$state 3
        dict set widths SHD_NCODE_$state 3
    }

    # A missing row is named by its state, since that is what the encoder lacks.
    foreach state [all_states] {
        foreach name [list SHD_PCODE_$state SHD_NCODE_$state] {
            if {![dict exists $defines $name]} {
                fail "$path: state $state has no code, there is no `define $name"
            }
        }
    }
    check_defines $path $defines $widths

    set values [lmap state $device_states {lindex [dict get $defines SHD_STATE_$state] 1}]
    if {[llength [lsort -unique $values]] != [llength $values]} {
        fail "$path: SHD_STATE_FAST, SHD_STATE_TYPICAL and SHD_STATE_SLOW are not three values ($values)"
    }

    # Code 0 turns every leg off and has no slews in the driver table.
    dict for {name entry} $defines {
        lassign $entry width value number
        if {[regexp {^SHD_(NOMINAL_)?[PN]CODE} $name] && $value == 0} {
            fail "$path: line $number: $name is 0, a code that turns every leg off"
        }
    }

    set codes [dict create nominal [dict create \
        rise [lindex [dict get $defines SHD_NOMINAL_PCODE] 1] \
        fall [lindex [dict get $defines SHD_NOMINAL_NCODE] 1]]]
    foreach state [all_states] {
        dict set codes rows $state [dict create \
            rise [lindex [dict get $defines SHD_PCODE_$state] 1] \
            fall [lindex [dict get $defines SHD_NCODE_$state] 1]]
    }
    return $codes
}

# STATES
proc tables::all_states {} {
    variable device_states
    set states {}
    foreach pmos $device_states {
        foreach nmos $device_states {
            lappend states ${pmos}_$nmos
        }
    }
    return $states
}

# A contradictory pair, both flags asserted, reads as typical.
proc tables::device_state {fast slow} {
    if {$fast && !$slow} {
        return FAST
    }
    if {$slow && !$fast} {
        return SLOW
    }
    return TYPICAL
}

proc tables::state {levels senses} {
    foreach flag {PF PS NF NS} {
        set asserted($flag) [expr {[dict get $levels $flag] == [dict get $senses $flag]}]
    }
    return [device_state $asserted(PF) $asserted(PS)]_[device_state $asserted(NF) $asserted(NS)]
}

proc tables::corner_state {corner} {
    variable corner_states
    return [dict get $corner_states $corner]
}

# Returns a dict by corner and latch temperature of the decoded state.
proc tables::latched_states {table senses} {
    variable temperatures
    set states {}
    foreach corner $sim::corners {
        foreach temperature $temperatures {
            dict set states $corner $temperature [state [dict get $table $corner $temperature] $senses]
        }
    }
    return $states
}

# A perfect sensor names every point as its own corner.
proc tables::perfect_states {} {
    variable temperatures
    set states {}
    foreach corner $sim::corners {
        foreach temperature $temperatures {
            dict set states $corner $temperature [corner_state $corner]
        }
    }
    return $states
}

# The flag levels of a perfect sensor, as a flag table gives them.
proc tables::perfect_table {senses} {
    variable temperatures
    set table {}
    foreach corner $sim::corners {
        lassign [split [corner_state $corner] _] pmos nmos
        set asserted [dict create PF [expr {$pmos eq "FAST"}] PS [expr {$pmos eq "SLOW"}] \
            NF [expr {$nmos eq "FAST"}] NS [expr {$nmos eq "SLOW"}]]
        set levels {}
        dict for {flag on} $asserted {
            set sense [dict get $senses $flag]
            dict set levels $flag [expr {$on ? $sense : 1 - $sense}]
        }
        foreach temperature $temperatures {
            dict set table $corner $temperature $levels
        }
    }
    return $table
}

# SPREAD
proc tables::slew {driver corner temperature code edge} {
    if {![dict exists $driver $corner $temperature $code]} {
        fail "no slew for $corner at $temperature C, code $code"
    }
    return [dict get $driver $corner $temperature $code $edge]
}

# The middle value of an odd count, the mean of the two middle values of an
# even count.
proc tables::median {values} {
    set count [llength $values]
    if {$count == 0} {
        fail "no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc tables::spread {values} {
    set median [median $values]
    if {$median <= 0} {
        fail "median slew $median is not positive"
    }
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / $median}]
}

# The fixed case holds the nominal code at the fifteen points. The latched
# case reads each point's code at all three operating temperatures, since the
# chip keeps its code while it heats or cools, which gives 45 slews an edge.
proc tables::edge_figures {driver codes states edge} {
    variable temperatures
    set nominal [dict get $codes nominal $edge]
    set fixed {}
    set latched {}
    foreach corner $sim::corners {
        foreach temperature $temperatures {
            lappend fixed [slew $driver $corner $temperature $nominal $edge]
        }
        foreach latch $temperatures {
            set state [dict get $states $corner $latch]
            if {![dict exists $codes rows $state]} {
                fail "[point $corner $latch] latched $state, which has no code"
            }
            set code [dict get $codes rows $state $edge]
            foreach temperature $temperatures {
                lappend latched [slew $driver $corner $temperature $code $edge]
            }
        }
    }
    set fixed_spread [spread $fixed]
    if {$fixed_spread == 0} {
        fail "the fixed $edge spread of code $nominal is zero, so no ratio can be taken"
    }
    set latched_spread [spread $latched]
    return [dict create fixed $fixed_spread latched $latched_spread \
        ratio [expr {$latched_spread / $fixed_spread}]]
}

proc tables::figures {driver codes states} {
    set figures {}
    foreach edge {rise fall} {
        set edge_figures [edge_figures $driver $codes $states $edge]
        dict set figures ${edge}_fixed_spread [dict get $edge_figures fixed]
        dict set figures ${edge}_latched_spread [dict get $edge_figures latched]
        dict set figures ${edge}_ratio [dict get $edge_figures ratio]
    }
    dict set figures worst_ratio [worse [dict get $figures rise_ratio] [dict get $figures fall_ratio]]
    return $figures
}

proc tables::worse {rise fall} {
    return [expr {max($rise, $fall)}]
}

# CODE TABLE
# A model corner's row uses that corner alone. Another row takes, for its
# Pcode, the corners that share its PMOS state, and for its Ncode those that
# share its NMOS state. With reach, such a row also takes the model corners
# that a one-step misread of that device lands on it, so that the misread
# gets a code between its own and the row's.
proc tables::row_corners {state edge {reach 0}} {
    variable corner_states
    variable device_states
    foreach {corner own} $corner_states {
        if {$own eq $state} {
            return [list $corner]
        }
    }
    set side [expr {$edge eq "rise" ? 0 : 1}]
    set other [expr {1 - $side}]
    set parts [split $state _]
    set corners {}
    foreach {corner own} $corner_states {
        set own_parts [split $own _]
        if {[lindex $own_parts $side] eq [lindex $parts $side]} {
            lappend corners $corner
            continue
        }
        set step [expr {abs([lsearch $device_states [lindex $own_parts $side]] -
            [lsearch $device_states [lindex $parts $side]])}]
        if {$reach && $step == 1 && [lindex $own_parts $other] eq [lindex $parts $other]} {
            lappend corners $corner
        }
    }
    return $corners
}

# The code whose slews over the corners and the three temperatures stay
# closest to the target, by the largest |ln(slew / target)|. Codes are tried
# from 1 up and a tie keeps the later, larger code.
proc tables::best_code {driver corners edge target} {
    variable temperatures
    variable codes
    variable tie
    set best {}
    foreach code $codes {
        set error 0.0
        foreach corner $corners {
            foreach temperature $temperatures {
                set error [expr {max($error, abs(log([slew $driver $corner $temperature $code $edge] / $target)))}]
            }
        }
        if {$best eq {} || $error <= $best_error + $tie} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# The target of an edge is the nominal code's slew at tt and 27 C.
proc tables::code_table {driver nominal {reach 0}} {
    set codes [dict create nominal $nominal]
    foreach state [all_states] {
        foreach edge {rise fall} {
            set target [slew $driver tt 27 [dict get $nominal $edge] $edge]
            dict set codes rows $state $edge [best_code $driver [row_corners $state $edge $reach] $edge $target]
        }
    }
    return $codes
}

# Every code is tried as the nominal one, and each edge keeps the code whose
# table gives the lowest ratio with a perfect sensor, ties to the larger code.
# Returns a dict by edge of {code C ratio R tried {code ratio ...}}.
proc tables::choose_nominal {driver} {
    variable codes
    variable tie
    set chosen {}
    foreach edge {rise fall} {
        set tried {}
        set best {}
        foreach code $codes {
            set table [code_table $driver [dict create rise $code fall $code]]
            set ratio [dict get [edge_figures $driver $table [perfect_states] $edge] ratio]
            dict set tried $code $ratio
            if {$best eq {} || $ratio <= $best_ratio + $tie} {
                set best $code
                set best_ratio $ratio
            }
        }
        dict set chosen $edge [dict create code $best ratio $best_ratio tried $tried]
    }
    return $chosen
}
