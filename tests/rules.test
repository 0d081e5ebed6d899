package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root gen rules.tcl]

# KIT RULESET
# sg13g2::ruleset exists only inside Magic, so Magic writes it out once for these tests.
proc magic_ruleset {} {
    set folder [makeDirectory ruleset]
    set out [file join $folder ruleset.tcl]
    set script [file join $folder dump.tcl]
    set handle [open $script w]
    puts $handle "set handle \[open [list $out] w\]"
    puts $handle {puts $handle $sg13g2::ruleset}
    puts $handle {close $handle}
    puts $handle {quit -noprompt}
    close $handle
    exec magic -dnull -noconsole -rcfile [file join $::root tech magicrc] $script >& [file join $folder magic.out]
    set handle [open $out r]
    set ruleset [string trim [read $handle]]
    close $handle
    return $ruleset
}

namespace eval sg13g2 {}
set sg13g2::ruleset [magic_ruleset]
set kit_ruleset $sg13g2::ruleset

proc derive_with {table_edits} {
    rules::load_table
    foreach {key value} $table_edits {
        dict set rules::table $key $value
    }
    set derived [rules::derive 130]
    set rules::table {}
    return $derived
}

# DERIVED SPACINGS
# These are the numbers the unit leg was first drawn with, so a kit release that
# moves a rule shows here before it moves the layout.
test rules-1.1 {spacings at L = 0.13 um from the kit's ruleset and rule table} -body {
    set derived [derive_with {}]
    lmap name {gate_half gate_to_contact contact contact_pitch diffusion_past_contact
               poly_past_contact metal_past_contact metal_half_width diffusion_break
               diffusion_step via via_landing_side via_landing_end strap_past_via
               lone_landing_half_width lone_landing_half_height via_to_poly_contact} {
        dict get $derived $name
    }
} -result {65 255 160 340 150 150 130 80 510 80 200 105 145 145 160 145 455}

test rules-1.2 {gate spacings follow the gate length of the sizes file} -body {
    rules::load_table
    set derived [rules::derive 150]
    set rules::table {}
    list [dict get $derived gate_half] [dict get $derived gate_to_contact]
} -result {75 265}

# A landing 0.29 um tall holds 0.0928 um2 at 0.32 um wide, and no more.
test rules-1.3 {the lone landing widens one step just past M1.d} -body {
    list [dict get [derive_with {M1_d 0.0928}] lone_landing_half_width] \
        [dict get [derive_with {M1_d 0.0929}] lone_landing_half_width]
} -result {160 165}

test rules-1.4 {a rule that the ruleset lacks is refused by name} -body {
    rules::kit no_such_rule
} -returnCodes error -result {sg13g2::ruleset has no rule no_such_rule}

test rules-1.5 {a rule that the table lacks is refused by name} -body {
    rules::rule XYZ.q
} -returnCodes error -result {the kit's rule table has no rule XYZ.q}

test rules-1.6 {a rule without a length is refused} -body {
    rules::rule LBE.h
} -returnCodes error -result {rule LBE.h has no length: 'No value'}

test rules-1.7 {a garbled rule table is refused} -body {
    rules::load_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*is not the kit's rule table*}

test rules-1.8 {a missing rule table is refused} -body {
    rules::load_table [file join $cases no_such_table.json]
} -returnCodes error -match glob -result {couldn't open*}

# Outside Magic the ruleset is read from the kit's Magic script, and it must
# equal the one that Magic itself loaded above.
test rules-1.9 {without Magic the ruleset comes from the kit's script and equals Magic's} -body {
    unset sg13g2::ruleset
    set rules::ruleset {}
    set read [rules::kit_ruleset]
    list [expr {[lsort -stride 2 $read] eq [lsort -stride 2 $kit_ruleset]}] [rules::kit contact_size] \
        [dict size $read]
} -cleanup {
    set sg13g2::ruleset $kit_ruleset
    set rules::ruleset {}
} -result [list 1 160 [dict size $kit_ruleset]]

test rules-1.12 {a kit script without the ruleset block is refused} -body {
    rules::read_ruleset [file join $cases ruleset_none.tcl]
} -returnCodes error -match glob -result {*ruleset_none.tcl has no block that sets sg13g2::ruleset}

test rules-1.13 {a ruleset block that needs Magic to run is refused} -body {
    rules::read_ruleset [file join $cases ruleset_needs_magic.tcl]
} -returnCodes error -match glob -result {*ruleset_needs_magic.tcl: the sg13g2 ruleset block does not run alone: invalid command name "magic::tech"}

test rules-1.14 {a ruleset that is no dict is refused} -body {
    rules::read_ruleset [file join $cases ruleset_not_dict.tcl]
} -returnCodes error -match glob -result {*ruleset_not_dict.tcl: the sg13g2 ruleset is not a dict of rules}

test rules-1.15 {a missing kit script is refused} -body {
    rules::read_ruleset [file join $cases no_such_script.tcl]
} -returnCodes error -match glob -result {couldn't open*no_such_script.tcl*}

test rules-1.10 {without PDK_ROOT the rule table is not found} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    rules::table_path
} -returnCodes error -result {PDK_ROOT is not set, so the kit's rule table cannot be read} -cleanup {
    set env(PDK_ROOT) $saved
}

test rules-1.11 {a spacing asked for before derive is refused} -body {
    set rules::derived {}
    rules::get gate_to_contact
} -returnCodes error -result {no derived spacing gate_to_contact; rules::derive runs first}

cleanupTests
