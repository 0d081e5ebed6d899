set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench tables.tcl]
source [file join $root gen config.tcl]

namespace eval sensor_study {
    variable root $::root
    variable cells {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}
    variable sensors {psens_f psens_s nsens_f nsens_s}
    variable driver bench/driver_table.csv
    variable codes block/rtl/shd_codes.vh
    variable senses block/rtl/shd_flags.vh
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
proc sensor_study::spread {flags log codes} {
    variable root
    variable driver
    variable senses
    return [step $log [info nameofexecutable] [file join $root bench latched_spread.tcl] \
        [file join $root $driver] $codes [file join $root $senses] $flags]
}

# CORNER ORDER
# Each sensor's node minus trip at 27 C must put its own device's fast corners
# on one side of tt and its slow corners on the other. A candidate that fails
# names no cross corner whatever its bias, so its dies are not drawn.
proc sensor_study::corner_order {log} {
    variable sensors
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set failures {}
    foreach sensor $sensors {
        set difference {}
        foreach corner $sim::corners {
            if {![regexp -line "^${corner}_27C shd_$sensor node (\\S+) switch \\S+ difference \\S+ trip (\\S+) margin" \
                    $text -> node trip] || ![string is double -strict $node] || ![string is double -strict $trip]} {
                fail "no reading of shd_$sensor at $corner and 27 C in $log"
            }
            dict set difference $corner [expr {$node - $trip}]
        }
        if {[string index $sensor 0] eq "p"} {
            set fast {ff sf}
            set slow {ss fs}
        } else {
            set fast {ff fs}
            set slow {ss sf}
        }
        set sign [expr {[dict get $difference ff] > [dict get $difference ss] ? 1 : -1}]
        set typical [dict get $difference tt]
        foreach corner $fast {
            if {$sign * ([dict get $difference $corner] - $typical) <= 0} {
                lappend failures "shd_$sensor reads $corner as no faster than tt"
            }
        }
        foreach corner $slow {
            if {$sign * ([dict get $difference $corner] - $typical) >= 0} {
                lappend failures "shd_$sensor reads $corner as no slower than tt"
            }
        }
    }
    return $failures
}

# GATE AREA
# The node devices' gate area in um2, and the sink's MOS device where it has one.
proc sensor_study::gate_area {config} {
    set area 0.0
    foreach sensor $::sensor_study::sensors {
        set values [dict get $config $sensor]
        set area [expr {$area + [dict get $values diode_width] * [dict get $values diode_length]}]
        switch -- [dict get $values sink] {
            rst - node {
                set area [expr {$area + [dict get $values sink_width] * [dict get $values sink_length]}]
            }
            mixed {
                set area [expr {$area + [dict get $values mos_width] * [dict get $values mos_length]}]
            }
        }
    }
    return $area
}

# CANDIDATE
# Returns the candidate's figures: named counts, margins and drift of the
# nominal table, its latched ratios, the corner order and, where the order
# holds, the die bench's figures.
proc sensor_study::candidate {config folder codes} {
    variable root
    set tclsh [info nameofexecutable]

    file delete -force $folder
    file mkdir $folder
    step [file join $folder schematic.log] $tclsh [file join $root gen schematic.tcl] \
        $config [file join $folder views]
    set netlist [netlist [file join $folder views] $folder]

    # NOMINAL TABLE
    set log [file join $folder table.log]
    set figures [step $log $tclsh [file join $root bench sensor_table.tcl] \
        --drift --folder [file join $folder table] $netlist]
    set spread [spread [file join $folder table flags.csv] [file join $folder spread.log] $codes]
    foreach name {rise_ratio fall_ratio worst_ratio} {
        dict set figures $name [dict get $spread $name]
    }
    set figures [dict merge $figures [drift $log]]

    # DIES
    set order [corner_order $log]
    dict set figures order $order
    if {[llength $order] == 0} {
        set dies [step [file join $folder dies.log] $tclsh [file join $root bench sensor_dies.tcl] \
            --codes $codes --folder [file join $folder dies] $netlist]
        set figures [dict merge $figures $dies]
    }
    return $figures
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
# Candidates rank by dies within the ratio, then by the least of the four
# flags' margin over sigma where a misread costs, then by the resistor ratio,
# then by gate area. A candidate whose corner order fails ranks last.
proc sensor_study::least_sigmas {figures} {
    variable sensors
    return [tcl::mathfunc::min {*}[lmap sensor $sensors {dict get $figures ${sensor}_costly_margin_sigmas}]]
}

proc sensor_study::rank {results} {
    set ordered {}
    set failed {}
    dict for {name figures} $results {
        if {[llength [dict get $figures order]] > 0} {
            lappend failed $name
            continue
        }
        lappend ordered [list $name [dict get $figures dies_within_ratio] [least_sigmas $figures] \
            [dict get $figures resistor_worst_ratio] [dict get $figures gate_area]]
    }
    set ordered [lsort -real -index 4 -increasing $ordered]
    set ordered [lsort -real -index 3 -increasing $ordered]
    set ordered [lsort -real -index 2 -decreasing $ordered]
    set ordered [lsort -integer -index 1 -decreasing $ordered]
    return [concat [lmap entry $ordered {lindex $entry 0}] $failed]
}

proc sensor_study::row {name figures} {
    variable sensors
    set cells [list $name]
    if {[llength [dict get $figures order]] > 0} {
        lappend cells "fails: [join [dict get $figures order] {, }]"
        foreach column {1 2 3 4 5 6 7} {
            lappend cells {}
        }
    } else {
        lappend cells holds [dict get $figures dies_within_ratio] \
            [format %.3f [dict get $figures median_worse_ratio]]
        lappend cells [join [lmap sensor $sensors {format %.2f [dict get $figures ${sensor}_costly_margin_sigmas]}] { / }]
        lappend cells [join [lmap sensor $sensors {format %.2f [dict get $figures ${sensor}_margin_sigmas]}] { / }]
        lappend cells [format %.3f [dict get $figures resistor_worst_ratio]] \
            [format %.2f [dict get $figures mean_named]]
    }
    lappend cells [format %.1f [dict get $figures gate_area]]
    return "| [join $cells { | }] |"
}

proc sensor_study::nominal_row {name figures} {
    variable sensors
    set cells [list $name]
    foreach count {named_27C named_m40C named_125C named_all} {
        lappend cells [dict get $figures $count]
    }
    foreach sensor $sensors {
        lappend cells [format "%.1f / %.1f" [dict get $figures ${sensor}_margin_mv] \
            [dict get $figures ${sensor}_drift_mv]]
    }
    lappend cells [format %.3f [dict get $figures rise_ratio]] [format %.3f [dict get $figures fall_ratio]]
    return "| [join $cells { | }] |"
}

proc sensor_study::main {arguments} {
    variable root
    variable codes
    set usage "usage: tclsh bench/sensor_study.tcl \[--codes CODES.vh\] CONFIG..."
    set table [file join $root $codes]
    if {[lindex $arguments 0] eq "--codes"} {
        set table [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
        if {![file isfile $table]} {
            puts stderr "sensor_study: no code table $table"
            exit 2
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr $usage
        exit 2
    }

    set start [clock seconds]
    set results {}
    foreach config $arguments {
        set name [file rootname [file tail $config]]
        set folder [file join $root build sensor_study $name]
        if {[catch {
            set figures [candidate [file normalize $config] $folder $table]
            dict set figures gate_area [gate_area [config::load [file normalize $config]]]
        } message]} {
            puts stderr "sensor_study: $name: $message"
            exit 1
        }
        dict set results $name $figures
        puts "$name done, runs in $folder"
    }

    puts ""
    puts "| candidate | corner order at 27 C | dies within 0.6 of 30 | median worse ratio | least margin over sigma where a misread costs, PF / PS / NF / NS | at every point | resistor worst ratio | mean points named | node gate area (um2) |"
    puts "|[string repeat ---| 9]"
    foreach name [rank $results] {
        puts [row $name [dict get $results $name]]
    }

    puts ""
    set heading "| candidate | named 27 C | named -40 C | named 125 C | named of 15"
    foreach sensor {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
        append heading " | $sensor margin / drift (mV)"
    }
    puts "$heading | rise ratio | fall ratio |"
    puts "|[string repeat ---| 11]"
    foreach name [rank $results] {
        puts [nominal_row $name [dict get $results $name]]
    }
    puts ""
    puts "code table [tables::name $table], [llength $arguments] candidates in [expr {[clock seconds] - $start}] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sensor_study::main $::argv
}
