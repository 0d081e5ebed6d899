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
} -result {3 {1 2 4} 4 8 4}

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

cleanupTests
