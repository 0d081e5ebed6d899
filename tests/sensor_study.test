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

# CORNER ORDER
# The case files hold the 27 C lines of a sensor table run, copied from its log.
test sensor_study-order-good {a table whose sensors put tt between their fast and slow corners passes} -body {
    sensor_study::corner_order [file join $cases sensor_study_order_good.txt]
} -result {}

test sensor_study-order-fs {a PMOS sensor that reads fs above tt fails by sensor and corner} -body {
    sensor_study::corner_order [file join $cases sensor_study_order_fs.txt]
} -result {{shd_psens_s reads fs as no slower than tt}}

test sensor_study-order-cut {a table without one reading fails} -body {
    sensor_study::corner_order [file join $cases sensor_study_order_cut.txt]
} -returnCodes error -match glob -result {no reading of shd_nsens_s at fs and 27 C in *}

test sensor_study-order-garbled {a garbled node fails} -body {
    sensor_study::corner_order [file join $cases sensor_study_order_garbled.txt]
} -returnCodes error -match glob -result {no reading of shd_nsens_f at sf and 27 C in *}

# SUMMARY
proc result {dies sigmas resistor area {order {}}} {
    lassign $sigmas pf ps nf ns
    return [dict create order $order dies_within_ratio $dies median_worse_ratio 0.575 \
        psens_f_costly_margin_sigmas $pf psens_s_costly_margin_sigmas $ps nsens_f_costly_margin_sigmas $nf nsens_s_costly_margin_sigmas $ns \
        psens_f_margin_sigmas -1 psens_s_margin_sigmas -2 nsens_f_margin_sigmas -3 nsens_s_margin_sigmas -4 \
        resistor_worst_ratio $resistor mean_named 13.5 gate_area $area]
}

test sensor_study-rank-dies {more dies within the ratio ranks first, in either order} -body {
    list [sensor_study::rank [dict create a [result 26 {1 1 1 1} 0.8 10] b [result 27 {0.1 1 1 1} 0.9 20]]] \
        [sensor_study::rank [dict create b [result 27 {0.1 1 1 1} 0.9 20] a [result 26 {1 1 1 1} 0.8 10]]]
} -result {{b a} {b a}}

test sensor_study-rank-sigmas {with equal dies, the larger least margin over sigma ranks first, in either order} -body {
    list [sensor_study::rank [dict create a [result 20 {3 0.5 3 3} 0.5 10] b [result 20 {0.6 2 2 2} 0.9 20]]] \
        [sensor_study::rank [dict create b [result 20 {0.6 2 2 2} 0.9 20] a [result 20 {3 0.5 3 3} 0.5 10]]]
} -result {{b a} {b a}}

test sensor_study-rank-resistor-area {then the lower resistor ratio, then the smaller area, in either order} -body {
    list [sensor_study::rank [dict create a [result 20 {1 1 1 1} 0.7 10] b [result 20 {1 1 1 1} 0.6 20] c [result 20 {1 1 1 1} 0.6 15]]] \
        [sensor_study::rank [dict create c [result 20 {1 1 1 1} 0.6 15] b [result 20 {1 1 1 1} 0.6 20] a [result 20 {1 1 1 1} 0.7 10]]]
} -result {{c b a} {c b a}}

test sensor_study-rank-order-last {a candidate whose corner order fails ranks last} -body {
    sensor_study::rank [dict create a [result 0 {0 0 0 0} 1 1 {{shd_psens_s reads fs as no slower than tt}}] b [result 1 {0 0 0 0} 1 1]]
} -result {b a}

test sensor_study-row {a candidate's row keeps each figure in its own column} -body {
    list [sensor_study::row x [result 26 {0.7 -0.4 2.7 7.4} 0.8493 9.12]] \
        [sensor_study::row y [result 0 {0 0 0 0} 1 1.5 {{shd_psens_s reads fs as no slower than tt}}]]
} -result {{| x | holds | 26 | 0.575 | 0.70 / -0.40 / 2.70 / 7.40 | -1.00 / -2.00 / -3.00 / -4.00 | 0.849 | 13.50 | 9.1 |} {| y | fails: shd_psens_s reads fs as no slower than tt |  |  |  |  |  |  |  | 1.5 |}}

test sensor_study-gate-area {the node devices count, and a MOS sink counts, an rppd sink does not, a mixed sink by its NMOS} -body {
    set config {psens_f {diode_width 4 diode_length 0.5 sink mixed sink_width 0.5 sink_length 40 mos_width 0.5 mos_length 3}
        psens_s {diode_width 2 diode_length 1 sink rst sink_width 1 sink_length 3}
        nsens_f {diode_width 1 diode_length 0.25 sink rppd sink_width 0.5 sink_length 30}
        nsens_s {diode_width 3 diode_length 2 sink node sink_width 2 sink_length 0.5}}
    sensor_study::gate_area $config
} -result 15.75

# COMMAND
proc study {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bench sensor_study.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test sensor_study-usage {no parameter file, or a code table that is not there, is refused} -body {
    lassign [study] status line
    lassign [study --codes [file join $cases no_such_codes.vh] configs/default.tcl] status_codes line_codes
    list $status [string match usage:* $line] $status_codes [string match "sensor_study: no code table *no_such_codes.vh" $line_codes]
} -result {2 1 2 1}

# The parameter file fails in the schematic writer, before any simulation.
test sensor_study-bad-config {a parameter file the generator refuses fails the study} -body {
    study [file join $cases config_sensor_rppd_narrow.tcl]
} -match glob -result {1 {sensor_study: config_sensor_rppd_narrow: schematic.tcl failed: *sink_width 0.495 is under 0.5 um* (see *schematic.log)}}

cleanupTests
