set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sim.tcl]

namespace eval sensor_study {
    variable root $::root
    variable cells {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}
    variable sensors {psens_f psens_s nsens_f nsens_s}
    variable driver bench/driver_table.csv
    variable codes block/rtl/shd_codes.vh
    variable senses block/rtl/shd_flags.vh

    # The fifteen points hold resistors typical. A sink made of rppd also meets
    # its own corners, so each candidate's table is run again at both.
    variable resistor_corners {res_bcs res_wcs}
}

proc sensor_study::fail {message} {
    return -code error -level 2 $message
}

# STEPS
# Each step is a script of its own, run as a child so that its own checks and
# exit codes stand. Its output is kept beside the candidate's runs.
proc sensor_study::step {log args} {
    set failed [catch {exec -ignorestderr -- {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        set last [lindex [split [string trim $output] \n] end]
        fail "[file tail [lindex $args 1]] failed: $last (see $log)"
    }
    return [sim::read_figures $output $log]
}

# One netlist that includes the six cells, for the sensor table.
proc sensor_study::netlist {views folder} {
    variable cells
    set path [file join $folder sensors.spice]
    set handle [open $path w]
    puts $handle "* Cells of the sensor table, written by bench/sensor_study.tcl"
    foreach cell $cells {
        set file [file normalize [file join $views cells $cell.spice]]
        if {![file isfile $file]} {
            fail "no schematic $file"
        }
        puts $handle ".include $file"
    }
    close $handle
    return $path
}

# Latched spread of one flag table, as its figures.
proc sensor_study::spread {flags log} {
    variable root
    variable driver
    variable codes
    variable senses
    return [step $log [info nameofexecutable] [file join $root bench latched_spread.tcl] \
        [file join $root $driver] [file join $root $codes] [file join $root $senses] $flags]
}

# CANDIDATE
# Returns the candidate's figures: named counts, margins, drift, spread ratios,
# the named count and ratios with resistors at each of their corners and, with
# samples, three sigma of each sensor's difference.
proc sensor_study::candidate {config folder samples} {
    variable root
    variable resistor_corners
    set tclsh [info nameofexecutable]

    file delete -force $folder
    file mkdir $folder
    step [file join $folder schematic.log] $tclsh [file join $root gen schematic.tcl] \
        $config [file join $folder views]
    set netlist [netlist [file join $folder views] $folder]

    set figures [step [file join $folder table.log] $tclsh [file join $root bench sensor_table.tcl] \
        --drift --folder [file join $folder table] $netlist]
    set spread [spread [file join $folder table flags.csv] [file join $folder spread.log]]
    foreach name {rise_ratio fall_ratio worst_ratio} {
        dict set figures $name [dict get $spread $name]
    }
    foreach section $resistor_corners {
        set table [step [file join $folder table_$section.log] $tclsh [file join $root bench sensor_table.tcl] \
            --resistors $section --folder [file join $folder table_$section] $netlist]
        set spread [spread [file join $folder table_$section flags.csv] [file join $folder spread_$section.log]]
        dict set figures named_all_$section [dict get $table named_all]
        foreach name {rise_ratio fall_ratio} {
            dict set figures ${name}_$section [dict get $spread $name]
        }
    }
    if {$samples > 0} {
        set mismatch [step [file join $folder samples.log] $tclsh [file join $root bench sensor_table.tcl] \
            --samples $samples --folder [file join $folder samples] $netlist]
        set figures [dict merge $figures $mismatch]
    }

    return [dict merge $figures [drift [file join $folder table.log]]]
}

# DRIFT
# The drift lines carry no figure, so they are read from the table's log, one
# range in V for each sensor.
proc sensor_study::drift {log} {
    variable sensors
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach sensor $sensors {
        if {![regexp -line "^drift tt shd_$sensor .*, range (\\S+)\$" $text -> range]
                || ![string is double -strict $range]} {
            fail "no drift range of shd_$sensor in $log"
        }
        dict set figures ${sensor}_drift_mv [expr {$range * 1000}]
    }
    return $figures
}

# SUMMARY
proc sensor_study::row {name figures samples} {
    variable sensors
    set cells [list $name]
    foreach count {named_27C named_m40C named_125C named_all} {
        lappend cells [dict get $figures $count]
    }
    foreach sensor $sensors {
        set text [format "%.1f / %.1f" [dict get $figures ${sensor}_margin_mv] \
            [dict get $figures ${sensor}_drift_mv]]
        if {$samples > 0} {
            append text [format " / %.1f" [dict get $figures ${sensor}_3sigma_mv]]
        }
        lappend cells $text
    }
    foreach ratio {rise_ratio fall_ratio} {
        lappend cells [format %.3f [dict get $figures $ratio]]
    }
    return "| [join $cells { | }] |"
}

proc sensor_study::resistor_row {name figures} {
    variable resistor_corners
    set cells [list $name]
    foreach section $resistor_corners {
        lappend cells [dict get $figures named_all_$section] \
            [format %.3f [dict get $figures rise_ratio_$section]] \
            [format %.3f [dict get $figures fall_ratio_$section]]
    }
    return "| [join $cells { | }] |"
}

proc sensor_study::main {arguments} {
    variable root
    set usage "usage: tclsh bench/sensor_study.tcl \[--samples N\] CONFIG..."
    set samples 0
    if {[lindex $arguments 0] eq "--samples"} {
        set samples [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![regexp {^[1-9][0-9]*$} $samples] || $samples < 2} {
            puts stderr "sensor_study: --samples '$samples' is not a count of 2 or more"
            exit 2
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr $usage
        exit 2
    }

    set rows {}
    set resistor_rows {}
    foreach config $arguments {
        set name [file rootname [file tail $config]]
        set folder [file join $root build sensor_study $name]
        if {[catch {candidate [file normalize $config] $folder $samples} figures]} {
            puts stderr "sensor_study: $name: $figures"
            exit 1
        }
        lappend rows [row $name $figures $samples]
        lappend resistor_rows [resistor_row $name $figures]
        puts "$name done, runs in $folder"
    }

    set heading "| candidate | named 27 C | named -40 C | named 125 C | named of 15"
    foreach sensor {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
        append heading " | $sensor margin / drift[expr {$samples > 0 ? { / 3 sigma} : {}}] (mV)"
    }
    append heading " | rise ratio | fall ratio |"
    puts ""
    puts $heading
    puts "|[string repeat ---| 11]"
    puts [join $rows \n]

    variable resistor_corners
    set heading "| candidate"
    foreach section $resistor_corners {
        append heading " | named of 15, $section | rise ratio, $section | fall ratio, $section"
    }
    puts ""
    puts "$heading |"
    puts "|[string repeat ---| [expr {1 + 3 * [llength $resistor_corners]}]]"
    puts [join $resistor_rows \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sensor_study::main $::argv
}
