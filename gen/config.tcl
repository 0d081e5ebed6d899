namespace eval config {
    variable keys {legs leg_weights mux_width slices}
    variable here [file dirname [file normalize [info script]]]

    # A slice is one bit of the result bus. Four times the plan's 16 bits is the
    # most we accept, so that a mistyped count never reaches the block generator.
    variable max_slices 64
}
source [file join $config::here sizes.tcl]
source [file join [file dirname $config::here] tech template.tcl]

# The slice plan gives each leg enable a PG and an NG track, so a leg more than
# it routes cannot join a slice.
proc config::max_legs {} {
    return [llength [lsearch -all -inline [dict keys [dict get $::template bus_tracks]] {PG\[*}]]
}

# The parameter file is read as text, one "key value" pair a line, and never
# sourced, so that a parameter file cannot run commands in the generator.
proc config::load {path} {
    variable keys
    variable max_slices

    # READ
    if {[file isdirectory $path]} {
        fail "$path: is a folder, not a parameter file"
    }
    if {![file isfile $path]} {
        fail "$path: no such parameter file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        fail "$path: cannot read: $message"
    }

    # PARSE
    set config [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            fail "$path: line $number: cannot parse '$line', expected a key and one value"
        }
        lassign $line key value
        if {$key ni $keys} {
            fail "$path: line $number: unknown key '$key'"
        }
        if {[dict exists $config $key]} {
            fail "$path: line $number: key '$key' is given twice"
        }
        dict set config $key $value
    }

    # VALIDATE
    foreach key $keys {
        if {![dict exists $config $key]} {
            fail "$path: $key: missing"
        }
    }
    set legs [dict get $config legs]
    if {![positive $legs]} {
        fail "$path: legs: '$legs' is not a positive integer"
    }
    if {$legs > [max_legs]} {
        fail "$path: legs: $legs is more than the [max_legs] leg enables that the slice plan of tech/template.tcl routes"
    }
    set weights [dict get $config leg_weights]
    if {![string is list $weights]} {
        fail "$path: leg_weights: '$weights' is not a list"
    }
    foreach weight $weights {
        if {![positive $weight]} {
            fail "$path: leg_weights: weight $weight is not a positive integer"
        }
    }
    if {[llength $weights] != $legs} {
        fail "$path: leg_weights: {$weights} has [llength $weights] weights for $legs legs"
    }
    foreach weight $weights {
        if {$weight > $sizes::max_weight} {
            fail "$path: leg_weights: weight $weight is above $sizes::max_weight, the largest weight whose predriver meets its edge rule (gen/sizes.tcl)"
        }
    }
    set mux_width [dict get $config mux_width]
    if {$mux_width ni {2 4}} {
        fail "$path: mux_width: '$mux_width' is not 2 or 4"
    }
    set slices [dict get $config slices]
    if {![positive $slices]} {
        fail "$path: slices: '$slices' is not a positive integer"
    }
    if {$slices > $max_slices} {
        fail "$path: slices: $slices is more than $max_slices"
    }
    return $config
}

# Tcl's own integer test accepts signs, spaces, hex and octal, so plain
# decimal digits are matched instead.
proc config::positive {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

proc config::fail {message} {
    return -code error -level 2 -errorcode {SHARD CONFIG} $message
}

# The parameter file as generated files name it, relative to the repository when it lies inside.
proc config::name {path root} {
    set full [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $full 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $full [llength $base] end]]
    }
    return [file tail $path]
}

# The numeric figures of tech/template.tcl as one flat JSON object, nested items
# joined by a dot (nwell.y0), for the template check.
proc config::template_figures {template} {
    set pairs {}
    dict for {key value} $template {
        if {[string is double -strict $value]} {
            lappend pairs "\"$key\": [expr {double($value)}]"
            continue
        }
        if {![string is list $value] || [llength $value] % 2} {
            continue
        }
        dict for {item figure} $value {
            if {[string is double -strict $figure]} {
                lappend pairs "\"$key.$item\": [expr {double($figure)}]"
            }
        }
    }
    return "{\n    [join $pairs ",\n    "]\n}\n"
}
