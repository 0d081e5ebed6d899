namespace eval config {
    variable keys {legs leg_weights mux_width slices leg_topology skinv_hi skinv_lo psens_f psens_s nsens_f nsens_s}
    variable here [file dirname [file normalize [info script]]]

    # A slice is one bit of the result bus. Four times the plan's 16 bits is the
    # most we accept, so that a mistyped count never reaches the block generator.
    variable max_slices 64

    # LEG TOPOLOGY
    # The split leg has a NAND2 and a NOR2 before single output devices, and the
    # stacked leg an inverter on A before two-high stacks with the enable outside.
    # The grown leg is the split leg with a predriver that keeps growing with the
    # weight, in more fingers. A file without the key keeps the split leg.
    variable topologies {split stacked grown}
    variable default_topology split

    # SENSOR DEVICES
    # Each skew inverter and sensor key holds a dict of these subkeys. A subkey
    # ending in _width, _length or _fingers sizes one device in um.
    variable subkeys {
        skinv_hi {p_width p_length p_fingers n_width n_length n_fingers}
        skinv_lo {p_width p_length p_fingers n_width n_length n_fingers}
        psens_f  {diode_width diode_length diode_fingers sink sink_width sink_length sink_fingers}
        psens_s  {diode_width diode_length diode_fingers sink sink_width sink_length sink_fingers}
        nsens_f  {diode_width diode_length diode_fingers sink sink_width sink_length sink_fingers}
        nsens_s  {diode_width diode_length diode_fingers sink sink_width sink_length sink_fingers}
    }
    # The sink is an NMOS with its gate on RST, an NMOS with its gate on the node
    # (diode-connected), an rppd resistor behind a switch on RST, or that rppd
    # with an NMOS on RST beside it (mixed).
    variable sinks {rst node rppd mixed}

    # Subkeys that only one sink kind takes, here the NMOS of the mixed sink.
    variable sink_subkeys {
        mixed {mos_width mos_length mos_fingers}
    }

    # Lengths stay inside the range of the device models, 0.13 to 10 um. The
    # models take fingers down to 0.15 um (wmin), and we cap a finger at 10 um.
    variable min_length 0.13
    variable max_length 10
    variable min_finger 0.15
    variable max_finger 10

    # A device is at most 64 fingers, twice the 32 of the library sensor's node
    # device, the most that any sensor has used. A larger count is a typing error
    # rather than a design, and it never reaches a netlist.
    variable max_fingers 64
}
source [file join $config::here sizes.tcl]
source [file join [file dirname $config::here] tech template.tcl]

# Names in a sentence, as in "split, stacked or grown".
proc config::choices {names word} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] $word [lindex $names end]"
}

# The slice plan gives each leg enable a PG and an NG track, so a leg more than
# it routes cannot join a slice.
proc config::max_legs {} {
    return [llength [lsearch -all -inline [dict keys [dict get $::template bus_tracks]] {PG\[*}]]
}

# Driver keys are required. A sensor key that the file leaves out takes the
# value of the library's sensor file, named in gen/sizes.tcl.
proc config::load {path} {
    variable keys
    variable subkeys
    variable max_slices
    variable topologies
    variable default_topology

    set config [pairs $path]

    # DRIVER
    foreach key $keys {
        if {$key eq "leg_topology"} {
            continue
        }
        if {![dict exists $config $key] && ![dict exists $subkeys $key]} {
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
            fail "$path: leg_weights: weight '$weight' is not a positive integer"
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
    if {![dict exists $config leg_topology]} {
        dict set config leg_topology $default_topology
    }
    set topology [dict get $config leg_topology]
    if {$topology ni $topologies} {
        fail "$path: leg_topology: '$topology' is not [config::choices $topologies or]"
    }

    # SENSOR
    # Each sensor key is checked against the file it came from, so that a refusal
    # of a library value names the library's sensor file.
    set origins [dict create]
    set library {}
    foreach key [dict keys $subkeys] {
        if {[dict exists $config $key]} {
            dict set origins $key $path
            continue
        }
        if {$library eq {}} {
            set library [library_sensor]
        }
        dict set config $key [dict get $library $key]
        dict set origins $key [library_path]
    }
    dict for {key names} $subkeys {
        dict set config $key [devices [dict get $origins $key] $key [dict get $config $key] $names]
    }
    return $config
}

# The parameter file is read as text, one "key value" pair a line, and never
# sourced, so that a parameter file cannot run commands in the generator.
proc config::pairs {path} {
    variable keys

    # NAME
    # The file's name goes into the notice of every generated view, where a control
    # character could end the comment line, so such a name is refused before
    # anything is written.
    if {[regexp {[[:cntrl:]]} $path]} {
        fail "'[printable $path]': the parameter file's name holds a control character"
    }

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
    return $config
}

# The library's sensor file, as gen/sizes.tcl names it from the repository.
proc config::library_path {} {
    variable here
    return [file join [file dirname $here] $sizes::library_sensor]
}

# The six sensor keys of the library's sensor file. Its other keys are not used.
proc config::library_sensor {} {
    variable subkeys
    set library [library_path]
    set role "the library's sensor file named in gen/sizes.tcl"
    if {[catch {pairs $library} config]} {
        fail "$config ($role)"
    }
    foreach key [dict keys $subkeys] {
        if {![dict exists $config $key]} {
            fail "$library: $key: missing, and $role must set all six sensor keys"
        }
    }
    return [dict filter $config script {key value} {dict exists $subkeys $key}]
}

# A skew inverter or sensor dict, refused by key and subkey. Numbers are checked
# before the limits, so every limit compares two numbers.
proc config::devices {path key value names} {
    variable sinks
    variable sink_subkeys
    variable min_length
    variable max_length
    variable min_finger
    variable max_finger
    variable max_fingers

    # FORM
    if {![string is list $value] || [llength $value] % 2} {
        fail "$path: $key: '$value' is not a dict of subkeys and values"
    }
    set optional {}
    if {"sink" in $names} {
        set optional [concat {*}[dict values $sink_subkeys]]
    }
    set given [dict create]
    foreach {subkey item} $value {
        if {$subkey ni $names && $subkey ni $optional} {
            fail "$path: $key: unknown subkey '$subkey'"
        }
        if {[dict exists $given $subkey]} {
            fail "$path: $key: subkey $subkey is given twice"
        }
        dict set given $subkey $item
    }

    # SINK KIND
    # The kind decides which of the optional subkeys belong, so it is checked
    # before any subkey is found missing.
    if {[dict exists $given sink]} {
        set sink [dict get $given sink]
        if {$sink ni $sinks} {
            fail "$path: $key: sink '$sink' is not [join $sinks {, }]"
        }
        if {[dict exists $sink_subkeys $sink]} {
            lappend names {*}[dict get $sink_subkeys $sink]
        }
        foreach subkey [dict keys $given] {
            if {$subkey in $names} {
                continue
            }
            dict for {owner extra} $sink_subkeys {
                if {$subkey in $extra} {
                    fail "$path: $key: unknown subkey '$subkey' for sink $sink, as $subkey belongs to the $owner sink"
                }
            }
        }
    }

    # MISSING
    foreach subkey $names {
        if {![dict exists $given $subkey]} {
            fail "$path: $key: subkey $subkey is missing"
        }
    }

    # NUMBERS
    dict for {subkey item} $given {
        if {[string match *_fingers $subkey] && ![positive $item]} {
            fail "$path: $key: $subkey '$item' is not a positive integer"
        }
        if {[string match *_fingers $subkey] && $item > $max_fingers} {
            fail "$path: $key: $subkey $item is more than $max_fingers fingers"
        }
        if {[regexp {_(width|length)$} $subkey] && ![positive_decimal $item]} {
            fail "$path: $key: $subkey '$item' is not a positive decimal number"
        }
    }
    set resistor [expr {[dict exists $given sink] && [dict get $given sink] in {rppd mixed}}]

    # LIMITS
    # A small tolerance lets a width at the limit, such as 0.45 um in three
    # fingers, pass despite the rounding of its quotient.
    set tolerance 1e-9
    foreach subkey $names {
        if {![regexp {^(\w+)_length$} $subkey -> device]} {
            continue
        }
        if {$device eq "sink" && $resistor} {
            continue
        }
        set length [dict get $given $subkey]
        if {$length < $min_length - $tolerance} {
            fail "$path: $key: $subkey $length is under $min_length um, the shortest that the device models take"
        }
        if {$length > $max_length + $tolerance} {
            fail "$path: $key: $subkey $length is over $max_length um, the longest that the device models take"
        }
        set width [dict get $given ${device}_width]
        set fingers [dict get $given ${device}_fingers]
        set finger [expr {double($width) / $fingers}]
        if {$finger < $min_finger - $tolerance} {
            fail "$path: $key: ${device}_width $width over ${device}_fingers $fingers is [format %.6g $finger] um a finger, narrower than $min_finger um"
        }
        if {$finger > $max_finger + $tolerance} {
            fail "$path: $key: ${device}_width $width over ${device}_fingers $fingers is [format %.6g $finger] um a finger, wider than $max_finger um"
        }
    }
    if {$resistor} {
        resistor $path $key $given $tolerance
    }
    return $given
}

# An rppd sink, alone or in a mixed sink, is one straight resistor, no narrower
# than Rppd.a, no wider than a MOS finger and no longer than the sensor's own
# bound in gen/sizes.tcl.
proc config::resistor {path key given tolerance} {
    variable max_finger
    set width [dict get $given sink_width]
    set length [dict get $given sink_length]
    if {[dict get $given sink_fingers] != 1} {
        fail "$path: $key: an rppd sink is one resistor, so sink_fingers is 1, not [dict get $given sink_fingers]"
    }
    if {$width < $sizes::rppd_min_width - $tolerance} {
        fail "$path: $key: sink_width $width is under $sizes::rppd_min_width um, the narrowest rppd (Rppd.a)"
    }
    if {$width > $max_finger + $tolerance} {
        fail "$path: $key: sink_width $width is over $max_finger um, the widest finger we accept"
    }
    if {$length < $width - $tolerance} {
        fail "$path: $key: sink_length $length is under one square of its width $width"
    }
    if {$length > $sizes::rppd_max_length + $tolerance} {
        fail "$path: $key: sink_length $length is over $sizes::rppd_max_length um, the longest rppd sink we draw"
    }
}

# Tcl's own integer test accepts signs, spaces, hex and octal, so plain
# decimal digits are matched instead.
proc config::positive {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

# Digits with an optional fraction, above zero. Signs, exponents, hex and leading
# zeros, which Tcl reads as octal, are refused.
proc config::positive_decimal {value} {
    return [expr {[regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $value] && $value > 0}]
}

# Text for a message or a generated file, with the backslash and every character
# outside printable ASCII written as \xHH or \uHHHH, so that it cannot end or
# continue a comment line.
proc config::printable {text} {
    set written {}
    foreach char [split $text {}] {
        scan $char %c code
        if {$code >= 0x20 && $code <= 0x7e && $char ne "\\"} {
            append written $char
        } elseif {$code < 0x100} {
            append written [format {\x%02x} $code]
        } else {
            append written [format {\u%04x} $code]
        }
    }
    return $written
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
