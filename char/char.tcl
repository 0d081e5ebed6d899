set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen registry.tcl]
source [file join $root gen sim.tcl]
source [file join $root char function.tcl]
source [file join $root char plan.tcl]
source [file join $root char decks.tcl]
source [file join $root char measure.tcl]
source [file join $root char liberty.tcl]

namespace eval char {
    variable root $::root

    # Each deck runs in its own folder under this one, which a run empties first.
    # Left empty, it is the folder char beside the output folder, so that each
    # build keeps its own runs and times.
    variable runs {}

    # The corners that signoff judges, as the locked limits name them, with
    # the cornerMOSlv section, supply and temperature of each.
    variable corners {
        typ_1p20V_25C   {process tt supply 1.2 temperature 25}
        slow_1p08V_125C {process ss supply 1.08 temperature 125}
        fast_1p32V_m40C {process ff supply 1.32 temperature -40}
    }

    # GRID
    # Input slews in ns, and loads in pF for drivers and for other cells. The
    # driver loads hold the result bus's 0.25 pF.
    variable slews {0.02 0.1 0.35 1.0 2.5}
    variable driver_loads {0.001 0.02 0.08 0.25 0.6}
    variable other_loads {0.001 0.02 0.06 0.15 0.3}

    # Pin capacitance is taken at this slew in ns, the quickest edge that
    # signoff's arcs check uses, into the lightest load.
    variable quick 0.05

    # The kit's standard-cell Liberty, whose units and thresholds head ours.
    variable kit_library {libs.ref sg13g2_stdcell lib sg13g2_stdcell_%s.lib}
    variable header_keys {
        delay_model capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit
        time_unit voltage_unit input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise nom_process
    }
}

proc char::fail {message} {
    return -code error -level 2 -errorcode {SHARD CHAR} $message
}

# KIT
# The header of the kit's Liberty file at the corner. The decks measure at 50 %,
# 20 % and 80 % with no derating, so a kit that states other thresholds is
# refused rather than written into a header that the tables do not follow.
proc char::kit_path {kit corner} {
    variable kit_library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        fail "there is no kit $kit in $::env(PDK_ROOT)"
    }
    set path [file join $folder {*}[lrange $kit_library 0 end-1] [format [lindex $kit_library end] $corner]]
    if {![file isfile $path]} {
        fail "kit $kit has no Liberty file [file tail $path] for corner $corner"
    }
    return $path
}

proc char::kit_header {kit corner} {
    variable header_keys
    set path [kit_path $kit $corner]
    set channel [open $path r]
    set text [read $channel 20000]
    close $channel
    set start [string first "library" $text]
    set end [string first "operating_conditions" $text]
    if {$start < 0 || $end < 0} {
        fail "[file tail $path] has no library header"
    }
    set group [liberty::parse "[string range $text $start $end-1]\}" [file tail $path]]
    set header {}
    foreach key $header_keys {
        dict set header $key [liberty::attribute $group $key]
    }
    set wanted {
        input_threshold_pct_fall 50 input_threshold_pct_rise 50
        output_threshold_pct_fall 50 output_threshold_pct_rise 50
        slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20
        slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80
        slew_derate_from_library 1
    }
    dict for {key value} $wanted {
        if {[dict get $header $key] != $value} {
            fail "[file tail $path] states $key [dict get $header $key], and the decks measure at $value"
        }
    }
    return $header
}

# Seconds, farads, joules and watts for one of the header's units.
proc char::scale {text} {
    set text [string map {" " ""} [string tolower [join $text ,]]]
    if {![regexp {^(?:1,)?([0-9.]+)?([kmunpf]?)(s|f|w|v|a|ohm)$} $text -> count prefix unit]} {
        fail "cannot read the unit '$text'"
    }
    if {$count eq {}} {
        set count 1
    }
    set factor [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]
    return [expr {$count * $factor}]
}

# A ratio inside its band, both ends included. Text that is no number fails.
proc char::within {ratio band} {
    if {![string is double -strict $ratio]} {
        fail "'$ratio' is not a number"
    }
    lassign $band lowest highest
    return [expr {$ratio >= $lowest && $ratio <= $highest}]
}

# READING
proc char::read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NETLISTS
# The extracted netlist's ports must be the registry's, in its order.
proc char::netlist_ports {path name} {
    if {![file isfile $path]} {
        fail "no extracted netlist $path; run signoff extract first"
    }
    set text [read_text $path "extracted netlist"]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        fail "$path holds no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc char::ports {cell} {
    return [lmap port [dict get $cell ports] {dict get $port name}]
}

# The macro's width and height from its LEF, in um.
proc char::size {path name} {
    set text [read_text $path LEF]

    # The macro's own lines only, from MACRO NAME to END NAME.
    if {![regexp -indices -line "^\\s*MACRO\\s+$name\\s*\$" $text start]
            || ![regexp -indices -line -start [lindex $start 1] "^\\s*END\\s+$name\\s*\$" $text end]} {
        fail "$path holds no MACRO $name ... END $name"
    }
    set macro [string range $text [lindex $start 0] [lindex $end 1]]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        fail "$path gives no SIZE for MACRO $name"
    }
    foreach value [list $width $height] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$path gives the size $width by $height for $name"
        }
    }
    return [list $width $height]
}

proc char::area {path name} {
    lassign [size $path $name] width height
    return [expr {$width * $height}]
}

# REUSE
# A cell whose extracted netlist and LEF equal, byte for byte, those of the
# reference build takes its cell group from that build's Liberty at every
# corner. A reference with no Liberty at some corner gives nothing.
proc char::same_file {path other} {
    if {![file isfile $path] || ![file isfile $other]} {
        return 0
    }
    if {[file size $path] != [file size $other]} {
        return 0
    }
    return [expr {[read_text $path file] eq [read_text $other file]}]
}

proc char::reference_libraries {reference} {
    variable corners
    set libraries {}
    foreach corner [dict keys $corners] {
        set path [file join $reference lib shd_$corner.lib]
        if {![file isfile $path]} {
            return {}
        }
        dict set libraries $corner [read_text $path "reference Liberty"]
    }
    return $libraries
}

# A cell group as its lines, from "cell (NAME) {" to the brace that closes it.
proc char::cell_group {text name path} {
    if {![regexp -indices -line [string cat {^  cell \(} $name {\) \{$}] $text start]} {
        fail "$path holds no cell $name, though its netlist and LEF equal this build's"
    }
    set depth 0
    set at [lindex $start 0]
    set length [string length $text]
    for {set index $at} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {
                incr depth
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [split [string range $text $at $index] \n]
                }
            }
        }
    }
    fail "$path: the cell group of $name does not close"
}

# The reused groups of the cells, by cell and corner.
proc char::reused {names extracted lef_folder reference} {
    if {$reference eq {}} {
        return {}
    }
    set libraries [reference_libraries $reference]
    if {[dict size $libraries] == 0} {
        return {}
    }
    set groups {}
    foreach name $names {
        if {![same_file [file join $extracted $name.spice] [file join $reference extracted $name.spice]]
                || ![same_file [file join $lef_folder $name.lef] [file join $reference lef $name.lef]]} {
            continue
        }
        dict for {corner text} $libraries {
            dict set groups $name $corner [cell_group $text $name [file join $reference lib shd_$corner.lib]]
        }
    }
    return $groups
}

# JOBS
# One deck a cell, corner and arc, and one each for quiet inputs, pin
# capacitance and leakage. Returns a list of jobs, each a dict with the run's
# name, folder, deck text and what its reader needs.
proc char::jobs {plans corner folder} {
    variable corners
    variable slews
    variable driver_loads
    variable other_loads
    variable quick
    set supply [dict get $corners $corner supply]
    set slew_seconds [lmap slew $slews {expr {$slew * 1e-9}}]
    set jobs {}
    foreach plan $plans {
        set name [dict get $plan name]
        set loads [expr {[dict get $plan driver] ? $driver_loads : $other_loads}]
        set load_farads [lmap load $loads {expr {$load * 1e-12}}]
        set ports [dict get $plan ports]
        set at 0
        foreach arc [dict get $plan arcs] {
            set kind [dict get $arc kind]
            set cases [llength [dict get $arc cases]]
            switch -- $kind {
                combinational {
                    set text [decks::combinational $plan $arc $ports $supply $slew_seconds $load_farads]
                    set names {delay_rise slew_rise energy_rise level_rise delay_fall slew_fall energy_fall level_fall}
                    set reading [list $cases [llength $slews] [llength $loads] $names]
                }
                three_state_enable {
                    set text [decks::enable $plan $arc $ports $supply $slew_seconds $load_farads]
                    set reading [list $cases [llength $slews] [llength $loads] {delay slew energy level}]
                }
                three_state_disable {
                    set text [decks::disable $plan $arc $ports $supply $slew_seconds]
                    set reading [list $cases [llength $slews] 1 {delay standing}]
                }
            }
            lappend jobs [dict create run $corner/$name/arc$at folder [file join $folder $corner $name arc$at] \
                deck $text cell $name corner $corner what arc arc $arc reading $reading]
            incr at
        }
        dict for {pin states} [dict get $plan quiet] {
            set text [decks::quiet $plan $pin $states $ports $supply $slew_seconds $load_farads]
            lappend jobs [dict create run $corner/$name/quiet_[decks::node $pin] \
                folder [file join $folder $corner $name quiet_[decks::node $pin]] deck $text cell $name corner $corner \
                what quiet pin $pin states $states \
                reading [list [llength $states] [llength $slews] 1 {energy_rise energy_fall}]]
        }
        if {[llength [dict get $plan inputs]] > 0} {
            lassign [decks::capacitance $plan $ports $supply [expr {$quick * 1e-9}] [lindex $load_farads 0]] text cases
            lappend jobs [dict create run $corner/$name/capacitance folder [file join $folder $corner $name capacitance] \
                deck $text cell $name corner $corner what capacitance cases $cases \
                reading [list [llength $cases] 1 1 {charge_rise charge_fall late_rise late_fall}]]
            set text [decks::leakage $plan $ports $supply]
            lappend jobs [dict create run $corner/$name/leakage folder [file join $folder $corner $name leakage] \
                deck $text cell $name corner $corner what leakage \
                reading [list [llength [dict get $plan states]] 1 1 power]]
        }
    }
    return $jobs
}

# RUN
# Every deck of every corner runs at once through the shared runner, one
# ngspice thread each and as many at a time as there are cores.
proc char::run {jobs extracted} {
    variable corners
    set runs {}
    foreach job $jobs {
        set corner [dict get $corners [dict get $job corner]]
        set deck [sim::deck [dict get $job deck] [dict get $corner process] [dict get $corner temperature] \
            [list [file join $extracted [dict get $job cell].spice]] [dict get $corner supply]]
        file delete -force [dict get $job folder]
        sim::prepare [dict get $job folder] $deck
        dict set runs [dict get $job run] [dict get $job folder]
    }
    set results [sim::run_all $runs {} 0]
    set readings {}
    set failures {}
    foreach job $jobs {
        set result [dict get $results [dict get $job run]]
        set log [file join [dict get $job folder] run.out]
        if {[dict get $result code] ne "0"} {
            lappend failures "[dict get $job run]: ngspice ended with [dict get $result code], see $log"
            continue
        }
        if {[catch {measure::read_file $log {*}[dict get $job reading]} reading]} {
            lappend failures "[dict get $job run]: $reading"
            continue
        }
        dict set readings [dict get $job run] $reading
    }
    if {[llength $failures] > 0} {
        fail "[llength $failures] of [llength $jobs] decks gave no table\n[join $failures \n]"
    }
    return $readings
}

# FIGURES OF ONE CELL
# From the readings of its decks, in SI units: per arc its tables, per input
# its capacitance and quiet energy, and per state its leakage.
proc char::figures {plan corner jobs readings} {
    variable corners
    variable slews
    variable driver_loads
    variable other_loads
    set supply [dict get $corners $corner supply]
    set loads [expr {[dict get $plan driver] ? $driver_loads : $other_loads}]
    set rows [llength $slews]
    set columns [llength $loads]
    set figures [dict create arcs {} capacitance {} quiet {} leakage {}]
    foreach job $jobs {
        if {[dict get $job cell] ne [dict get $plan name] || [dict get $job corner] ne $corner} {
            continue
        }
        set reading [dict get $readings [dict get $job run]]
        set source [dict get $job run]
        switch -- [dict get $job what] {
            arc {
                set arc [dict get $job arc]
                set tables {}
                foreach edge {rise fall} {
                    set cases {}
                    set at 0
                    foreach case [dict get $arc cases] {
                        if {[dict get $arc kind] eq "combinational" || [dict get $case edge] eq $edge} {
                            lappend cases $at
                        }
                        incr at
                    }
                    if {[llength $cases] == 0} {
                        continue
                    }
                    # The three-state decks print one edge a case, under plain names.
                    if {[dict get $arc kind] eq "three_state_disable"} {
                        set table [measure::slowest $reading $cases $rows 1 {delay}]
                        dict set tables $edge [dict create delay_$edge [dict get $table delay]]
                        continue
                    }
                    if {[dict get $arc kind] eq "three_state_enable"} {
                        measure::settled $reading $cases $rows $columns $edge $supply $decks::settled $source level
                        set table [measure::slowest $reading $cases $rows $columns {delay slew energy}]
                        dict set tables $edge [dict create delay_$edge [dict get $table delay] \
                            slew_$edge [dict get $table slew] energy_$edge [dict get $table energy]]
                        continue
                    }
                    measure::settled $reading $cases $rows $columns $edge $supply $decks::settled $source
                    dict set tables $edge [measure::slowest $reading $cases $rows $columns \
                        [list delay_$edge slew_$edge energy_$edge]]
                }
                dict lappend figures arcs [dict create arc $arc tables $tables]
            }
            quiet {
                set entries {}
                set at 0
                foreach state [dict get $job states] {
                    set energy {}
                    foreach edge {rise fall} {
                        dict set energy $edge [lmap row [measure::grid $reading $at energy_$edge $rows 1] {lindex $row 0}]
                    }
                    lappend entries [dict create state $state energy $energy]
                    incr at
                }
                dict set figures quiet [dict get $job pin] $entries
            }
            capacitance {
                set at 0
                foreach case [dict get $job cases] {
                    foreach edge {rise fall} {
                        set charge [dict get $reading [list $at 0 0 charge_$edge]]
                        measure::charge_settled $charge [dict get $reading [list $at 0 0 late_$edge]] \
                            $decks::charge_settled "$source case $at $edge"
                        set farads [expr {abs($charge) / $supply}]
                        set pin [dict get $case pin]
                        dict set figures capacitance $pin $edge [concat \
                            [expr {[dict exists $figures capacitance $pin $edge] ? [dict get $figures capacitance $pin $edge] : {}}] $farads]
                    }
                    incr at
                }
            }
            leakage {
                set at 0
                foreach state [dict get $plan states] {
                    dict lappend figures leakage [dict create state $state watts [dict get $reading [list $at 0 0 power]]]
                    incr at
                }
            }
        }
    }
    return $figures
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        fail "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# LIBERTY
proc char::templates {} {
    variable slews
    variable driver_loads
    variable other_loads
    set lines {}
    foreach {name loads} [list driver $driver_loads logic $other_loads] {
        foreach {kind prefix slew_variable} {lu_table_template shd_delay input_net_transition power_lut_template shd_energy input_transition_time} {
            lappend lines "  $kind (${prefix}_$name) \{" "    variable_1 : $slew_variable;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([liberty::quoted $slews]);" "    index_2 ([liberty::quoted $loads]);" "  \}"
        }
    }
    lappend lines "  lu_table_template (shd_disable) \{" "    variable_1 : input_net_transition;" \
        "    index_1 ([liberty::quoted $slews]);" "  \}"
    lappend lines "  power_lut_template (shd_input_energy) \{" "    variable_1 : input_transition_time;" \
        "    index_1 ([liberty::quoted $slews]);" "  \}"
    return $lines
}

# Seconds to ns, joules to pJ and so on, each from the header's own unit.
proc char::scaled {rows factor} {
    return [lmap row $rows {lmap value $row {expr {$value / $factor}}}]
}

proc char::cell_lines {cell plan figures corner header area} {
    variable corners
    variable slews
    variable driver_loads
    variable other_loads
    set supply [dict get $corners $corner supply]
    set time [scale [dict get $header time_unit]]
    set farad [scale [dict get $header capacitive_load_unit]]
    set watt [scale [dict get $header leakage_power_unit]]
    set joule [expr {$farad * [scale [dict get $header voltage_unit]] ** 2}]
    set name [dict get $plan name]
    set loads [expr {[dict get $plan driver] ? $driver_loads : $other_loads}]
    set grid [expr {[dict get $plan driver] ? "driver" : "logic"}]

    set lines [list "  cell ($name) \{" "    area : [liberty::figure $area];"]
    if {[llength [dict get $plan inputs]] == 0} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
    }

    # LEAKAGE
    set states [dict get $figures leakage]
    if {[llength $states] > 0} {
        set watts [lmap state $states {dict get $state watts}]
        lappend lines "    cell_leakage_power : [liberty::figure [expr {[mean $watts] / $watt}]];"
        foreach state $states {
            lappend lines "    leakage_power () \{" \
                "      when : \"[function::condition [dict get $state state]]\";" \
                "      value : [liberty::figure [expr {[dict get $state watts] / $watt}]];" "    \}"
        }
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"

    # INPUTS
    set buses {}
    foreach port [dict get $cell ports] {
        if {[dict get $port use] ne "signal" || [dict get $port direction] ne "input"} {
            continue
        }
        set pin [dict get $port name]
        set body [input_lines $pin $figures $supply $farad $joule]
        if {[dict exists $port bus]} {
            dict lappend buses [dict get $port bus] [list $pin [dict get $port width] $body]
            continue
        }
        lappend lines "    pin ($pin) \{" {*}[lmap line $body {string cat "      " $line}] "    \}"
    }
    dict for {bus bits} $buses {
        set width [lindex $bits 0 1]
        lappend lines "    bus ($bus) \{" "      bus_type : shd_bus_$width;" "      direction : input;"
        foreach bit $bits {
            lassign $bit pin - body
            lappend lines "      pin ($pin) \{" {*}[lmap line $body {string cat "        " $line}] "      \}"
        }
        lappend lines "    \}"
    }

    # OUTPUTS
    foreach output [dict get $plan outputs] {
        set pin [dict get $output name]
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        if {[dict exists $output function]} {
            lappend lines "      function : \"[function::liberty [dict get $output function]]\";"
        }
        if {[dict exists $output enable]} {
            lappend lines "      three_state : \"[function::liberty [list not [dict get $output enable]]]\";"
        }
        lappend lines {*}[lmap line [capacitance_lines $pin $figures $farad] {string cat "      " $line}]
        set transitions {}
        set arcs {}
        foreach entry [dict get $figures arcs] {
            if {[dict get $entry arc output] eq $pin} {
                lappend arcs $entry
                dict for {edge table} [dict get $entry tables] {
                    if {[dict exists $table slew_$edge]} {
                        lappend transitions [dict get $table slew_$edge]
                    }
                }
            }
        }
        if {[llength $transitions] > 0} {
            set limit [expr {[lindex $slews end] * 1e-9}]
            set most [measure::max_capacitance $transitions [lmap load $loads {expr {$load * 1e-12}}] $limit]
            lappend lines "      max_capacitance : [liberty::figure [expr {$most / $farad}]];"
        }
        foreach entry $arcs {
            lappend lines {*}[timing_lines $entry $grid $time]
        }
        foreach entry $arcs {
            if {[dict get $entry arc kind] ne "three_state_disable"} {
                lappend lines {*}[power_lines $entry $grid $loads $supply $joule]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# A pin's capacitance, the mean of its rise and fall figures.
proc char::capacitance_lines {pin figures farad} {
    if {![dict exists $figures capacitance $pin]} {
        return {}
    }
    set rise [mean [dict get $figures capacitance $pin rise]]
    set fall [mean [dict get $figures capacitance $pin fall]]
    return [list "capacitance : [liberty::figure [expr {($rise + $fall) / 2 / $farad}]];" \
        "rise_capacitance : [liberty::figure [expr {$rise / $farad}]];" \
        "fall_capacitance : [liberty::figure [expr {$fall / $farad}]];"]
}

proc char::input_lines {pin figures supply farad joule} {
    set lines [list "direction : input;" "related_power_pin : VDD;" "related_ground_pin : VSS;"]
    lappend lines {*}[capacitance_lines $pin $figures $farad]
    lappend lines "max_transition : [liberty::figure [lindex $char::slews end]];"
    if {[dict exists $figures quiet $pin]} {
        foreach entry [dict get $figures quiet $pin] {
            lappend lines "internal_power () \{" "  when : \"[function::condition [dict remove [dict get $entry state] $pin]]\";"
            foreach edge {rise fall} {
                set values [lmap value [dict get $entry energy $edge] {expr {$value / $joule}}]
                lappend lines {*}[liberty::table_lines ${edge}_power shd_input_energy {} [list $values] 2]
            }
            lappend lines "\}"
        }
    }
    return $lines
}

proc char::timing_lines {entry grid time} {
    set arc [dict get $entry arc]
    set lines [list "      timing () \{" "        related_pin : \"[dict get $arc pin]\";" \
        "        timing_sense : [dict get $arc sense];" "        timing_type : [dict get $arc kind];"]
    if {[dict get $arc when] ne {}} {
        lappend lines "        when : \"[dict get $arc when]\";"
    }
    dict for {edge table} [dict get $entry tables] {
        set delays [scaled [dict get $table delay_$edge] $time]
        if {[dict get $arc kind] eq "three_state_disable"} {
            # A released output makes no edge of its own, so its transition is
            # written as zero. OpenSTA asks for the table all the same.
            set delays [list [lmap row $delays {lindex $row 0}]]
            lappend lines {*}[liberty::table_lines cell_$edge shd_disable {} $delays 8]
            lappend lines {*}[liberty::table_lines ${edge}_transition shd_disable {} \
                [list [lmap value [lindex $delays 0] {expr {0}}]] 8]
            continue
        }
        lappend lines {*}[liberty::table_lines cell_$edge shd_delay_$grid {} $delays 8]
        lappend lines {*}[liberty::table_lines ${edge}_transition shd_delay_$grid {} \
            [scaled [dict get $table slew_$edge] $time] 8]
    }
    lappend lines "      \}"
    return $lines
}

# Internal energy: a rising output's supply energy less the C V2 that the
# supply gives its load, half stored and half lost in the pull-up. A falling
# output's supply energy is internal already.
proc char::power_lines {entry grid loads supply joule} {
    set arc [dict get $entry arc]
    set lines [list "      internal_power () \{" "        related_pin : \"[dict get $arc pin]\";"]
    if {[dict get $arc when] ne {}} {
        lappend lines "        when : \"[dict get $arc when]\";"
    }
    dict for {edge table} [dict get $entry tables] {
        set rows {}
        foreach row [dict get $table energy_$edge] {
            set values {}
            foreach value $row load $loads {
                if {$edge eq "rise"} {
                    set value [expr {$value - $load * 1e-12 * $supply ** 2}]
                }
                lappend values [expr {$value / $joule}]
            }
            lappend rows $values
        }
        lappend lines {*}[liberty::table_lines ${edge}_power shd_energy_$grid {} $rows 8]
    }
    lappend lines "      \}"
    return $lines
}

proc char::library_text {corner header cells plans figures areas notice {reused {}}} {
    variable corners
    set supply [dict get $corners $corner supply]
    set temperature [dict get $corners $corner temperature]
    set name shd_$corner
    set lines [list "library ($name) \{" "  comment : \"$notice\";"]
    foreach key [dict keys $header] {
        set value [dict get $header $key]
        if {$key eq "capacitive_load_unit"} {
            lappend lines "  $key ([join $value ,]);"
        } elseif {[string match *_unit $key]} {
            lappend lines "  $key : \"$value\";"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  nom_temperature : $temperature;" "  nom_voltage : $supply;" \
        "  operating_conditions ($name) \{" "    process : [dict get $header nom_process];" \
        "    temperature : $temperature;" "    voltage : $supply;" "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VDD, $supply);" "  voltage_map (VSS, 0);" \
        "  default_max_transition : [liberty::figure [lindex $char::slews end]];"
    lappend lines {*}[templates]
    set widths {}
    foreach cell $cells {
        foreach port [dict get $cell ports] {
            if {[dict exists $port width]} {
                dict set widths [dict get $port width] 1
            }
        }
    }
    foreach width [lsort -integer [dict keys $widths]] {
        lappend lines "  type (shd_bus_$width) \{" "    base_type : array;" "    data_type : bit;" \
            "    bit_width : $width;" "    bit_from : [expr {$width - 1}];" "    bit_to : 0;" "    downto : true;" "  \}"
    }
    foreach cell $cells plan $plans {
        set cell_name [dict get $cell name]
        if {[dict exists $reused $cell_name]} {
            lappend lines {*}[dict get $reused $cell_name]
            continue
        }
        lappend lines {*}[cell_lines $cell $plan [dict get $figures $cell_name] $corner $header [dict get $areas $cell_name]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# MAIN
# Characterises every drawn cell of the parameter file from the extracted
# netlists at the three corners, and writes OUTDIR/shd_CORNER.lib. With a
# reference build folder, the cells that equal its own take their tables from it.
proc char::main {config_path extracted lef_folder outdir {kit ihp-sg13g2} {reference {}}} {
    variable root
    variable corners
    set config [config::load $config_path]
    set config_name [config::name $config_path $registry::root]
    set cells {}
    set plans {}
    set areas {}
    foreach cell [registry::cells $config] {
        if {[dict get $cell layout] ne "drawn"} {
            continue
        }
        set name [dict get $cell name]
        set plan [plan::cell $cell]
        if {[llength [dict get $plan inputs]] > 0} {
            set ports [netlist_ports [file join $extracted $name.spice] $name]
            if {$ports ne [ports $cell]} {
                fail "the extracted $name has the ports $ports, and the registry [ports $cell]"
            }
        }
        dict set plan ports [ports $cell]
        dict set areas $name [area [file join $lef_folder $name.lef] $name]
        lappend cells $cell
        lappend plans $plan
    }
    set headers {}
    foreach corner [dict keys $corners] {
        dict set headers $corner [kit_header $kit $corner]
    }

    # REUSED CELLS
    set reused [reused [lmap cell $cells {dict get $cell name}] $extracted $lef_folder $reference]
    set measured {}
    foreach plan $plans {
        if {![dict exists $reused [dict get $plan name]]} {
            lappend measured $plan
        }
    }
    if {[dict size $reused] > 0} {
        puts "char: [join [dict keys $reused] {, }] equal the build in $reference, and take its tables"
    }

    # RUNS
    set folder $char::runs
    if {$folder eq {}} {
        set folder [file join [file dirname [file normalize $outdir]] char]
    }
    file delete -force $folder
    set jobs {}
    foreach corner [dict keys $corners] {
        lappend jobs {*}[jobs $measured $corner $folder]
    }
    set started [clock milliseconds]
    set readings {}
    if {[llength $jobs] > 0} {
        set readings [run $jobs $extracted]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set sources [list gen/registry.tcl $config_name]
    set notice [registry::notice char/char.tcl $sources]
    set notice "$notice Tables are from the netlists that signoff extract writes, and the header is the kit's."
    file mkdir $outdir
    foreach corner [dict keys $corners] {
        set figures {}
        set groups {}
        foreach plan $measured {
            dict set figures [dict get $plan name] [figures $plan $corner $jobs $readings]
        }
        dict for {name by_corner} $reused {
            dict set groups $name [dict get $by_corner $corner]
        }
        set text [library_text $corner [dict get $headers $corner] $cells $plans $figures $areas $notice $groups]
        set channel [open [file join $outdir shd_$corner.lib] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }

    # TIMES
    # The runs' own seconds added up are the machine time of the batch, and
    # half of it is the projection for two cores. It is rough: the same decks
    # took 859 s of runs on 8 cores and 1005 s on 2 in two CI runs.
    set busy [tcl::mathop::+ 0 {*}[dict values $sim::seconds]]
    file mkdir $folder
    set channel [open [file join $folder times.csv] w]
    puts $channel "step,seconds"
    puts $channel "char_wall,[format %.0f $seconds]"
    puts $channel "char_runs,[format %.0f $busy]"
    puts $channel "char_2core_projection,[format %.0f [expr {$busy / 2.0}]]"
    close $channel
    puts "char: [llength $jobs] decks at [dict size $corners] corners in [format %.1f $seconds] s on [sim::jobs] jobs,\
        [format %.0f $busy] s of ngspice runs, [format %.0f [expr {$busy / 2.0}]] s projected on 2 cores"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set reference {}
    if {[lindex $::argv 0] eq "--reuse"} {
        set ::argv [lassign $::argv - reference]
    }
    if {[llength $::argv] < 4 || [llength $::argv] > 5 || [string match -* $reference]} {
        puts stderr "usage: tclsh char/char.tcl ?--reuse FOLDER? CONFIG EXTRACTED LEF OUTDIR ?KIT?"
        exit 2
    }
    lassign $::argv config extracted lef outdir kit
    if {$kit eq {}} {
        set kit ihp-sg13g2
    }
    if {[catch {char::main $config $extracted $lef $outdir $kit $reference} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
