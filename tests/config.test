package require tcltest
namespace import ::tcltest::*

namespace eval config_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
source [file join $config_test::root gen config.tcl]

proc config_test::case {name} {
    variable cases
    return [file join $cases config_$name.tcl]
}

# Load a case and return its error code and message, or "loaded" when no error is raised.
proc config_test::refusal {name} {
    if {[catch {config::load [case $name]} message options]} {
        return "[dict get $options -errorcode] / $message"
    }
    return loaded
}

# GOOD FILES
test config-1.1 {the default build loads with every key} -body {
    set config [config::load [config_test::case good]]
    list [dict get $config legs] [dict get $config leg_weights] \
        [dict get $config mux_width] [dict get $config slices] [dict size $config]
} -result {3 {1 2 4} 4 8 10}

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
} -match glob -result {SHARD CONFIG / *config_weight_zero.tcl: leg_weights: weight 0 is not a positive integer}

test config-2.2 {a negative weight is refused} -body {
    config_test::refusal weight_negative
} -match glob -result {SHARD CONFIG / *config_weight_negative.tcl: leg_weights: weight -2 is not a positive integer}

test config-2.3 {a fractional weight is refused} -body {
    config_test::refusal weight_fraction
} -match glob -result {SHARD CONFIG / *: leg_weights: weight 1.5 is not a positive integer}

test config-2.4 {a hexadecimal weight is refused although Tcl reads it as an integer} -body {
    config_test::refusal weight_hex
} -match glob -result {SHARD CONFIG / *: leg_weights: weight 0x4 is not a positive integer}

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

# SENSOR DEVICES
test config-5.1 {the committed default file gives the chosen sensor's sizes} -body {
    set config [config::load [file join $config_test::root configs default.tcl]]
    list [dict get $config skinv_hi] [dict get $config skinv_lo] [dict get $config psens_f] \
        [lmap key {psens_f psens_s nsens_f nsens_s} {dict get $config $key sink}]
} -result {{p_width 9 p_length 1 p_fingers 6 n_width 1 n_length 1 n_fingers 1} {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 2} {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 41.8 sink_fingers 1} {rppd rppd rppd rppd}}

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

test config-5.7 {10 um in 67 fingers, one finger count past 0.15 um a finger, is refused} -body {
    config_test::refusal sensor_fingers_narrow_split
} -match glob -result {SHARD CONFIG / *: psens_f: diode_width 10 over diode_fingers 67 is 0.149254 um a finger, narrower than 0.15 um}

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

test config-5.16 {a sink other than rst, node or rppd is refused} -body {
    config_test::refusal sensor_sink_kind
} -match glob -result {SHARD CONFIG / *: nsens_s: sink 'vdd' is not rst, node, rppd}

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

test config-5.22 {a missing sensor dict is refused by name} -body {
    config_test::refusal sensor_missing
} -match glob -result {SHARD CONFIG / *config_sensor_missing.tcl: psens_s: missing}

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

cleanupTests
