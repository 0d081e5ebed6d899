namespace eval sensor_dies {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable driver_file [file join $root bench driver_table.csv]
    variable codes_file [file join $root block rtl shd_codes.vh]

    # Dies are the fixed seeds 1 to 30 of the specification's row.
    variable dies 30

    # A die holds when its worse latched ratio is within the limit of the
    # specification's slew_spread_ratio row.
    variable ratio_limit 0.6

    # The resistor row takes rppd at both of its corners with nominal devices.
    variable resistor_sections {res_bcs res_wcs}

    # The trip search halves 1.2 V eighteen times, to under 5 uV, and the flag
    # is then read 0.1 mV either side of the trip.
    variable steps 18
    variable step_check 1e-4
    variable probe_gain 100
}
source [file join $sensor_dies::here sensor_table.tcl]

proc sensor_dies::fail {message} {
    return -code error -level 2 -errorcode {SHARD SENSOR_DIES} $message
}

# SEEDS
proc sensor_dies::seeds {count} {
    if {![regexp {^[1-9][0-9]*$} $count]} {
        fail "die count '$count' is not a whole number of 1 or more"
    }
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

# DECK
# The sensors come first and in the sensor table's order. ngspice hands out a
# seed's draws in the order in which it reads the instances, so each sensor
# gets the same offsets here as in the sensor table's sample of that seed.
#
# ngspice flattens a subcircuit's nets to INSTANCE.NET, and a top-level
# element on that name joins the net inside the sensor. Each sensor's node has
# a probe, a current of gain times (PROBE - NODE) into the node. Its gain is
# zero for the reading, so the probe draws nothing there, and 100 S for the
# trip search, which then holds the node within a microvolt of PROBE and
# bisects PROBE until the flag turns. The trip is that of the die's own chain.
proc sensor_dies::deck {} {
    variable steps
    variable step_check
    variable probe_gain
    set sensors $sensor_table::sensors

    set text "corner sensors of one die, nodes and flags, then each chain's own trip point\n"
    append text "\n* SUPPLIES\nVDD VDD 0 {vdd}\nVSS VSS 0 0\nVRST RST 0 {vdd}\n"

    append text "\n* SENSORS\n"
    dict for {cell sensor} $sensors {
        append text "X[dict get $sensor name] RST [dict get $sensor flag] VDD VSS $cell\n"
    }

    append text "\n* PROBES\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "VPROBE_$name PROBE_$name 0 0\n"
        append text "GPROBE_$name 0 x$name.node PROBE_$name x$name.node 0\n"
    }

    append text "\n.control\nset num_threads=1\n"
    append text "\n* LEVELS\nop\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "let ${name}_node_level = v(x$name.node)\n"
        append text "echo \"${name}_node = \$&${name}_node_level\"\n"
        append text "let ${name}_flag_level = v([string tolower [dict get $sensor flag]])\n"
        append text "echo \"${name}_flag = \$&${name}_flag_level\"\n"
    }

    # A flag is high while its node is below the trip. Vectors belong to the
    # plot of one analysis, so the search keeps its bounds in variables.
    append text "\n* TRIP POINTS\nlet top = vecmax(v(vdd))\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "alter @gprobe_$name\[gain\]=$probe_gain\n"
        append text "set ${name}_low = 0\nset ${name}_high = \"\$&top\"\n"
    }
    append text "repeat $steps\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "  let middle = (\$${name}_low + \$${name}_high) / 2\n"
        append text "  set ${name}_middle = \"\$&middle\"\n"
        append text "  alter vprobe_$name dc=\$${name}_middle\n"
    }
    append text "  op\n  let half = vecmax(v(vdd)) / 2\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        set flag [string tolower [dict get $sensor flag]]
        append text "  if v($flag) > half\n    set ${name}_low = \"\$${name}_middle\"\n  else\n    set ${name}_high = \"\$${name}_middle\"\n  end\n"
    }
    append text "end\n"
    dict for {cell sensor} $sensors {
        set name [dict get $sensor name]
        append text "let ${name}_trip_level = (\$${name}_low + \$${name}_high) / 2\n"
        append text "echo \"${name}_trip = \$&${name}_trip_level\"\n"
        append text "set ${name}_trip = \"\$&${name}_trip_level\"\n"
    }

    # CHECK
    # The flag is read again just below and just above the trip found.
    foreach {side sign} {below - above +} {
        dict for {cell sensor} $sensors {
            set name [dict get $sensor name]
            append text "let side = \$${name}_trip $sign $step_check\n"
            append text "alter vprobe_$name dc=\$&side\n"
        }
        append text "op\n"
        dict for {cell sensor} $sensors {
            set name [dict get $sensor name]
            append text "let ${name}_${side}_level = v([string tolower [dict get $sensor flag]])\n"
            append text "echo \"${name}_$side = \$&${name}_${side}_level\"\n"
        }
    }
    append text "quit\n.endc\n\n.end\n"
    return $text
}

# DIE MODEL
# The offsets that a seed gives the node device and the first stage of each
# sensor, printed after the operating point of the die's own deck.
proc sensor_dies::offset_probes {} {
    set probes {}
    dict for {cell sensor} $sensor_table::sensors {
        set name [dict get $sensor name]
        set model [expr {[string match p* $name] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        lappend probes ${name}_diode_delvto "@n.x$name.xmdiode.n$model\[delvto\]" \
            ${name}_diode_factuo "@n.x$name.xmdiode.n$model\[factuo\]" \
            ${name}_stage_n_delvto "@n.x$name.xstage1.xmn.nsg13_lv_nmos\[delvto\]" \
            ${name}_stage_p_delvto "@n.x$name.xstage1.xmp.nsg13_lv_pmos\[delvto\]"
    }
    return $probes
}

proc sensor_dies::offsets_deck {} {
    set text [deck]
    set prints "op\n"
    foreach {name probe} [offset_probes] {
        append prints "let $name = $probe\necho \"$name = \$&$name\"\n"
    }
    set at [string first "op\n" $text]
    return [string replace $text $at [expr {$at + 2}] $prints]
}

# Returns the lines of one die's offsets at every point, or fails if any
# offset differs between points.
proc sensor_dies::offsets {netlist folder seed {jobs {}}} {
    sensor_table::check_netlist $netlist $folder
    file mkdir $folder
    set runs {}
    foreach entry [sensor_table::points] {
        lassign $entry corner temperature
        set name [tables::point $corner $temperature]
        set run [file join $folder $name]
        sim::prepare $run [sim::deck [offsets_deck] $corner $temperature [list $netlist] \
            $sensor_table::supply $seed]
        dict set runs $name $run
    }
    set names [dict keys [offset_probes]]
    if {[catch {sim::read_all $runs [list apply {{names result} {
        return [dict filter [sim::figures $result $names] key {*}$names]
    }} $names] $jobs} readings]} {
        fail $readings
    }
    set first [lindex [dict keys $readings] 0]
    set lines {}
    foreach name $names {
        set value [dict get $readings $first $name]
        dict for {point reading} $readings {
            if {[dict get $reading $name] != $value} {
                fail "$name of die $seed is $value at $first and [dict get $reading $name] at $point"
            }
        }
        lappend lines [sensor_table::line [format "%s %.6g at all %d points" $name $value [dict size $readings]]]
    }
    return $lines
}

# RUNS
# Writes one deck a die and point, and one a resistor section and point, each
# in its own folder. Returns a dict of run names and folders. A run name is
# die_K/POINT or SECTION/POINT.
proc sensor_dies::prepare {netlist folder seeds} {
    variable resistor_sections
    sensor_table::check_netlist $netlist $folder
    file mkdir $folder
    set runs {}
    foreach seed $seeds {
        foreach entry [sensor_table::points] {
            lassign $entry corner temperature
            set name die_$seed/[tables::point $corner $temperature]
            set run [file join $folder $name]
            file mkdir [file dirname $run]
            sim::prepare $run [sim::deck [deck] $corner $temperature [list $netlist] \
                $sensor_table::supply $seed]
            dict set runs $name $run
        }
    }

    # The header takes its resistor section from sim::resistors.
    set saved $sim::resistors
    try {
        foreach section $resistor_sections {
            set sim::resistors $section
            foreach entry [sensor_table::points] {
                lassign $entry corner temperature
                set name $section/[tables::point $corner $temperature]
                set run [file join $folder $name]
                file mkdir [file dirname $run]
                sim::prepare $run [sim::deck [deck] $corner $temperature [list $netlist] \
                    $sensor_table::supply]
                dict set runs $name $run
            }
        }
    } finally {
        set sim::resistors $saved
    }
    return $runs
}

# READINGS
# Returns the seed and sections that a run's deck was drawn with, so that a
# run is never counted under a die that it is not.
proc sensor_dies::drawn {folder} {
    set path [file join $folder deck.sp]
    if {![file isfile $path]} {
        fail "no deck in $folder"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.option seed=(\S+)$} $text -> seed]} {
        fail "the deck in $folder sets no seed"
    }
    if {![regexp -line {^\.lib cornerMOSlv\.lib (\S+)$} $text -> mos]
            || ![regexp -line {^\.lib cornerRES\.lib (\S+)$} $text -> resistors]} {
        fail "the deck in $folder names no cornerMOSlv or cornerRES section"
    }
    return [dict create seed $seed mos $mos resistors $resistors]
}

# Returns the deck's seed and sections and, by sensor cell, node, output and
# trip in volts.
proc sensor_dies::reading {result} {
    set supply $sensor_table::supply
    set slack $sensor_table::rail_slack
    set folder [dict get $result folder]
    set names {}
    dict for {cell sensor} $sensor_table::sensors {
        foreach part {node flag trip below above} {
            lappend names [dict get $sensor name]_$part
        }
    }
    set figures [sim::figures $result $names]
    foreach name $names {
        set value [dict get $figures $name]
        if {$value < -$slack || $value > $supply + $slack} {
            fail "figure $name in $folder is $value, not a level between 0 and $supply V"
        }
    }

    set reading [drawn $folder]
    dict for {cell sensor} $sensor_table::sensors {
        set name [dict get $sensor name]
        set below [sensor_table::level [dict get $figures ${name}_below]]
        set above [sensor_table::level [dict get $figures ${name}_above]]
        if {$below != 1 || $above != 0} {
            fail "[dict get $sensor flag] reads $below below and $above above its trip in $folder, so $name has no trip point"
        }
        dict set reading $cell [dict create node [dict get $figures ${name}_node] \
            output [dict get $figures ${name}_flag] trip [dict get $figures ${name}_trip]]
    }
    return $reading
}

proc sensor_dies::measure {runs {jobs {}}} {
    if {[catch {sim::read_all $runs [namespace current]::reading $jobs} readings]} {
        fail $readings
    }
    return $readings
}

# TABLES
# Returns a dict by corner, temperature and sensor cell of node, trip, margin,
# level and expected, for the readings of one group (a die or a resistor
# section). Every point must be there and drawn as the group asks.
proc sensor_dies::group_table {readings group mos_suffix resistors seed perfect} {
    set table {}
    foreach entry [sensor_table::points] {
        lassign $entry corner temperature
        set name $group/[tables::point $corner $temperature]
        if {![dict exists $readings $name]} {
            fail "no run $name"
        }
        set reading [dict get $readings $name]
        set want [dict create seed $seed mos mos_$corner$mos_suffix resistors $resistors]
        dict for {key value} $want {
            if {[dict get $reading $key] ne $value} {
                fail "run $name was drawn with $key [dict get $reading $key], not $value"
            }
        }
        dict for {cell sensor} $sensor_table::sensors {
            set row [dict get $reading $cell]
            set expected [dict get $perfect $corner $temperature [dict get $sensor flag]]
            set node [dict get $row node]
            set trip [dict get $row trip]
            dict set table $corner $temperature $cell [dict create node $node trip $trip \
                margin [sensor_table::margin $node $trip $expected] \
                level [sensor_table::level [dict get $row output]] expected $expected]
        }
    }
    return $table
}

# The flag levels of a table as tables::latched_states reads a flag table.
proc sensor_dies::levels {table} {
    set levels {}
    foreach entry [sensor_table::points] {
        dict for {cell sensor} $sensor_table::sensors {
            dict set levels {*}$entry [dict get $sensor flag] [dict get $table {*}$entry $cell level]
        }
    }
    return $levels
}

# Returns a dict of states, rise, fall and worse ratio, and the count of
# points latched as their own corner.
proc sensor_dies::latch {table driver codes senses} {
    set states [tables::latched_states [levels $table] $senses]
    set figures [tables::figures $driver $codes $states]
    set named 0
    foreach entry [sensor_table::points] {
        lassign $entry corner temperature
        if {[dict get $states $corner $temperature] eq [tables::corner_state $corner]} {
            incr named
        }
    }
    return [dict create states $states named $named rise [dict get $figures rise_ratio] \
        fall [dict get $figures fall_ratio] worse [dict get $figures worst_ratio]]
}

proc sensor_dies::holds {ratio} {
    variable ratio_limit
    return [expr {$ratio <= $ratio_limit}]
}

# FIGURES
proc sensor_dies::largest {values} {
    if {[llength $values] == 0} {
        fail "no values for a largest"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc sensor_dies::least {values} {
    if {[llength $values] == 0} {
        fail "no values for a least"
    }
    return [tcl::mathfunc::min {*}$values]
}

# A flag's misread at a point is free when a die that misreads it there
# alone, latched there and read at all three temperatures, still holds the
# ratio limit. Returns a dict by sensor cell of the points whose misread is free.
proc sensor_dies::free_points {driver codes senses} {
    set perfect [tables::perfect_table $senses]
    set states [tables::perfect_states]
    set free {}
    dict for {cell sensor} $sensor_table::sensors {
        set flag [dict get $sensor flag]
        dict set free $cell {}
        foreach entry [sensor_table::points] {
            lassign $entry corner temperature
            set levels [dict get $perfect $corner $temperature]
            dict set levels $flag [expr {1 - [dict get $levels $flag]}]
            set misread [dict replace $states $corner \
                [dict replace [dict get $states $corner] $temperature [tables::state $levels $senses]]]
            if {[holds [dict get [tables::figures $driver $codes $misread] worst_ratio]]} {
                dict lappend free $cell [tables::point $corner $temperature]
            }
        }
    }
    return $free
}

# Each flag's margin at each point, its mean over the dies over its sigma.
# Returns a dict by sensor cell of the least over all points {least L point P
# mean M sigma S} and, as costly, the least over the points whose misread is
# not free. Dies that all read one margin drew no mismatch, and the figure
# would mean nothing.
proc sensor_dies::margin_sigmas {tables {free {}}} {
    set result {}
    dict for {cell sensor} $sensor_table::sensors {
        set least {}
        set costly {}
        foreach entry [sensor_table::points] {
            set point [tables::point {*}$entry]
            set margins {}
            dict for {seed table} $tables {
                lappend margins [dict get $table {*}$entry $cell margin]
            }
            lassign [sensor_table::statistics $margins] mean sigma
            if {$sigma == 0} {
                fail "$cell reads one margin on all [dict size $tables] dies at $point, so no mismatch was drawn"
            }
            set ratio [expr {$mean / $sigma}]
            if {$least eq {} || $ratio < [dict get $least least]} {
                set least [dict create least $ratio point $point mean $mean sigma $sigma]
            }
            if {[dict exists $free $cell] && $point in [dict get $free $cell]} {
                continue
            }
            if {$costly eq {} || $ratio < [dict get $costly least]} {
                set costly [dict create least $ratio point $point mean $mean sigma $sigma]
            }
        }
        dict set least costly $costly
        dict set result $cell $least
    }
    return $result
}

# Returns {lines figures} over a dict by seed of latched dies.
proc sensor_dies::die_figures {dies} {
    set lines {}
    set worse {}
    set named {}
    set within 0
    set misreads {}
    dict for {seed die} $dies {
        lappend worse [dict get $die worse]
        lappend named [dict get $die named]
        set holds [holds [dict get $die worse]]
        incr within $holds
        lappend lines [sensor_table::line [format "die %d rise %.4f fall %.4f worse %.4f named %d %s" \
            $seed [dict get $die rise] [dict get $die fall] [dict get $die worse] [dict get $die named] \
            [expr {$holds ? "holds" : "fails"}]]]
        foreach entry [sensor_table::points] {
            lassign $entry corner temperature
            set state [dict get $die states $corner $temperature]
            if {$state ne [tables::corner_state $corner]} {
                dict incr misreads "[tables::point $corner $temperature] as $state"
            }
        }
    }
    set sum 0.0
    foreach count $named {
        set sum [expr {$sum + $count}]
    }

    # MISREADS BY COUNT OF DIES
    set order [lsort -stride 2 -index 1 -integer -decreasing [lsort -stride 2 -index 0 $misreads]]
    foreach {what count} $order {
        lappend lines [sensor_table::line "misread $what in $count of [dict size $dies] dies"]
    }

    set figures [dict create dies [dict size $dies] dies_within_ratio $within \
        median_worse_ratio [tables::median $worse] largest_worse_ratio [largest $worse] \
        mean_named [expr {$sum / [llength $named]}] least_named [least $named]]
    return [list $lines $figures]
}

# REPORT
proc sensor_dies::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return $lines
}

# WHOLE RUN
# Returns the printed lines. Nothing is printed from a run that fails.
proc sensor_dies::run {netlist folder seeds codes_path {jobs {}}} {
    variable driver_file
    variable resistor_sections
    set netlist [file normalize $netlist]
    set driver [tables::read_driver $driver_file]
    set codes [tables::read_codes $codes_path]
    set senses [tables::read_senses $sensor_table::senses_file]
    set perfect [tables::perfect_table $senses]

    set readings [measure [prepare $netlist $folder $seeds] $jobs]

    # DIES
    set tables {}
    set dies {}
    foreach seed $seeds {
        set table [group_table $readings die_$seed _mismatch res_typ_mismatch $seed $perfect]
        dict set tables $seed $table
        dict set dies $seed [latch $table $driver $codes $senses]
    }
    lassign [die_figures $dies] lines figures

    # MARGIN OVER SIGMA
    set free [free_points $driver $codes $senses]
    dict for {cell entry} [margin_sigmas $tables $free] {
        set name [dict get $sensor_table::sensors $cell name]
        set costly [dict get $entry costly]
        lappend lines [sensor_table::line [format "%s least margin over sigma at %s, mean %+.4f sigma %.4f" \
            $cell [dict get $entry point] [dict get $entry mean] [dict get $entry sigma]]]
        lappend lines [sensor_table::line [format "%s least margin over sigma where a misread costs, at %s, mean %+.4f sigma %.4f, free at %s" \
            $cell [dict get $costly point] [dict get $costly mean] [dict get $costly sigma] \
            [expr {[llength [dict get $free $cell]] ? [join [dict get $free $cell] { }] : "no point"}]]]
        dict set figures ${name}_margin_sigmas [dict get $entry least]
        dict set figures ${name}_costly_margin_sigmas [dict get $costly least]
    }

    # SPREAD AT TT AND 27 C
    # The spread of node minus trip that the mismatch hand figure is held against.
    dict for {cell sensor} $sensor_table::sensors {
        set differences {}
        dict for {seed table} $tables {
            set row [dict get $table tt 27 $cell]
            lappend differences [expr {[dict get $row node] - [dict get $row trip]}]
        }
        lassign [sensor_table::statistics $differences] mean sigma
        lappend lines [sensor_table::line [format "%s node minus trip at tt_27C, mean %+.4f sigma %.4f" $cell $mean $sigma]]
        dict set figures [dict get $sensor name]_sigma_mv [expr {$sigma * 1000}]
    }

    # RESISTOR CORNERS
    set worst {}
    foreach section $resistor_sections {
        set table [group_table $readings $section {} $section $sim::seed $perfect]
        set latched [latch $table $driver $codes $senses]
        lappend lines [sensor_table::line [format "%s rise %.4f fall %.4f worse %.4f named %d" \
            $section [dict get $latched rise] [dict get $latched fall] [dict get $latched worse] \
            [dict get $latched named]]]
        dict set figures ${section}_worse_ratio [dict get $latched worse]
        lappend worst [dict get $latched worse]
    }
    dict set figures resistor_worst_ratio [largest $worst]

    lappend lines "[llength $seeds] dies of mos_CORNER_mismatch and res_typ_mismatch, seeds 1 to [llength $seeds], code table [tables::name $codes_path]"
    return [concat $lines [figure_lines $figures]]
}

# COMMAND
proc sensor_dies::arguments {arguments} {
    variable dies
    variable codes_file
    set options [dict create netlist {} dies $dies folder {} codes $codes_file offsets {}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --dies - --codes - --folder - --offsets {
                if {[llength $arguments] == 0} {
                    fail "$argument needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $argument 2 end] $value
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
    set count [dict get $options dies]
    if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
        fail "--dies '$count' is not a count of 2 or more"
    }
    set seed [dict get $options offsets]
    if {$seed ne {} && ![regexp {^[1-9][0-9]*$} $seed]} {
        fail "--offsets '$seed' is not a seed of 1 or more"
    }
    return $options
}

proc sensor_dies::main {arguments} {
    variable root
    set usage "usage: tclsh bench/sensor_dies.tcl \[--dies N | --offsets SEED\] \[--codes CODES.vh\] \[--folder DIR\] \[NETLIST\]"
    if {[catch {arguments $arguments} options]} {
        puts stderr "sensor_dies: $options"
        puts stderr $usage
        exit 2
    }
    if {[catch {sim::bench_place sensor_dies [dict get $options netlist] [dict get $options folder] $root} place]} {
        puts stderr "sensor_dies: $place"
        puts stderr $usage
        exit 2
    }
    lassign $place netlist folder

    set start [clock milliseconds]
    if {[dict get $options offsets] ne {}} {
        set failed [catch {offsets $netlist $folder [dict get $options offsets]} lines]
    } else {
        set failed [catch {run $netlist $folder [seeds [dict get $options dies]] [dict get $options codes]} lines]
    }
    if {$failed} {
        puts stderr "sensor_dies: $lines"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "runs in $folder, [format %.1f $seconds] s"
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sensor_dies::main $::argv
}
