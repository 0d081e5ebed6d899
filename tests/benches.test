package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root gen sim.tcl]
set run_count 0

# RUNNER
# Each run gets a fresh folder under the test directory. An edit that finds
# nothing to replace stops the test, since the deck would then run unedited.
proc edit_deck {text edit} {
    foreach {from to} $edit {
        if {[string first $from $text] < 0} {
            error "edit '$from' is not in the deck"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc simulate {name text corner temperature {cells {}}} {
    set folder [makeDirectory bench.$name.[incr ::run_count]]
    set result [sim::simulate $folder $text $corner $temperature $cells]
    if {[dict get $result code] ne "0"} {
        return [list [dict get $result code] {}]
    }
    return [list 0 [sim::figures $result]]
}

proc read_deck {deck} {
    set handle [open [file join $::root $deck] r]
    set text [read $handle]
    close $handle
    return $text
}

# Wraps a bench deck the way signoff does, at tt and 25 C on the schematic.
proc run_deck {deck {cells {}} {edit {}}} {
    set text [edit_deck [read_deck $deck] $edit]
    set netlists [lmap cell $cells {file join $::root cells $cell.spice}]
    return [simulate [file rootname [file tail $deck]] $text tt 25 $netlists]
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
# The deck runs at tt and 27 C, the point its report gives first.
proc run_keeper {{edit {}}} {
    return [simulate keeper [edit_deck [read_deck bench/keeper_contention.sp] $edit] tt 27]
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
