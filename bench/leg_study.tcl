set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval leg_study {
    variable root $::root

    # Every candidate is a unit leg of this name in its own build folder.
    variable leg shd_tbuf_leg
    variable kit_cells {sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8}
    variable kit_lef {libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
    variable config signoff/shd.toml

    # The two corners of the study, named as in char::corners.
    variable corners {typ_1p20V_25C slow_1p08V_125C}

    # Loads by the label that names their figures, in farads.
    variable loads {10f 10e-15 100f 100e-15 250f 250e-15}
    variable energy_load 100f

    # Pin charge is taken into the lightest load.
    variable pin_load 10e-15

    # Input edges are straight ramps from rail to rail, 50 ps long, which is a
    # 20 to 80 % slew of 30 ps.
    variable ramp 50e-12

    # Thresholds as shares of the supply, those of the kit's Liberty.
    variable delay_mark 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # First edge, and the settle time after each edge: 1 ns and 40 ns for each
    # pF, about ten time constants of a 4 kOhm output. The reader refuses an
    # output that is not within 2 % of its rail before the next edge.
    variable first 0.2e-9
    variable settle_base 1e-9
    variable settle_per_farad 4e4
    variable settled 0.02

    variable jobs 3
}

proc leg_study::fail {message} {
    return -code error -level 2 -errorcode {SHARD LEG_STUDY} $message
}

# CELLS
# A cell of the study is a dict of name, subcircuit, netlist, LEF, enable pin
# and the enable's level when on.
proc leg_study::candidate {name folder} {
    variable leg
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "'$name' is not a name of letters, digits and underscores"
    }
    set netlist [file normalize [file join $folder extracted $leg.spice]]
    set lef [file normalize [file join $folder lef $leg.lef]]
    foreach {path what} [list $netlist "extracted netlist" $lef LEF] {
        if {![file isfile $path]} {
            fail "$name has no $what $path"
        }
    }
    return [dict create name $name subcircuit $leg netlist $netlist lef $lef enable EN on 1]
}

proc leg_study::kit_cell {name folder} {
    variable kit_lef
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set lef [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$kit_lef]
    set netlist [file normalize [file join $folder $name.spice]]
    foreach {path what} [list $netlist "extracted netlist" $lef "kit LEF"] {
        if {![file isfile $path]} {
            fail "$name has no $what $path"
        }
    }
    return [dict create name $name subcircuit $name netlist $netlist lef $lef enable TE_B on 0]
}

proc leg_study::area {cell} {
    if {[catch {char::area [dict get $cell lef] [dict get $cell subcircuit]} area]} {
        fail $area
    }
    return $area
}

# The deck connects the cell by port name, so each port must be there once
# and no other.
proc leg_study::ports {cell} {
    set path [dict get $cell netlist]
    set name [dict get $cell subcircuit]
    if {[catch {char::netlist_ports $path $name} ports]} {
        fail $ports
    }
    set wanted [list A [dict get $cell enable] Z VDD VSS]
    if {[lsort [string toupper $ports]] ne [lsort $wanted]} {
        fail "$path has $name with ports '$ports', not [join $wanted {, }]"
    }
    return $ports
}

# The kit cells are extracted into OUT/kit by signoff. Its own logs go to a
# folder of their own, since the default one is the library's sign-off report.
proc leg_study::extract_kit {folder jobs} {
    variable root
    variable config
    variable kit_cells
    set netlists [file join $folder kit]
    set logs [file join $folder kit_extract]
    file mkdir $netlists
    set command [list signoff extract $config {*}$kit_cells --to $netlists --out $logs -j $jobs]
    if {[catch {exec -ignorestderr env -C $root {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        fail "[join $command] failed: [string trim $output]"
    }
    return $netlists
}

# DECK
proc leg_study::number {value} {
    return [format %.6g $value]
}

proc leg_study::levels {corner} {
    variable delay_mark
    variable slew_low
    variable slew_high
    set supply [dict get $char::corners $corner supply]
    return [dict create supply $supply half [expr {$delay_mark * $supply}] \
        low [expr {$slew_low * $supply}] high [expr {$slew_high * $supply}]]
}

# Times of one trial: A moves at t1 and back at t3, and each half ends with
# the output settled.
proc leg_study::times {farads ramp} {
    variable first
    variable settle_base
    variable settle_per_farad
    set settle [expr {$settle_base + $ramp + $settle_per_farad * $farads}]
    set t1 $first
    set t2 [expr {$t1 + $ramp}]
    set t3 [expr {$t2 + $settle}]
    set t4 [expr {$t3 + $ramp}]
    set tend [expr {$t4 + $settle}]
    return [dict create t1 $t1 t2 $t2 t3 $t3 t4 $t4 tend $tend \
        step [expr {$settle / 200}] last [expr {$tend - $settle / 100}]]
}

proc leg_study::pulse {source times supply} {
    set values [list 0 0 [dict get $times t1] 0 [dict get $times t2] $supply \
        [dict get $times t3] $supply [dict get $times t4] 0]
    return "alter @$source\[pwl\] = \[ [join [lmap value $values {number $value}]] \]"
}

proc leg_study::hold {source volts} {
    return "alter @$source\[pwl\] = \[ 0 $volts 1 $volts \]"
}

proc leg_study::transient {times} {
    return "tran 1e-12 [number [dict get $times tend]] 0 [number [dict get $times step]]"
}

# Charge through a source over each half of a trial, less its standing
# current, each times a scale. ngspice counts a source's current from its
# plus node through it, so a source that gives charge reads negative.
proc leg_study::halves {source name times rise_scale fall_scale} {
    set t1 [number [dict get $times t1]]
    set t3 [number [dict get $times t3]]
    set tend [number [dict get $times tend]]
    set last [number [dict get $times last]]
    return [list \
        "meas tran ${name}_q1 integ i($source) from=$t1 to=$t3" \
        "meas tran ${name}_i1 find i($source) at=$t3" \
        "meas tran ${name}_q2 integ i($source) from=$t3 to=$tend" \
        "meas tran ${name}_i2 find i($source) at=$last" \
        "let ${name}_rise = $rise_scale * (${name}_q1 - ${name}_i1 * ($t3 - $t1))" \
        "let ${name}_fall = $fall_scale * (${name}_q2 - ${name}_i2 * ($tend - $t3))" \
        "echo \"${name}_rise = \$&${name}_rise\"" \
        "echo \"${name}_fall = \$&${name}_fall\""]
}

# The supply's energy over each half.
proc leg_study::energy_lines {name times supply} {
    return [halves vvdd $name $times -$supply -$supply]
}

# A pin's charge over the swing. A pin takes charge on its rise and gives it
# back on its fall, so both figures are positive.
proc leg_study::charge_lines {source name times supply} {
    set scale [number [expr {1.0 / $supply}]]
    return [halves $source $name $times -$scale $scale]
}

# One deck for a cell at a corner: A to Z at each load with the enable on, the
# charge of A and of the enable from each level of the other input, and the
# supply current of every input state.
proc leg_study::deck {cell corner {ramp {}} {loads {}}} {
    variable pin_load
    if {$ramp eq {}} {
        set ramp $leg_study::ramp
    }
    if {$loads eq {}} {
        set loads $leg_study::loads
    }
    set levels [levels $corner]
    set supply [dict get $levels supply]
    set half [number [dict get $levels half]]
    set low [number [dict get $levels low]]
    set high [number [dict get $levels high]]
    set on [expr {[dict get $cell on] ? $supply : 0}]
    set off [expr {[dict get $cell on] ? 0 : $supply}]

    set node_of [dict create A a Z z VDD vdd VSS vss [dict get $cell enable] en]
    set nodes [lmap port [ports $cell] {dict get $node_of [string toupper $port]}]
    set lines [list "leg_study [dict get $cell name] [dict get $cell subcircuit] at $corner" \
        ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" \
        "vvdd vdd 0 $supply" "vvss vss 0 0" \
        "va a 0 pwl(0 0 1 0)" "ven en 0 pwl(0 0 1 0)" \
        "xdut [join $nodes] [dict get $cell subcircuit]" \
        "cload z 0 10f" \
        ".control" "set num_threads=1"]

    # EDGES AT EACH LOAD
    dict for {label farads} $loads {
        set times [times $farads $ramp]
        set t3 [number [dict get $times t3]]
        lappend lines "" "alter cload = $farads" [hold ven $on] [pulse va $times $supply] [transient $times] \
            "meas tran delay_rise_$label trig v(a) val=$half rise=1 targ v(z) val=$half rise=1" \
            "meas tran delay_fall_$label trig v(a) val=$half fall=1 targ v(z) val=$half fall=1" \
            "meas tran slew_rise_$label trig v(z) val=$low rise=1 targ v(z) val=$high rise=1" \
            "meas tran slew_fall_$label trig v(z) val=$high fall=1 targ v(z) val=$low fall=1" \
            "meas tran level_high_$label find v(z) at=$t3" \
            "meas tran level_low_$label find v(z) at=[number [dict get $times last]]"
        lappend lines {*}[energy_lines supply_$label $times $supply] "destroy all"
    }

    # PIN CHARGE
    set times [times $pin_load $ramp]
    lappend lines "" "alter cload = $pin_load"
    foreach {state volts} [list on $on off $off] {
        lappend lines [hold ven $volts] [pulse va $times $supply] [transient $times]
        lappend lines {*}[charge_lines va pin_a_$state $times $supply] "destroy all"
    }
    foreach {state volts} [list 0 0 1 $supply] {
        lappend lines [hold va $volts] [pulse ven $times $supply] [transient $times]
        lappend lines {*}[charge_lines ven pin_en_a$state $times $supply] "destroy all"
    }

    # LEAKAGE
    lappend lines ""
    foreach a {0 1} {
        foreach {state volts} [list on $on off $off] {
            lappend lines [hold va [expr {$a ? $supply : 0}]] [hold ven $volts] "op" \
                "let leakage_a${a}_$state = -$supply * i(vvdd)" \
                "echo \"leakage_a${a}_$state = \$&leakage_a${a}_$state\"" "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# READING
# The names of every figure a deck prints for its loads.
proc leg_study::names {loads} {
    set names {}
    foreach label [dict keys $loads] {
        foreach name {delay_rise delay_fall slew_rise slew_fall level_high level_low} {
            lappend names ${name}_$label
        }
        lappend names supply_${label}_rise supply_${label}_fall
    }
    foreach name {pin_a_on pin_a_off pin_en_a0 pin_en_a1} {
        lappend names ${name}_rise ${name}_fall
    }
    foreach a {0 1} {
        foreach state {on off} {
            lappend names leakage_a${a}_$state
        }
    }
    return $names
}

# ngspice goes on after a failed measure and may print a stale value under
# its name, so one error anywhere voids the whole run.
proc leg_study::figures {text source names} {
    set errors [measure::errors $text]
    if {[llength $errors] > 0} {
        fail "$source: ngspice reported [llength $errors] errors, the first '[lindex $errors 0]'"
    }
    if {[catch {sim::read_figures $text $source} figures]} {
        fail [regsub {^sim: } $figures {}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$source: no figure $name"
        }
    }
    return $figures
}

# Returns a dict of edges {LOAD {delay_rise ..}}, energy {LOAD JOULES},
# capacitance {A FARADS EN FARADS} and leakage WATTS, the last two as means
# over the states and edges.
proc leg_study::reading {text source corner {loads {}}} {
    variable settled
    if {$loads eq {}} {
        set loads $leg_study::loads
    }
    set figures [figures $text $source [names $loads]]
    set supply [dict get [levels $corner] supply]
    set reading [dict create edges {} energy {}]

    dict for {label farads} $loads {
        foreach name {delay_rise delay_fall slew_rise slew_fall} {
            set value [dict get $figures ${name}_$label]
            if {!($value > 0)} {
                fail "$source: ${name}_$label is $value, not a time after the input's edge"
            }
            dict set reading edges $label $name $value
        }
        foreach {name target} [list level_high $supply level_low 0.0] {
            set level [dict get $figures ${name}_$label]
            if {abs($level - $target) > $settled * $supply} {
                fail "$source: Z is at $level V at the end of ${name}_$label, not within [expr {100 * $settled}] % of $target V"
            }
        }

        # The supply gives C V^2 to the load over a rise and a fall. The rest
        # is the cell's own.
        set energy [expr {[dict get $figures supply_${label}_rise] + [dict get $figures supply_${label}_fall]}]
        dict set reading energy $label [expr {$energy - $farads * $supply ** 2}]
    }

    foreach {pin names} {A {pin_a_on pin_a_off} EN {pin_en_a0 pin_en_a1}} {
        set values {}
        foreach name $names {
            foreach edge {rise fall} {
                set value [dict get $figures ${name}_$edge]
                if {!($value > 0)} {
                    fail "$source: ${name}_$edge is $value F, so the pin's charge went the wrong way"
                }
                lappend values $value
            }
        }
        dict set reading capacitance $pin [mean $values]
    }

    set values {}
    foreach a {0 1} {
        foreach state {on off} {
            set value [dict get $figures leakage_a${a}_$state]
            if {!($value > 0)} {
                fail "$source: leakage_a${a}_$state is $value W, so the cell gives power back to the supply"
            }
            lappend values $value
        }
    }
    dict set reading leakage [mean $values]
    return $reading
}

proc leg_study::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# WORSE EDGE
# Returns {value edge}, the larger of rise and fall. Rise wins a tie.
proc leg_study::worse {rise fall} {
    if {$fall > $rise} {
        return [list $fall fall]
    }
    return [list $rise rise]
}

# RUNS
# One deck for each cell and corner, in OUT/runs/NAME_CORNER. Returns a dict
# of run names and folders, a run named NAME/CORNER.
proc leg_study::prepare {cells folder} {
    set runs {}
    foreach cell $cells {
        foreach corner $leg_study::corners {
            set point [dict get $char::corners $corner]
            set name [dict get $cell name]/$corner
            set run [file join $folder runs [dict get $cell name]_$corner]
            sim::prepare $run [sim::deck [deck $cell $corner] [dict get $point process] \
                [dict get $point temperature] [list [dict get $cell netlist]] [dict get $point supply]]
            dict set runs $name $run
        }
    }
    return $runs
}

# Every run that failed or could not be read is named before the error.
proc leg_study::measure {runs jobs} {
    set results [sim::run_all $runs $jobs 0]
    set readings {}
    set failures {}
    dict for {name result} $results {
        set log [file join [dict get $result folder] run.out]
        if {[dict get $result code] ne "0"} {
            lappend failures "$log: ngspice ended with [dict get $result code]"
            continue
        }
        if {[catch {reading [sim::read_log $log] $log [lindex [split $name /] 1]} reading]} {
            lappend failures [regsub {^sim: } $reading {}]
            continue
        }
        dict set readings {*}[split $name /] $reading
    }
    if {[llength $failures] > 0} {
        fail "[llength $failures] of [dict size $runs] runs failed\n[join $failures \n]"
    }
    return $readings
}

# ROWS
# Returns a dict by name and corner of the row's figures: area, per load the
# worse delay and slew as {value edge} with both edges, energy at the energy
# load, pin capacitance and leakage.
proc leg_study::rows {cells readings} {
    variable energy_load
    set rows {}
    foreach cell $cells {
        set name [dict get $cell name]
        set area [area $cell]
        foreach corner $leg_study::corners {
            set reading [dict get $readings $name $corner]
            set row [dict create cell [dict get $cell subcircuit] area $area]
            dict for {label edges} [dict get $reading edges] {
                dict set row edges $label $edges
                dict set row delay $label [worse [dict get $edges delay_rise] [dict get $edges delay_fall]]
                dict set row slew $label [worse [dict get $edges slew_rise] [dict get $edges slew_fall]]
            }
            set energy [dict get $reading energy $energy_load]
            if {!($energy > 0)} {
                fail "$name at $corner gives $energy J at $energy_load after the load's C V^2, not an energy"
            }
            dict set row energy $energy
            dict set row capacitance [dict get $reading capacitance]
            dict set row leakage [dict get $reading leakage]
            dict set rows $name $corner $row
        }
    }
    return $rows
}

# Worse-edge delay times area over the kit cell's, at the same load and
# corner. Adds ratio {KIT {LOAD RATIO}} to every row.
proc leg_study::ratios {rows} {
    variable kit_cells
    set result {}
    dict for {name corners} $rows {
        dict for {corner row} $corners {
            foreach kit $kit_cells {
                if {![dict exists $rows $kit $corner]} {
                    fail "no row of $kit at $corner to hold $name against"
                }
                set theirs [dict get $rows $kit $corner]
                dict for {label delay} [dict get $row delay] {
                    set ours [expr {[lindex $delay 0] * [dict get $row area]}]
                    set kit_product [expr {[lindex [dict get $theirs delay $label] 0] * [dict get $theirs area]}]
                    dict set row ratio $kit $label [expr {$ours / $kit_product}]
                }
            }
            dict set result $name $corner $row
        }
    }
    return $result
}

# TABLES
proc leg_study::load_name {label} {
    return [dict get {10f "10 fF" 100f "100 fF" 250f "0.25 pF"} $label]
}

proc leg_study::edge_text {pair} {
    lassign $pair value edge
    return [format "%.0f %s" [expr {$value * 1e12}] [string index $edge 0]]
}

proc leg_study::short {cell} {
    return [regsub {^sg13g2_} $cell {}]
}

proc leg_study::table_lines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc leg_study::markdown {rows} {
    variable loads
    variable kit_cells
    variable energy_load
    set labels [dict keys $loads]

    set header {name corner}
    foreach label $labels {
        lappend header "delay [load_name $label]"
    }
    foreach label $labels {
        lappend header "slew [load_name $label]"
    }
    set body {}
    dict for {name corners} $rows {
        dict for {corner row} $corners {
            set line [list $name $corner]
            foreach label $labels {
                lappend line [edge_text [dict get $row delay $label]]
            }
            foreach label $labels {
                lappend line [edge_text [dict get $row slew $label]]
            }
            lappend body $line
        }
    }
    set lines [list "Delay and 20 to 80 % slew of A to Z in ps, the worse edge, r for rise and f for fall." ""]
    lappend lines {*}[table_lines $header $body] ""

    set header [list name corner "A (fF)" "EN (fF)" "energy (fJ)" "leakage (nW)" "area (um2)"]
    set body {}
    dict for {name corners} $rows {
        dict for {corner row} $corners {
            lappend body [list $name $corner \
                [format %.2f [expr {[dict get $row capacitance A] * 1e15}]] \
                [format %.2f [expr {[dict get $row capacitance EN] * 1e15}]] \
                [format %.1f [expr {[dict get $row energy] * 1e15}]] \
                [format %.3g [expr {[dict get $row leakage] * 1e9}]] \
                [format %.2f [dict get $row area]]]
        }
    }
    lappend lines "Pin capacitance as charge over swing, EN being TE_B on the kit's cells. Energy is the supply's over a rise and a fall of Z at [load_name $energy_load], less the load's C V^2. Leakage is the mean over the four input states." ""
    lappend lines {*}[table_lines $header $body] ""

    set header {name corner load}
    foreach kit $kit_cells {
        lappend header "against [short $kit]"
    }
    set body {}
    dict for {name corners} $rows {
        if {$name in $kit_cells} {
            continue
        }
        dict for {corner row} $corners {
            foreach label $labels {
                set line [list $name $corner [load_name $label]]
                foreach kit $kit_cells {
                    lappend line [format %.2f [dict get $row ratio $kit $label]]
                }
                lappend body $line
            }
        }
    }
    lappend lines "Worse-edge delay times area, over the kit cell's at the same load and corner." ""
    lappend lines {*}[table_lines $header $body]
    return $lines
}

proc leg_study::csv {rows} {
    variable loads
    variable kit_cells
    variable energy_load
    set labels [dict keys $loads]
    set header {name cell corner area_um2}
    foreach label $labels {
        foreach quantity {delay slew} {
            lappend header ${quantity}_rise_${label}_ps ${quantity}_fall_${label}_ps ${quantity}_${label}_ps ${quantity}_edge_$label
        }
    }
    lappend header energy_fj cap_a_ff cap_en_ff leakage_nw
    foreach kit $kit_cells {
        foreach label $labels {
            lappend header ratio_[short $kit]_$label
        }
    }
    set lines [list "# Written by bench/leg_study.tcl. Energy is the supply's over a rise and a fall at [load_name $energy_load] less C V^2." [join $header ,]]
    dict for {name corners} $rows {
        dict for {corner row} $corners {
            set fields [list $name [dict get $row cell] $corner [format %.4f [dict get $row area]]]
            foreach label $labels {
                foreach quantity {delay slew} {
                    lassign [dict get $row $quantity $label] value edge
                    lappend fields [format %.2f [expr {[dict get $row edges $label ${quantity}_rise] * 1e12}]] \
                        [format %.2f [expr {[dict get $row edges $label ${quantity}_fall] * 1e12}]] \
                        [format %.2f [expr {$value * 1e12}]] $edge
                }
            }
            lappend fields [format %.3f [expr {[dict get $row energy] * 1e15}]] \
                [format %.4f [expr {[dict get $row capacitance A] * 1e15}]] \
                [format %.4f [expr {[dict get $row capacitance EN] * 1e15}]] \
                [format %.5g [expr {[dict get $row leakage] * 1e9}]]
            foreach kit $kit_cells {
                foreach label $labels {
                    lappend fields [format %.4f [dict get $row ratio $kit $label]]
                }
            }
            lappend lines [join $fields ,]
        }
    }
    return [join $lines \n]\n
}

# Each file goes to a temporary name first, so that a failed write leaves no
# file that looks complete.
proc leg_study::write {path text} {
    set part $path.part
    set handle [open $part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $part $path
}

# WHOLE RUN
# Candidates is a list of names and build folders. Every cell is checked
# before any deck runs, and nothing is written into OUT but the runs until
# every figure has been read.
proc leg_study::run {candidates folder jobs} {
    variable kit_cells
    set folder [file normalize $folder]
    set cells {}
    foreach {name build} $candidates {
        if {$name in $kit_cells} {
            fail "'$name' is the name of a kit cell"
        }
        lappend cells [candidate $name $build]
    }

    # The study owns these entries of OUT and empties them first.
    foreach entry {runs kit kit_extract leg_study.csv leg_study.md} {
        file delete -force [file join $folder $entry]
    }
    file mkdir $folder

    set kit_folder [extract_kit $folder $jobs]
    foreach name $kit_cells {
        lappend cells [kit_cell $name $kit_folder]
    }
    foreach cell $cells {
        ports $cell
        area $cell
    }

    set rows [ratios [rows $cells [measure [prepare $cells $folder] $jobs]]]
    set lines [markdown $rows]
    write [file join $folder leg_study.csv] [csv $rows]
    write [file join $folder leg_study.md] [join $lines \n]\n
    return $lines
}

# COMMAND
# Returns a dict of folder, jobs and candidates, a list of names and build
# folders.
proc leg_study::arguments {arguments} {
    variable jobs
    set options [dict create folder {} jobs $jobs candidates {}]
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            --folder -
            --jobs {
                if {[llength $arguments] == 0} {
                    fail "$argument needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $argument 2 end] $value
            }
            -* {
                fail "unknown option '$argument'"
            }
            *=* {
                set at [string first = $argument]
                set name [string range $argument 0 $at-1]
                set build [string range $argument $at+1 end]
                if {$name in $names} {
                    fail "the name '$name' is given twice"
                }
                if {$build eq {}} {
                    fail "'$argument' names no build folder"
                }
                lappend names $name
                dict lappend options candidates $name $build
            }
            default {
                fail "'$argument' is not NAME=BUILD_FOLDER"
            }
        }
    }
    if {[dict get $options folder] eq {}} {
        fail "--folder is needed"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $options jobs]]} {
        fail "--jobs '[dict get $options jobs]' is not a count of one or more"
    }
    if {[llength $names] == 0} {
        fail "no candidate given"
    }
    return $options
}

proc leg_study::main {arguments} {
    set usage "usage: tclsh bench/leg_study.tcl --folder OUT \[--jobs N\] NAME=BUILD_FOLDER ..."
    if {[catch {arguments $arguments} options]} {
        puts stderr "leg_study: $options"
        puts stderr $usage
        exit 2
    }
    set start [clock milliseconds]
    if {[catch {run [dict get $options candidates] [dict get $options folder] [dict get $options jobs]} lines]} {
        puts stderr "leg_study: $lines"
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [join $lines \n]
    puts ""
    puts "runs and tables in [file normalize [dict get $options folder]], [format %.1f $seconds] s on [dict get $options jobs] jobs"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    leg_study::main $::argv
}
