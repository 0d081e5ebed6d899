package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench sensor_study.tcl]

# DRIFT
# The case file holds the drift lines of a sensor table run, copied from its log.
test sensor_study-drift {each sensor's drift range is read in mV} -body {
    dict map {name value} [sensor_study::drift [file join $cases sensor_study_drift.txt]] {
        format %.1f $value
    }
} -result {psens_f_drift_mv 2.9 psens_s_drift_mv 5.0 nsens_f_drift_mv 18.1 nsens_s_drift_mv 6.3}

test sensor_study-drift-missing {a log without one sensor's drift fails by name} -body {
    sensor_study::drift [file join $cases sensor_study_drift_cut.txt]
} -returnCodes error -match glob -result {no drift range of shd_nsens_s in *}

test sensor_study-drift-garbled {a garbled range fails} -body {
    sensor_study::drift [file join $cases sensor_study_drift_garbled.txt]
} -returnCodes error -match glob -result {no drift range of shd_nsens_s in *}

test sensor_study-drift-no-log {a log that is not there fails} -body {
    sensor_study::drift [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log*}

# NETLIST
test sensor_study-netlist-missing {a views folder without one cell's schematic fails} -body {
    set views [makeDirectory views_cut]
    file mkdir [file join $views cells]
    foreach cell {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f} {
        makeFile "* $cell" $cell.spice [file join $views cells]
    }
    sensor_study::netlist $views [makeDirectory netlist_cut]
} -returnCodes error -match glob -result {no schematic *shd_nsens_s.spice}

# SUMMARY
# Unequal figures in each column, so that a column taken from the wrong sensor shows.
test sensor_study-row {a candidate's row keeps each figure in its own column} -body {
    set figures {named_27C 5 named_m40C 4 named_125C 3 named_all 12
        psens_f_margin_mv 1.04 psens_f_drift_mv 2 psens_f_3sigma_mv 3
        psens_s_margin_mv -4 psens_s_drift_mv 5 psens_s_3sigma_mv 6
        nsens_f_margin_mv 7 nsens_f_drift_mv 8 nsens_f_3sigma_mv 9
        nsens_s_margin_mv 10 nsens_s_drift_mv 11 nsens_s_3sigma_mv 12
        rise_ratio 0.4337 fall_ratio 0.61294}
    list [sensor_study::row x $figures 30] [sensor_study::row x $figures 0]
} -result {{| x | 5 | 4 | 3 | 12 | 1.0 / 2.0 / 3.0 | -4.0 / 5.0 / 6.0 | 7.0 / 8.0 / 9.0 | 10.0 / 11.0 / 12.0 | 0.434 | 0.613 |} {| x | 5 | 4 | 3 | 12 | 1.0 / 2.0 | -4.0 / 5.0 | 7.0 / 8.0 | 10.0 / 11.0 | 0.434 | 0.613 |}}

test sensor_study-resistor-row {the resistor corners keep their own columns} -body {
    sensor_study::resistor_row x {named_all_res_bcs 12 rise_ratio_res_bcs 0.5 fall_ratio_res_bcs 0.61
        named_all_res_wcs 13 rise_ratio_res_wcs 0.7 fall_ratio_res_wcs 0.8}
} -result {| x | 12 | 0.500 | 0.610 | 13 | 0.700 | 0.800 |}

# COMMAND
proc study {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bench sensor_study.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test sensor_study-usage {no parameter file, or a sample count under 2, is refused} -body {
    lassign [study] status line
    lassign [study --samples 1 configs/default.tcl] status_samples line_samples
    list $status [string match usage:* $line] $status_samples $line_samples
} -result {2 1 2 {sensor_study: --samples '1' is not a count of 2 or more}}

# The parameter file fails in the schematic writer, before any simulation.
test sensor_study-bad-config {a parameter file the generator refuses fails the study} -body {
    study [file join $cases config_sensor_rppd_narrow.tcl]
} -match glob -result {1 {sensor_study: config_sensor_rppd_narrow: schematic.tcl failed: *sink_width 0.495 is under 0.5 um* (see *schematic.log)}}

cleanupTests
