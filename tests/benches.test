package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# RUNNER
# Runs deck text in its own folder beside the kit's .spiceinit and returns the
# exit code and every "name = value" line it printed.
proc simulate {name text edit} {
    set folder [makeDirectory bench.$name]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    foreach {from to} $edit {
        set text [string map [list $from $to] $text]
    }
    set handle [open [file join $folder deck.sp] w]
    puts $handle $text
    close $handle

    set saved [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set code [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $saved
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    return [list $code $figures]
}

proc read_deck {deck} {
    set handle [open [file join $::root $deck] r]
    set text [read $handle]
    close $handle
    return $text
}

# Wraps a bench deck the way signoff does, at tt and 25 C on the schematic:
# models, supply parameter and cells ahead of the deck's own lines.
proc run_deck {deck {cells {}} {edit {}}} {
    set lines [split [read_deck $deck] \n]
    set text [lindex $lines 0]\n
    append text ".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.temp 25\n"
    foreach cell $cells {
        append text ".include [file join $::root cells $cell.spice]\n"
    }
    append text [join [lrange $lines 1 end] \n]
    return [simulate [file rootname [file tail $deck]] $text $edit]
}

# SECOND SIMULATION
# The leg's slews at 0.25 pF against those of its output devices alone, driven
# by one ideal ramp. A factor of 2 or an exchanged edge falls far outside 10 %.
test leg-balance-vs-stage {leg slews follow the output stage alone} -body {
    lassign [run_deck bench/leg_balance.sp shd_tbuf_leg] code leg
    lassign [run_deck bench/output_stage.sp] stage_code stage
    set rise [expr {[dict get $leg rise_slew_ns] / [dict get $stage stage_rise_ns]}]
    set fall [expr {[dict get $leg fall_slew_ns] / [dict get $stage stage_fall_ns]}]
    list $code $stage_code [expr {abs($rise - 1) < 0.10}] [expr {abs($fall - 1) < 0.10}]
} -result {0 0 1 1}

# A resistor from Z to VSS slows the rising edge and speeds the falling one,
# so the two figures must move apart in those senses.
test leg-balance-edges {rise and fall are read on their own edges} -body {
    lassign [run_deck bench/leg_balance.sp shd_tbuf_leg] code plain
    lassign [run_deck bench/leg_balance.sp shd_tbuf_leg {{CLOAD Z VSS 0.25p} {CLOAD Z VSS 0.25p
RPULL Z VSS 20k}}] pulled_code pulled
    list $code $pulled_code \
        [expr {[dict get $pulled rise_slew_ns] > [dict get $plain rise_slew_ns]}] \
        [expr {[dict get $pulled fall_slew_ns] < [dict get $plain fall_slew_ns]}]
} -result {0 0 1 1}

# MISSING EDGES
test leg-balance-disabled {a disabled leg gives no edge and fails} -body {
    lassign [run_deck bench/leg_balance.sp shd_tbuf_leg {{VEN EN 0 {vdd}} {VEN EN 0 0}}] code figures
    list $code [dict size $figures]
} -result {1 0}

test leg-internal-missing-net {a predriver net that is not there fails} -body {
    lassign [run_deck bench/leg_internal.sp shd_tbuf3 {xdut.l2_pg xdut.l9_pg}] code figures
    expr {$code != 0 && ![dict exists $figures pg_ratio]}
} -result 1

test output-stage-no-load-edge {a stage held off gives no edge and fails} -body {
    lassign [run_deck bench/output_stage.sp {} {{PULSE({vdd} 0 1n} {PULSE({vdd} {vdd} 1n}}] code figures
    list $code [dict size $figures]
} -result {1 0}

# KEEPER CONTENTION
# The deck carries its own corner and temperature, so it runs as it is.
proc run_keeper {{edit {}}} {
    return [simulate keeper [read_deck bench/keeper_contention.sp] $edit]
}

test keeper-stall-and-takeover {a kit-strength keeper stalls Z, the weak one lets it rise} -body {
    lassign [run_keeper] code figures
    list $code \
        [expr {[dict get $figures z_settled_kit_keeper_frozen] < 0.62}] \
        [expr {[dict get $figures z_settled_weak_keeper_frozen] > 1.1}] \
        [expr {[dict get $figures kit_keeper_down_over_driver_up] > 1}] \
        [expr {[dict get $figures weak_keeper_down_over_driver_up] < 0.1}]
} -result {0 1 1 1 1}

test keeper-no-takeover-fails {drivers that are never enabled stop the run} -body {
    lassign [run_keeper {{pwl(0 {supply} 1n {supply} 1.05n 0)} {pwl(0 {supply} 1n {supply} 1.05n {supply})}}] code figures
    list $code [dict exists $figures delay_rise_alone]
} -result {1 0}

cleanupTests
