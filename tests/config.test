package require tcltest
namespace import ::tcltest::*

namespace eval config_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
source [file join $config_test::root gen config.tcl]
set config_test::library_sensor $sizes::library_sensor

proc config_test::case {name} {
    variable cases
    return [file join $cases config_$name.tcl]
}

# The sensor keys that a parameter file sets, read from its text here, so that
# no test names the library's sensor file or repeats its values.
proc config_test::sensor {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sensor [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] in {skinv_hi skinv_lo psens_f psens_s nsens_f nsens_s}} {
            dict set sensor [lindex $line 0] [dict create {*}[lindex $line 1]]
        }
    }
    return $sensor
}

proc config_test::library {} {
    variable root
    return [sensor [file join $root $sizes::library_sensor]]
}

# For each sensor key of a loaded file, "file" when the value is the file's own,
# "library" when the file leaves the key out and the value is the library's.
proc config_test::taken {config path} {
    set own [sensor $path]
    set library [library]
    lmap key {skinv_hi skinv_lo psens_f psens_s nsens_f nsens_s} {
        if {[dict exists $own $key]} {
            expr {[dict get $config $key] eq [dict get $own $key] ? "file" : "wrong"}
        } else {
            expr {[dict get $config $key] eq [dict get $library $key] ? "library" : "wrong"}
        }
    }
}

# Load a case with another library sensor file, given from the repository, and
# return its refusal. The sizes variable is put back however the load ends.
proc config_test::refusal_with {library name} {
    set kept $sizes::library_sensor
    set sizes::library_sensor $library
    try {
        return [refusal $name]
    } finally {
        set sizes::library_sensor $kept
    }
}

# Load a case and return its error code and message, or "loaded" when no error is raised.
proc config_test::refusal {name} {
    if {[catch {config::load [case $name]} message options]} {
        return "[dict get $options -errorcode] / $message"
    }
    return loaded
}

# GOOD FILES
test config-1.1 {the default build loads with every key, and the split leg where it names none} -body {
    set config [config::load [config_test::case good]]
    list [dict get $config legs] [dict get $config leg_weights] \
        [dict get $config mux_width] [dict get $config slices] \
        [dict get $config leg_topology] [dict size $config]
} -result {3 {1 2 4} 4 8 split 11}

test config-1.2 {a two-leg file with mux width 2 and one slice loads} -body {
    set config [config::load [config_test::case good_mux2]]
    list [dict get $config legs] [dict get $config leg_weights] \
        [dict get $config mux_width] [dict get $config slices]
} -result {2 {1 3} 2 1}

test config-1.3 {weights keep their order} -body {
    dict get [config::load [config_test::case reversed]] leg_weights
} -result {4 2 1}

test config-1.4 {the committed default file loads} -body {
    dict get [config::load [file join $config_test::root configs default.tcl]] leg_weights
} -result {1 2 4}

# LEG WEIGHTS
test config-2.1 {a weight of zero is refused by key and value} -body {
    config_test::refusal weight_zero
} -match glob -result {SHARD CONFIG / *config_weight_zero.tcl: leg_weights: weight '0' is not a positive integer}

test config-2.2 {a negative weight is refused} -body {
    config_test::refusal weight_negative
} -match glob -result {SHARD CONFIG / *config_weight_negative.tcl: leg_weights: weight '-2' is not a positive integer}

test config-2.3 {a fractional weight is refused} -body {
    config_test::refusal weight_fraction
} -match glob -result {SHARD CONFIG / *: leg_weights: weight '1.5' is not a positive integer}

test config-2.4 {a hexadecimal weight is refused although Tcl reads it as an integer} -body {
    config_test::refusal weight_hex
} -match glob -result {SHARD CONFIG / *: leg_weights: weight '0x4' is not a positive integer}

test config-2.5 {fewer weights than legs are refused} -body {
    config_test::refusal weights_too_few
} -match glob -result {SHARD CONFIG / *: leg_weights: {1 2} has 2 weights for 3 legs}

test config-2.6 {more weights than legs are refused} -body {
    config_test::refusal weights_too_many
} -match glob -result {SHARD CONFIG / *: leg_weights: {1 2 4 8} has 4 weights for 3 legs}

test config-2.7 {a weight just past the predriver's limit is refused by name} -body {
    config_test::refusal weight_past_limit
} -match glob -result {SHARD CONFIG / *: leg_weights: weight 6 is above 5, the largest weight whose predriver meets its edge rule (gen/sizes.tcl)}

test config-2.8 {weights at the limit load} -body {
    dict get [config::load [config_test::case weights_at_limit]] leg_weights
} -result {5 5 5}

test config-2.9 {a weight of two words is refused with the value quoted} -body {
    config_test::refusal weight_braced
} -match glob -result {SHARD CONFIG / *config_weight_braced.tcl: leg_weights: weight '1 2' is not a positive integer}

# OTHER KEYS
test config-3.1 {zero legs are refused} -body {
    config_test::refusal legs_zero
} -match glob -result {SHARD CONFIG / *: legs: '0' is not a positive integer}

test config-3.2 {a leg count in words is refused} -body {
    config_test::refusal legs_text
} -match glob -result {SHARD CONFIG / *: legs: 'three' is not a positive integer}

test config-3.3 {mux width 1, below 2, is refused} -body {
    config_test::refusal mux_width_1
} -match glob -result {SHARD CONFIG / *: mux_width: '1' is not 2 or 4}

test config-3.4 {mux width 3, between 2 and 4, is refused} -body {
    config_test::refusal mux_width_3
} -match glob -result {SHARD CONFIG / *: mux_width: '3' is not 2 or 4}

test config-3.5 {mux width 5, above 4, is refused} -body {
    config_test::refusal mux_width_5
} -match glob -result {SHARD CONFIG / *: mux_width: '5' is not 2 or 4}

test config-3.6 {zero slices are refused} -body {
    config_test::refusal slices_zero
} -match glob -result {SHARD CONFIG / *: slices: '0' is not a positive integer}

test config-3.7 {a fourth leg, past the slice plan's three enables, is refused} -body {
    config_test::refusal legs_past_limit
} -match glob -result {SHARD CONFIG / *: legs: 4 is more than the 3 leg enables that the slice plan of tech/template.tcl routes}

test config-3.8 {65 slices, just past the limit, are refused} -body {
    config_test::refusal slices_past_limit
} -match glob -result {SHARD CONFIG / *: slices: 65 is more than 64}

test config-3.9 {64 slices load} -body {
    dict get [config::load [config_test::case slices_at_limit]] slices
} -result 64

test config-3.10 {a slice count past any machine integer is refused} -body {
    config_test::refusal slices_huge
} -match glob -result {SHARD CONFIG / *: slices: 99999999999999999999999 is more than 64}

# FILE FORM
test config-4.1 {an unknown key is refused by name} -body {
    config_test::refusal unknown_key
} -match glob -result {SHARD CONFIG / *config_unknown_key.tcl: line 5: unknown key 'colour'}

test config-4.2 {an unclosed brace is refused with its line} -body {
    config_test::refusal garbled_brace
} -match glob -result "SHARD CONFIG / *: line 2: cannot parse 'leg_weights \{1 2 4', expected a key and one value"

test config-4.3 {a line of three words is refused with its line} -body {
    config_test::refusal garbled_words
} -match glob -result {SHARD CONFIG / *: line 1: cannot parse 'legs = 3', expected a key and one value}

test config-4.4 {a key given twice is refused} -body {
    config_test::refusal duplicate_key
} -match glob -result {SHARD CONFIG / *: line 5: key 'legs' is given twice}

test config-4.5 {a missing key is refused by name} -body {
    config_test::refusal missing_key
} -match glob -result {SHARD CONFIG / *: slices: missing}

test config-4.6 {a missing file is refused by name} -body {
    config_test::refusal absent
} -match glob -result {SHARD CONFIG / *config_absent.tcl: no such parameter file}

test config-4.7 {a folder in place of a file is refused as a folder} -body {
    catch {config::load $config_test::cases} message options
    list [dict get $options -code] [dict get $options -errorcode] [string match "*: is a folder, not a parameter file" $message]
} -result {1 {SHARD CONFIG} 1}

test config-4.8 {a command in the file is refused and never run} -body {
    list [config_test::refusal command] [info exists ::config_test::ran]
} -match glob -result {{SHARD CONFIG / *: line 5: cannot parse *} 0}

test config-4.9 {a driver key is still required in a file that sets no sensor key} -body {
    config_test::refusal driver_missing_mux_width
} -match glob -result {SHARD CONFIG / *config_driver_missing_mux_width.tcl: mux_width: missing}

# SENSOR DEVICES
test config-5.1 {the committed default file takes all six sensor keys from the library's sensor file} -body {
    set path [file join $config_test::root configs default.tcl]
    config_test::taken [config::load $path] $path
} -result {library library library library library library}

test config-5.2 {the second parameter file has the same sensor keys} -body {
    set default [config::load [file join $config_test::root configs default.tcl]]
    set other [config::load [file join $config_test::root configs two_legs.tcl]]
    lmap key {skinv_hi skinv_lo psens_f psens_s nsens_f nsens_s} {
        expr {[dict get $default $key] eq [dict get $other $key]}
    }
} -result {1 1 1 1 1 1}

# Lengths of 0.13 and 10 um, fingers of 0.15 um (0.45 um in three) and of 10 um
# (20 um in two), and a sink on its own node.
test config-5.3 {every device limit is accepted at the limit} -body {
    set config [config::load [config_test::case sensor_at_limits]]
    list [dict get $config skinv_hi] [dict get $config psens_f] [dict get $config nsens_s sink]
} -result {{p_width 0.45 p_length 0.13 p_fingers 3 n_width 0.15 n_length 10 n_fingers 1} {diode_width 20 diode_length 10 diode_fingers 2 sink node sink_width 0.15 sink_length 0.13 sink_fingers 1} node}

test config-5.4 {a length of 0.125 um, just under the models' range, is refused by key and subkey} -body {
    config_test::refusal sensor_length_short
} -match glob -result {SHARD CONFIG / *: skinv_lo: n_length 0.125 is under 0.13 um, the shortest that the device models take}

test config-5.5 {a length of 10.005 um, just over the models' range, is refused} -body {
    config_test::refusal sensor_length_long
} -match glob -result {SHARD CONFIG / *: psens_s: diode_length 10.005 is over 10 um, the longest that the device models take}

test config-5.6 {a finger of 0.145 um, just under 0.15 um, is refused} -body {
    config_test::refusal sensor_finger_narrow
} -match glob -result {SHARD CONFIG / *: skinv_hi: n_width 0.145 over n_fingers 1 is 0.145 um a finger, narrower than 0.15 um}

test config-5.7 {10 um in 67 fingers, one finger count past 0.15 um a finger, is refused by its count first} -body {
    config_test::refusal sensor_fingers_narrow_split
} -match glob -result {SHARD CONFIG / *: psens_f: diode_fingers 67 is more than 64 fingers}

test config-5.8 {a finger of 10.005 um, just over 10 um, is refused} -body {
    config_test::refusal sensor_finger_wide
} -match glob -result {SHARD CONFIG / *: nsens_f: sink_width 10.005 over sink_fingers 1 is 10.005 um a finger, wider than 10 um}

test config-5.9 {a width with an exponent is refused as no decimal number} -body {
    config_test::refusal sensor_width_exponent
} -match glob -result {SHARD CONFIG / *: skinv_hi: p_width '9e0' is not a positive decimal number}

test config-5.10 {a width of zero is refused} -body {
    config_test::refusal sensor_width_zero
} -match glob -result {SHARD CONFIG / *: skinv_lo: n_width '0' is not a positive decimal number}

test config-5.11 {a negative width is refused} -body {
    config_test::refusal sensor_width_negative
} -match glob -result {SHARD CONFIG / *: nsens_s: diode_width '-10' is not a positive decimal number}

test config-5.12 {a length with a leading zero, which Tcl reads as octal, is refused} -body {
    config_test::refusal sensor_length_octal
} -match glob -result {SHARD CONFIG / *: psens_f: diode_length '010' is not a positive decimal number}

test config-5.13 {a length in words is refused} -body {
    config_test::refusal sensor_length_text
} -match glob -result {SHARD CONFIG / *: nsens_f: sink_length 'long' is not a positive decimal number}

test config-5.14 {a fractional finger count is refused} -body {
    config_test::refusal sensor_fingers_fraction
} -match glob -result {SHARD CONFIG / *: psens_s: diode_fingers '1.5' is not a positive integer}

test config-5.15 {zero fingers are refused} -body {
    config_test::refusal sensor_fingers_zero
} -match glob -result {SHARD CONFIG / *: skinv_hi: p_fingers '0' is not a positive integer}

test config-5.16 {a sink other than rst, node, rppd or mixed is refused} -body {
    config_test::refusal sensor_sink_kind
} -match glob -result {SHARD CONFIG / *: nsens_s: sink 'vdd' is not rst, node, rppd, mixed}

test config-5.17 {a missing subkey is refused by name} -body {
    config_test::refusal sensor_missing_subkey
} -match glob -result {SHARD CONFIG / *: nsens_s: subkey sink is missing}

test config-5.18 {an unknown subkey is refused by name} -body {
    config_test::refusal sensor_unknown_subkey
} -match glob -result {SHARD CONFIG / *: psens_f: unknown subkey 'colour'}

test config-5.19 {a subkey given twice is refused} -body {
    config_test::refusal sensor_duplicate_subkey
} -match glob -result {SHARD CONFIG / *: psens_s: subkey diode_width is given twice}

test config-5.20 {a sensor dict with a subkey and no value is refused as garbled} -body {
    config_test::refusal sensor_garbled_odd
} -match glob -result {SHARD CONFIG / *: nsens_f: '* sink_fingers' is not a dict of subkeys and values}

test config-5.21 {a sensor dict with an unclosed quote is refused as garbled} -body {
    config_test::refusal sensor_garbled_quote
} -match glob -result {SHARD CONFIG / *: skinv_lo: 'p_width "0.5 *' is not a dict of subkeys and values}

test config-5.22 {a file without psens_s takes the library's psens_s and keeps its other five} -body {
    set config [config::load [config_test::case sensor_missing]]
    list [config_test::taken $config [config_test::case sensor_missing]] [dict size $config]
} -result {{file file file library file file} 11}

# RESISTOR SINK
test config-5.23 {an rppd sink of 0.5 um by 100 um, at both of its limits, is accepted} -body {
    dict get [config::load [config_test::case sensor_rppd_at_limits]] psens_f
} -result {diode_width 2.4 diode_length 0.13 diode_fingers 16 sink rppd sink_width 0.5 sink_length 100 sink_fingers 1}

test config-5.24 {an rppd sink of one square, 1 um by 1 um, is accepted} -body {
    dict get [config::load [config_test::case sensor_rppd_one_square]] psens_f sink_length
} -result 1

test config-5.25 {an rppd sink 0.495 um wide, just under Rppd.a, is refused} -body {
    config_test::refusal sensor_rppd_narrow
} -match glob -result {SHARD CONFIG / *: psens_f: sink_width 0.495 is under 0.5 um, the narrowest rppd (Rppd.a)}

test config-5.26 {an rppd sink 100.005 um long, just over its bound, is refused} -body {
    config_test::refusal sensor_rppd_long
} -match glob -result {SHARD CONFIG / *: psens_f: sink_length 100.005 is over 100 um, the longest rppd sink we draw}

test config-5.27 {an rppd sink 0.995 um long and 1 um wide, under one square, is refused} -body {
    config_test::refusal sensor_rppd_short
} -match glob -result {SHARD CONFIG / *: psens_f: sink_length 0.995 is under one square of its width 1}

test config-5.28 {an rppd sink in two fingers is refused} -body {
    config_test::refusal sensor_rppd_fingers
} -match glob -result {SHARD CONFIG / *: psens_f: an rppd sink is one resistor, so sink_fingers is 1, not 2}

# MIXED SINK
# An rppd of 0.5 by 100 um beside an NMOS of 0.13 um fingers of 0.15 um, and
# an rppd of one square beside an NMOS 10 um long in fingers of 10 um.
test config-5.29 {a mixed sink is accepted at the limits of its rppd and its NMOS} -body {
    set config [config::load [config_test::case sensor_mixed_at_limits]]
    list [dict get $config psens_f] [dict get $config nsens_s]
} -result {{diode_width 2.4 diode_length 0.13 diode_fingers 16 sink mixed sink_width 0.5 sink_length 100 sink_fingers 1 mos_width 0.45 mos_length 0.13 mos_fingers 3} {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink mixed sink_width 0.5 sink_length 0.5 sink_fingers 1 mos_width 20 mos_length 10 mos_fingers 2}}

test config-5.30 {a mixed sink's NMOS 0.125 um long, just under the models' range, is refused} -body {
    config_test::refusal sensor_mixed_length_short
} -match glob -result {SHARD CONFIG / *: nsens_s: mos_length 0.125 is under 0.13 um, the shortest that the device models take}

test config-5.31 {a mixed sink's NMOS 10.005 um long, just over the models' range, is refused} -body {
    config_test::refusal sensor_mixed_length_long
} -match glob -result {SHARD CONFIG / *: nsens_s: mos_length 10.005 is over 10 um, the longest that the device models take}

test config-5.32 {a mixed sink's NMOS finger of 0.145 um, just under 0.15 um, is refused} -body {
    config_test::refusal sensor_mixed_finger_narrow
} -match glob -result {SHARD CONFIG / *: psens_f: mos_width 0.145 over mos_fingers 1 is 0.145 um a finger, narrower than 0.15 um}

test config-5.33 {a mixed sink's NMOS finger of 10.005 um, just over 10 um, is refused} -body {
    config_test::refusal sensor_mixed_finger_wide
} -match glob -result {SHARD CONFIG / *: psens_f: mos_width 10.005 over mos_fingers 1 is 10.005 um a finger, wider than 10 um}

test config-5.34 {a mixed sink's NMOS in zero fingers is refused} -body {
    config_test::refusal sensor_mixed_fingers_zero
} -match glob -result {SHARD CONFIG / *: psens_s: mos_fingers '0' is not a positive integer}

test config-5.35 {a mixed sink without mos_length is refused by name} -body {
    config_test::refusal sensor_mixed_missing_subkey
} -match glob -result {SHARD CONFIG / *: nsens_f: subkey mos_length is missing}

test config-5.36 {the mixed sink's subkeys are refused beside an rppd or an rst sink} -body {
    list [config_test::refusal sensor_mixed_with_rppd] [config_test::refusal sensor_mixed_with_rst]
} -match glob -result {{SHARD CONFIG / *: psens_f: unknown subkey 'mos_width' for sink rppd, as mos_width belongs to the mixed sink} {SHARD CONFIG / *: nsens_f: unknown subkey 'mos_length' for sink rst, as mos_length belongs to the mixed sink}}

test config-5.37 {a mixed sink's rppd 0.495 um wide, just under Rppd.a, is refused} -body {
    config_test::refusal sensor_mixed_rppd_narrow
} -match glob -result {SHARD CONFIG / *: psens_f: sink_width 0.495 is under 0.5 um, the narrowest rppd (Rppd.a)}

test config-5.38 {a mixed sink in the library's sensor file reaches a file that leaves the sensor out} -setup {
    set kept $sizes::library_sensor
    set sizes::library_sensor tests/cases/config_sensor_mixed_at_limits.tcl
} -body {
    set path [config_test::case driver_only_two_legs]
    set config [config::load $path]
    list [dict get $config psens_f sink] [dict get $config nsens_s mos_width] [config_test::taken $config $path]
} -cleanup {
    set sizes::library_sensor $kept
} -result {mixed 20 {library library library library library library}}

# FINGER COUNTS AND WIDTHS
# 64 fingers of the node device, a MOS sink, an inverter and a mixed sink's NMOS,
# 640 um in 64 fingers of 10 um, and an rppd 10 um wide.
test config-5.39 {every count and width is accepted at its limit} -body {
    set config [config::load [config_test::case sensor_fingers_at_limit]]
    list [dict get $config skinv_hi p_fingers] [dict get $config psens_f diode_fingers] \
        [dict get $config psens_f sink_width] [dict get $config psens_s sink_width] \
        [dict get $config psens_s sink_fingers] [dict get $config nsens_s mos_fingers]
} -result {64 64 10 640 64 64}

test config-5.40 {a node device of 65 fingers, one past the limit, is refused} -body {
    config_test::refusal sensor_fingers_past_limit
} -match glob -result {SHARD CONFIG / *: psens_s: diode_fingers 65 is more than 64 fingers}

test config-5.41 {an inverter NMOS of 65 fingers is refused} -body {
    config_test::refusal sensor_inverter_fingers_past_limit
} -match glob -result {SHARD CONFIG / *: skinv_lo: n_fingers 65 is more than 64 fingers}

test config-5.42 {a MOS sink of 65 fingers is refused} -body {
    config_test::refusal sensor_sink_fingers_past_limit
} -match glob -result {SHARD CONFIG / *: nsens_f: sink_fingers 65 is more than 64 fingers}

test config-5.43 {a mixed sink's NMOS of 65 fingers is refused} -body {
    config_test::refusal sensor_mixed_fingers_past_limit
} -match glob -result {SHARD CONFIG / *: nsens_s: mos_fingers 65 is more than 64 fingers}

test config-5.44 {a node device of 15000 um in 100000 fingers is refused by its count} -body {
    config_test::refusal sensor_fingers_huge
} -match glob -result {SHARD CONFIG / *config_sensor_fingers_huge.tcl: nsens_s: diode_fingers 100000 is more than 64 fingers}

test config-5.45 {640.32 um in 64 fingers, just past 64 fingers of 10 um, is refused} -body {
    config_test::refusal sensor_width_past_limit
} -match glob -result {SHARD CONFIG / *: psens_s: sink_width 640.32 over sink_fingers 64 is 10.005 um a finger, wider than 10 um}

test config-5.46 {an rppd sink 10.005 um wide, just past the widest finger, is refused} -body {
    config_test::refusal sensor_rppd_wide
} -match glob -result {SHARD CONFIG / *: psens_s: sink_width 10.005 is over 10 um, the widest finger we accept}

test config-5.47 {9.59 um in 64 fingers, just under 0.15 um a finger, is refused} -body {
    config_test::refusal sensor_fingers_narrow_at_count
} -match glob -result {SHARD CONFIG / *: psens_f: diode_width 9.59 over diode_fingers 64 is 0.149844 um a finger, narrower than 0.15 um}

# LIBRARY SENSOR
# A file that sets only the driver keys takes the library's sensor.
foreach {number name legs weights mux_width slices} {
    1 two_legs      2 {1 3}   4 8
    2 mux2          3 {1 2 4} 2 16
    3 one_leg       1 {1}     4 8
    4 weights_421   3 {4 2 1} 4 8
} {
    test config-6.$number "the driver-only file $name loads with the library's six sensor keys" -body {
        set path [config_test::case driver_only_$name]
        set config [config::load $path]
        list [dict get $config legs] [dict get $config leg_weights] [dict get $config mux_width] \
            [dict get $config slices] [dict size $config] [config_test::taken $config $path]
    } -result [list $legs $weights $mux_width $slices 11 {library library library library library library}]
}

test config-6.5 {a file that sets skinv_lo keeps its own and takes the library's other five} -body {
    set path [config_test::case sensor_own_skinv_lo]
    set config [config::load $path]
    list [dict get $config skinv_lo] [expr {[dict get $config skinv_lo] ne [dict get [config_test::library] skinv_lo]}] \
        [config_test::taken $config $path]
} -result {{p_width 0.6 p_length 0.4 p_fingers 2 n_width 1.5 n_length 0.4 n_fingers 1} 1 {library file library library library library}}

test config-6.6 {a bad subkey in the one sensor key a file sets is refused by key and subkey in that file} -body {
    config_test::refusal sensor_own_length_short
} -match glob -result {SHARD CONFIG / *config_sensor_own_length_short.tcl: psens_f: diode_length 0.125 is under 0.13 um, the shortest that the device models take}

test config-6.7 {the sensor follows the file that gen/sizes.tcl names} -setup {
    set kept $sizes::library_sensor
    set sizes::library_sensor tests/cases/config_library_sensor_only.tcl
} -body {
    set path [config_test::case driver_only_two_legs]
    set config [config::load $path]
    list [dict get $config skinv_hi p_fingers] [dict get $config nsens_f sink] [config_test::taken $config $path]
} -cleanup {
    set sizes::library_sensor $kept
} -result {4 node {library library library library library library}}

test config-6.8 {a file that sets all six sensor keys does not read the library's sensor file} -body {
    config_test::refusal_with tests/cases/config_library_absent.tcl good
} -result loaded

test config-6.9 {a missing library sensor file is refused by its name} -body {
    config_test::refusal_with tests/cases/config_library_absent.tcl driver_only_two_legs
} -match glob -result {SHARD CONFIG / */tests/cases/config_library_absent.tcl: no such parameter file (the library's sensor file named in gen/sizes.tcl)}

test config-6.10 {a folder in place of the library sensor file is refused by its name} -body {
    config_test::refusal_with tests/cases driver_only_two_legs
} -match glob -result {SHARD CONFIG / */tests/cases: is a folder, not a parameter file (the library's sensor file named in gen/sizes.tcl)}

test config-6.11 {a garbled line in the library sensor file is refused by its name and line} -body {
    config_test::refusal_with tests/cases/config_library_garbled.tcl driver_only_two_legs
} -match glob -result "SHARD CONFIG / */tests/cases/config_library_garbled.tcl: line 2: cannot parse 'skinv_lo *p_width 0.5 *', expected a key and one value (the library's sensor file named in gen/sizes.tcl)"

test config-6.12 {a garbled sensor dict in the library sensor file is refused by its name and key} -body {
    config_test::refusal_with tests/cases/config_library_garbled_sensor.tcl driver_only_two_legs
} -match glob -result {SHARD CONFIG / */tests/cases/config_library_garbled_sensor.tcl: psens_s: '* sink_fingers' is not a dict of subkeys and values}

test config-6.13 {a library sensor file without nsens_f is refused by its name} -body {
    config_test::refusal_with tests/cases/config_library_missing_key.tcl driver_only_two_legs
} -match glob -result {SHARD CONFIG / */tests/cases/config_library_missing_key.tcl: nsens_f: missing, and the library's sensor file named in gen/sizes.tcl must set all six sensor keys}

test config-6.14 {the library sensor file is put back after the cases that change it} -body {
    expr {$sizes::library_sensor eq $config_test::library_sensor}
} -result 1

# LEG TOPOLOGY
test config-8.1 {the stacked leg is taken by name} -body {
    dict get [config::load [config_test::case topology_stacked]] leg_topology
} -result stacked

test config-8.2 {the split leg named outright loads as the split leg} -body {
    dict get [config::load [config_test::case topology_split]] leg_topology
} -result split

test config-8.3 {an unknown topology is refused by key and value} -body {
    config_test::refusal topology_unknown
} -match glob -result {SHARD CONFIG / *config_topology_unknown.tcl: leg_topology: 'stack' is not split, stacked or grown}

test config-8.4 {a topology in capitals is refused} -body {
    config_test::refusal topology_capital
} -match glob -result {SHARD CONFIG / *: leg_topology: 'Stacked' is not split, stacked or grown}

test config-8.5 {two topologies in braces are refused with the value quoted} -body {
    config_test::refusal topology_braced
} -match glob -result {SHARD CONFIG / *: leg_topology: 'stacked split' is not split, stacked or grown}

test config-8.6 {an empty topology is refused} -body {
    config_test::refusal topology_empty
} -match glob -result {SHARD CONFIG / *: leg_topology: '' is not split, stacked or grown}

test config-8.7 {a topology given twice is refused} -body {
    config_test::refusal topology_twice
} -match glob -result {SHARD CONFIG / *: line 6: key 'leg_topology' is given twice}

test config-8.8 {the committed stacked file is the default file with the stacked leg} -body {
    set default [config::load [file join $config_test::root configs default.tcl]]
    set stacked [config::load [file join $config_test::root configs leg_stacked.tcl]]
    list [dict get $default leg_topology] [dict get $stacked leg_topology] \
        [expr {[dict remove $default leg_topology] eq [dict remove $stacked leg_topology]}]
} -result {split stacked 1}

test config-8.9 {the grown leg is taken by name} -body {
    dict get [config::load [config_test::case topology_grown]] leg_topology
} -result grown

test config-8.10 {the committed grown file is the default file with the grown leg} -body {
    set default [config::load [file join $config_test::root configs default.tcl]]
    set grown [config::load [file join $config_test::root configs leg_grown.tcl]]
    list [dict get $grown leg_topology] \
        [expr {[dict remove $default leg_topology] eq [dict remove $grown leg_topology]}]
} -result {grown 1}

test config-8.11 {names in a sentence take commas and the last word} -body {
    list [config::choices {split} or] [config::choices {split stacked} or] \
        [config::choices {split stacked grown} and]
} -result {split {split or stacked} {split, stacked and grown}}

# FILE NAMES
# The case file holds a two-leg build. The test copies it to a name with control
# characters, since such a name is not kept in the repository.
proc config_test::refusal_named {name} {
    set folder [makeDirectory names]
    set path [file join $folder $name]
    file copy -force [file join $config_test::cases shard_name_newline.tcl] $path
    try {
        if {[catch {config::load $path} message options]} {
            return "[dict get $options -errorcode] / [string map [list $folder FOLDER] $message]"
        }
        return loaded
    } finally {
        file delete $path
    }
}

test config-7.1 {a file name that holds newlines is refused and written printable} -body {
    config_test::refusal_named "nl\n.param injected=1\n.tcl"
} -result {SHARD CONFIG / 'FOLDER/nl\x0a.param injected=1\x0a.tcl': the parameter file's name holds a control character}

test config-7.2 {a file name that holds a carriage return or a tab is refused} -body {
    list [config_test::refusal_named "cr\r.tcl"] [config_test::refusal_named "tab\t.tcl"]
} -result {{SHARD CONFIG / 'FOLDER/cr\x0d.tcl': the parameter file's name holds a control character} {SHARD CONFIG / 'FOLDER/tab\x09.tcl': the parameter file's name holds a control character}}

test config-7.3 {the same file under a plain name loads} -body {
    dict get [config::load [file join $config_test::cases shard_name_newline.tcl]] leg_weights
} -result {1 3}

test config-7.4 {printable text escapes line ends, the backslash and characters past ASCII} -body {
    config::printable "a\nb\\c\u00e9\u2028d\x7f e"
} -result {a\x0ab\x5cc\xe9\u2028d\x7f e}

cleanupTests
