namespace eval sensor_table {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable supply 1.2
    variable senses_file [file join $root block rtl shd_flags.vh]

    # Each sensor's flag, the short name of its figures, and its chain.
    variable sensors {
        shd_psens_f {flag PF name psens_f chain fast}
        shd_psens_s {flag PS name psens_s chain slow}
        shd_nsens_f {flag NF name nsens_f chain fast}
        shd_nsens_s {flag NS name nsens_s chain slow}
    }
    variable chains {
        fast {shd_skinv_hi shd_skinv_lo shd_skinv_lo}
        slow {shd_skinv_hi shd_skinv_hi shd_skinv_lo}
    }
    variable ports {
        shd_skinv_hi {A ZN VDD VSS}
        shd_skinv_lo {A ZN VDD VSS}
        shd_psens_f {RST PF VDD VSS}
        shd_psens_s {RST PS VDD VSS}
        shd_nsens_f {RST NF VDD VSS}
        shd_nsens_s {RST NS VDD VSS}
    }

    # Every figure is a node voltage of a circuit fed from 0 and VDD alone, so
    # one further outside the rails than this was misread.
    variable rail_slack 0.01

    # The chain copies have the devices of the sensor's own chain, so a flag
    # on the wrong side of its trip by more than this means the netlist's
    # chain is not the one the bench copies.
    variable agreement 1e-4
}
source [file join $sensor_table::here tables.tcl]

proc sensor_table::fail {message} {
    return -code error -level 2 -errorcode {SHARD SENSOR_TABLE} $message
}

# NETLIST
# Returns the text of a netlist and of every file it includes. signoff hands
# over a netlist that includes the cells' own files.
proc sensor_table::netlist_text {netlist {seen {}}} {
    set netlist [file normalize $netlist]
    if {$netlist in $seen} {
        return {}
    }
    lappend seen $netlist
    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    # Continuation lines join the line above them.
    regsub -all {\n[ \t]*\+} $text { } text
    set all $text
    foreach {line path} [regexp -all -inline -line -nocase {^[ \t]*\.inc(?:lude)?[ \t]+"?([^"\s]+)"?} $text] {
        set path [file join [file dirname $netlist] $path]
        if {![file isfile $path]} {
            fail "$netlist includes $path, which is not there"
        }
        append all \n [netlist_text $path $seen]
    }
    return $all
}

# The deck connects every cell by position, so each of the six must be there
# with its ports in the schematic's order.
proc sensor_table::check_netlist {netlist folder} {
    variable ports
    if {![file isfile $netlist]} {
        fail "no netlist $netlist, nothing was run in $folder"
    }
    set found {}
    foreach line [split [netlist_text $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            if {![dict exists $found $name]} {
                dict set found $name [lrange $words 2 end]
            }
        }
    }
    set missing {}
    dict for {cell cell_ports} $ports {
        if {![dict exists $found $cell]} {
            lappend missing $cell
            continue
        }
        set given [dict get $found $cell]
        if {[string tolower $given] ne [string tolower $cell_ports]} {
            fail "$netlist has $cell with ports '[join $given]', not '[join $cell_ports]', nothing was run in $folder"
        }
    }
    if {[llength $missing] > 0} {
        fail "$netlist has no subcircuit [join $missing {, }], nothing was run in $folder"
    }
}

# DECK
proc sensor_table::deck {} {
    variable sensors
    variable chains

    set text "corner sensors with RST high, the first stage's switching point and the chains' trip points\n"
    append text "\n* SUPPLIES\nVDD VDD 0 {vdd}\nVSS VSS 0 0\nVRST RST 0 {vdd}\n"

    append text "\n* SENSORS\n"
    dict for {cell sensor} $sensors {
        append text "X[dict get $sensor name] RST [dict get $sensor flag] VDD VSS $cell\n"
    }

    append text "\n* SWITCHING POINT\n"
    append text "XSWITCH SWITCH SWITCH VDD VSS shd_skinv_hi\n"

    # Each copy has its own input, so that each sweep moves one chain alone.
    append text "\n* CHAIN COPIES\n"
    dict for {chain cells} $chains {
        set input [string toupper $chain]
        append text "V$input $input 0 0\n"
        set from $input
        set stage 0
        foreach cell $cells {
            set to $input[incr stage]
            append text "X$to $from $to VDD VSS $cell\n"
            set from $to
        }
    }

    append text "\n.control\nset num_threads=1\nop\n"
    append text "\n* LEVELS\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "let ${name}_node_level = v(x$name.node)\n"
        append text "echo \"${name}_node = \$&${name}_node_level\"\n"
        append text "let ${name}_flag_level = v([string tolower [dict get $sensor flag]])\n"
        append text "echo \"${name}_flag = \$&${name}_flag_level\"\n"
    }
    append text "let switch_level = v(switch)\necho \"switch = \$&switch_level\"\n"

    # A sweep in 1 mV steps finds where the output crosses VDD/2 to within a
    # step, and a sweep in 10 uV steps 2 mV either side gives the trip point.
    # Each crossing starts negative, so a chain that never crosses stops the
    # run with a non-zero exit in place of printing a number.
    append text "\n* TRIP POINTS\n"
    dict for {chain cells} $chains {
        set output v($chain[llength $cells])
        append text [string map [list @CHAIN@ $chain @OUTPUT@ $output] {let top = vecmax(v(vdd))
dc v@CHAIN@ 0 $&top 1e-3
let half = vecmax(v(vdd)) / 2
let @CHAIN@_coarse = -1
meas dc @CHAIN@_coarse when @OUTPUT@=$&half
if @CHAIN@_coarse < 0
  echo "sensor_table: the @CHAIN@ chain's output never crosses VDD/2"
  quit 1
end
let low = @CHAIN@_coarse - 2e-3
let high = @CHAIN@_coarse + 2e-3
dc v@CHAIN@ $&low $&high 1e-5
let half = vecmax(v(vdd)) / 2
let @CHAIN@_crossing = -1
meas dc @CHAIN@_crossing when @OUTPUT@=$&half
if @CHAIN@_crossing < 0
  echo "sensor_table: the @CHAIN@ chain's output does not cross VDD/2 near its coarse crossing"
  quit 1
end
echo "@CHAIN@_trip = $&@CHAIN@_crossing"
}]
    }
    append text "quit\n.endc\n\n.end\n"
    return $text
}

# RUNS
proc sensor_table::points {} {
    set points {}
    foreach corner $sim::corners {
        foreach temperature $tables::temperatures {
            lappend points [list $corner $temperature]
        }
    }
    return $points
}

# Writes one deck a point, or one a sample at tt and 27 C, each into its own
# folder, and returns a dict of run names and folders. Sample k is drawn from
# mos_tt_mismatch with seed k. ngspice draws each device's mismatch apart,
# the same again for the same seed and anew for another seed, which
# sim-sample-seeds in tests/sim.test checks on a pair of diodes.
proc sensor_table::prepare {netlist folder {samples 0}} {
    variable supply
    check_netlist $netlist $folder
    file mkdir $folder
    set runs {}
    if {$samples == 0} {
        foreach entry [points] {
            lassign $entry corner temperature
            set name [tables::point $corner $temperature]
            set run [file join $folder $name]
            sim::prepare $run [sim::deck [deck] $corner $temperature [list $netlist] $supply]
            dict set runs $name $run
        }
        return $runs
    }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set name sample_$sample
        set run [file join $folder $name]
        sim::prepare $run [sim::deck [deck] tt 27 [list $netlist] $supply $sample]
        dict set runs $name $run
    }
    return $runs
}

# READINGS
# Returns a dict of switch, trip {fast F slow S} and, by sensor cell, node
# and output, all in volts.
proc sensor_table::reading {result} {
    variable sensors
    variable chains
    variable supply
    variable rail_slack
    set folder [dict get $result folder]
    set names {switch}
    dict for {cell sensor} $sensors {
        lappend names [dict get $sensor name]_node [dict get $sensor name]_flag
    }
    foreach chain [dict keys $chains] {
        lappend names ${chain}_trip
    }
    set figures [sim::figures $result $names]
    foreach name $names {
        set value [dict get $figures $name]
        if {$value < -$rail_slack || $value > $supply + $rail_slack} {
            fail "figure $name in $folder is $value, not a level between 0 and $supply V"
        }
    }

    set reading [dict create switch [dict get $figures switch]]
    foreach chain [dict keys $chains] {
        dict set reading trip $chain [dict get $figures ${chain}_trip]
    }
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        dict set reading $cell [dict create node [dict get $figures ${name}_node] \
            output [dict get $figures ${name}_flag]]
    }
    return $reading
}

# Runs every folder and returns a dict of run names and readings.
proc sensor_table::measure {runs {jobs {}}} {
    if {[catch {sim::read_all $runs [namespace current]::reading $jobs} readings]} {
        fail $readings
    }
    return $readings
}

# TABLE
# The flag is 1 while the node is below its chain's trip, so the margin is
# the node's distance from the trip on the side that gives the expected level.
proc sensor_table::margin {node trip expected} {
    if {$expected} {
        return [expr {$trip - $node}]
    }
    return [expr {$node - $trip}]
}

proc sensor_table::level {output} {
    variable supply
    return [expr {$output > $supply / 2.0 ? 1 : 0}]
}

# Returns a dict by corner and temperature of the point's rows, a dict by
# sensor cell of node, switch, difference, trip, margin, level and expected.
proc sensor_table::table {readings senses} {
    variable sensors
    set expected [tables::perfect_table $senses]
    set table {}
    foreach entry [points] {
        lassign $entry corner temperature
        set name [tables::point $corner $temperature]
        if {![dict exists $readings $name]} {
            fail "no reading for $name"
        }
        set reading [dict get $readings $name]
        dict for {cell sensor} $sensors {
            set flag [dict get $sensor flag]
            set node [dict get $reading $cell node]
            set switch [dict get $reading switch]
            set trip [dict get $reading trip [dict get $sensor chain]]
            set want [dict get $expected $corner $temperature $flag]
            dict set table $corner $temperature $cell [dict create node $node switch $switch \
                difference [expr {$node - $switch}] trip $trip \
                margin [margin $node $trip $want] \
                level [level [dict get $reading $cell output]] expected $want]
        }
    }
    return $table
}

proc sensor_table::named {rows} {
    dict for {cell row} $rows {
        if {[dict get $row level] != [dict get $row expected]} {
            return 0
        }
    }
    return 1
}

proc sensor_table::least {values} {
    if {[llength $values] == 0} {
        fail "no values for a least margin"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Returns a dict of the figures: the named counts and, by sensor, its least
# margin in mV.
proc sensor_table::figures {table} {
    variable sensors
    set figures {}
    foreach temperature $tables::temperatures {
        set count 0
        foreach corner $sim::corners {
            incr count [named [dict get $table $corner $temperature]]
        }
        dict set figures named_[string map {- m} $temperature]C $count
    }
    dict set figures named_all [expr {[dict get $figures named_m40C] +
        [dict get $figures named_27C] + [dict get $figures named_125C]}]
    dict for {cell sensor} $sensors {
        set margins {}
        foreach entry [points] {
            lappend margins [dict get $table {*}$entry $cell margin]
        }
        dict set figures [dict get $sensor name]_margin_mv [expr {[least $margins] * 1000}]
    }
    return $figures
}

# REPORT
# signoff reads every line with " = " as a figure, so other lines may not
# carry one.
proc sensor_table::line {text} {
    if {[string first " = " $text] >= 0} {
        fail "the line '$text' would be read as a figure"
    }
    return $text
}

proc sensor_table::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string match *_mv $name]} {
            lappend lines [format "%s = %.1f" $name $value]
        } else {
            lappend lines [format "%s = %d" $name $value]
        }
    }
    return $lines
}

proc sensor_table::report {table {drift 0}} {
    variable sensors
    variable agreement
    set lines {}

    # SENSORS AT EACH POINT
    foreach entry [points] {
        set point [tables::point {*}$entry]
        dict for {cell sensor} $sensors {
            set row [dict get $table {*}$entry $cell]
            lappend lines [line [format "%s %s node %.4f switch %.4f difference %+.4f trip %.4f margin %+.4f %s %d expected %d" \
                $point $cell [dict get $row node] [dict get $row switch] [dict get $row difference] \
                [dict get $row trip] [dict get $row margin] [dict get $sensor flag] \
                [dict get $row level] [dict get $row expected]]]
        }
    }

    # POINTS
    set misses {}
    set notes {}
    foreach entry [points] {
        set point [tables::point {*}$entry]
        set rows [dict get $table {*}$entry]
        set text $point
        dict for {cell sensor} $sensors {
            set flag [dict get $sensor flag]
            set row [dict get $rows $cell]
            append text " $flag [dict get $row level]"
            if {[dict get $row level] != [dict get $row expected]} {
                lappend misses [line "miss $point: $flag reads [dict get $row level], expected [dict get $row expected]"]
            }
            set side [expr {[dict get $row node] < [dict get $row trip] ? 1 : 0}]
            set distance [expr {abs([dict get $row node] - [dict get $row trip])}]
            if {$side != [dict get $row level] && $distance > $agreement} {
                lappend notes [line [format "note %s: %s reads %d with the node %.4f V from its chain copy's trip on the other side" \
                    $point $flag [dict get $row level] $distance]]
            }
        }
        append text [expr {[named $rows] ? " named" : " missed"}]
        lappend lines [line $text]
    }
    lappend lines {*}$misses {*}$notes

    # DRIFT AT TT
    if {$drift} {
        dict for {cell sensor} $sensors {
            set differences {}
            set parts {}
            foreach temperature $tables::temperatures {
                set row [dict get $table tt $temperature $cell]
                set difference [expr {[dict get $row node] - [dict get $row trip]}]
                lappend differences $difference
                lappend parts [format "%+.4f at %s C" $difference $temperature]
            }
            set range [expr {[tcl::mathfunc::max {*}$differences] - [tcl::mathfunc::min {*}$differences]}]
            lappend lines [line [format "drift tt %s node minus trip %s, range %.4f" \
                $cell [join $parts {, }] $range]]
        }
    }
    return $lines
}

# FLAG TABLE
proc sensor_table::csv {table netlist} {
    variable sensors
    set lines [list "# Written by bench/sensor_table.tcl from [tables::name $netlist]." corner,temp,PF,PS,NF,NS]
    foreach entry [points] {
        set fields $entry
        foreach flag $tables::flags {
            dict for {cell sensor} $sensors {
                if {[dict get $sensor flag] eq $flag} {
                    lappend fields [dict get $table {*}$entry $cell level]
                }
            }
        }
        lappend lines [join $fields ,]
    }
    return [join $lines \n]\n
}

# The table goes to a temporary name first, so that a failed write leaves no
# CSV that looks complete.
proc sensor_table::write {table netlist output} {
    set part $output.part
    set handle [open $part w]
    puts -nonewline $handle [csv $table $netlist]
    close $handle
    file rename -force $part $output
}

# SAMPLES
# Returns {mean sigma} of two or more values, sigma with N - 1.
proc sensor_table::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values give no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# The node devices and the chain copy are separate devices, so their
# mismatch is independent and the sigmas add as squares. Samples that all
# read the same node drew no mismatch, and the figure would mean nothing.
proc sensor_table::sample_figures {readings} {
    variable sensors
    set lines {}
    set figures {}
    dict for {cell sensor} $sensors {
        set nodes {}
        set trips {}
        dict for {name reading} $readings {
            lappend nodes [dict get $reading $cell node]
            lappend trips [dict get $reading trip [dict get $sensor chain]]
        }
        lassign [statistics $nodes] node_mean node_sigma
        lassign [statistics $trips] trip_mean trip_sigma
        if {$node_sigma == 0 || $trip_sigma == 0} {
            fail "$cell reads the same in all [dict size $readings] samples, so no mismatch was drawn"
        }
        set three_sigma [expr {3 * sqrt($node_sigma ** 2 + $trip_sigma ** 2)}]
        lappend lines [line [format "%s node mean %.4f sigma %.4f trip mean %.4f sigma %.4f difference three sigma %.4f" \
            $cell $node_mean $node_sigma $trip_mean $trip_sigma $three_sigma]]
        dict set figures [dict get $sensor name]_3sigma_mv [expr {$three_sigma * 1000}]
    }
    return [list $lines $figures]
}

# WHOLE RUNS
# Returns the printed lines: the report, the flag table's path and the
# figures. Nothing is printed from a run that fails.
proc sensor_table::run {netlist folder {drift 0} {jobs {}}} {
    variable senses_file
    set netlist [file normalize $netlist]
    set senses [tables::read_senses $senses_file]
    set readings [measure [prepare $netlist $folder] $jobs]
    set table [table $readings $senses]
    set output [file join $folder flags.csv]
    set lines [report $table $drift]
    set figures [figures $table]
    write $table $netlist $output
    lappend lines [line "flag table in $output"]
    return [concat $lines [figure_lines $figures]]
}

proc sensor_table::run_samples {netlist folder samples {jobs {}}} {
    set netlist [file normalize $netlist]
    set readings [measure [prepare $netlist $folder $samples] $jobs]
    lassign [sample_figures $readings] lines figures
    return [concat [list [line "$samples samples of mos_tt_mismatch at 27 C, seeds 1 to $samples"]] \
        $lines [figure_lines $figures]]
}

# COMMAND
# Returns a dict of netlist, samples (0 for the sweep), drift, folder and the
# resistor section.
proc sensor_table::arguments {arguments} {
    set options [dict create netlist {} samples 0 drift 0 folder {} resistors res_typ]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --samples {
                if {[llength $arguments] == 0} {
                    fail "--samples needs a count"
                }
                set arguments [lassign $arguments count]
                if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
                    fail "--samples '$count' is not a count of 2 or more"
                }
                dict set options samples $count
            }
            --drift {
                dict set options drift 1
            }
            --resistors {
                if {[llength $arguments] == 0} {
                    fail "--resistors needs a section of cornerRES"
                }
                set arguments [lassign $arguments section]
                if {$section ni $sim::resistor_sections} {
                    fail "--resistors '$section' is not one of $sim::resistor_sections"
                }
                dict set options resistors $section
            }
            --folder {
                if {[llength $arguments] == 0} {
                    fail "--folder needs a folder"
                }
                set arguments [lassign $arguments folder]
                dict set options folder $folder
            }
            default {
                if {[string match -* $argument]} {
                    fail "unknown option '$argument'"
                }
                if {[dict get $options netlist] ne {}} {
                    fail "one netlist only, '$argument' is a second"
                }
                dict set options netlist $argument
            }
        }
    }
    if {[dict get $options drift] && [dict get $options samples] > 0} {
        fail "--drift reads the sweep, not the samples"
    }
    return $options
}

proc sensor_table::main {arguments} {
    variable root
    set usage "usage: tclsh bench/sensor_table.tcl \[--samples N | --drift\] \[--resistors SECTION\] \[--folder DIR\] \[NETLIST\]"
    if {[catch {arguments $arguments} options]} {
        puts stderr "sensor_table: $options"
        puts stderr $usage
        exit 2
    }
    if {[catch {sim::bench_place sensor_table [dict get $options netlist] [dict get $options folder] $root} place]} {
        puts stderr "sensor_table: $place"
        puts stderr $usage
        exit 2
    }
    lassign $place netlist folder

    set sim::resistors [dict get $options resistors]
    set start [clock milliseconds]
    if {[dict get $options samples] > 0} {
        set failed [catch {run_samples $netlist $folder [dict get $options samples]} lines]
    } else {
        set failed [catch {run $netlist $folder [dict get $options drift]} lines]
    }
    if {$failed} {
        puts stderr "sensor_table: $lines"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "runs in $folder, [format %.1f $seconds] s, resistors at $sim::resistors"
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sensor_table::main $::argv
}
