package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char char.tcl]
set run_count 0

# The whole-library check reads build/lib, which `make char` writes. Without it
# that case is skipped, and tests/all.tcl counts the skip as a failure.
testConstraint buildLib [file isdirectory [file join $root build lib]]

proc folder {name} {
    return [makeDirectory char.$name.[incr ::run_count]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# FUNCTIONS
test char-function-mux {S ? A1 : A0 reads as a choice and is written with both terms} -body {
    set tree [function::parse {S ? A1 : A0} {}]
    list $tree [function::liberty $tree] \
        [function::value $tree {S 1 A1 1 A0 0}] [function::value $tree {S 0 A1 1 A0 0}] \
        [function::value $tree {S 0 A1 0 A0 1}] [function::value $tree {S 1 A1 0 A0 1}]
} -result {{choose {name S} {name A1} {name A0}} (S&A1)|(!S&A0) 1 0 1 0}

test char-function-not {!A reads as a negation} -body {
    set tree [function::parse !A {}]
    list $tree [function::liberty $tree] [function::value $tree {A 0}] [function::value $tree {A 1}]
} -result {{not {name A}} !A 1 0}

test char-function-reduction {|EN over a 3-bit bus names each bit} -body {
    set tree [function::parse |EN {EN 3}]
    list [join [function::names $tree]] [function::liberty $tree] \
        [function::value $tree {EN[0] 0 EN[1] 0 EN[2] 0}] [function::value $tree {EN[0] 0 EN[1] 0 EN[2] 1}] \
        [function::value $tree {EN[0] 1 EN[1] 0 EN[2] 0}]
} -result {{EN[0] EN[1] EN[2]} {EN[0]|EN[1]|EN[2]} 0 1 1}

test char-function-negated-choice {!S ? A : B keeps S low on the A term and high on the B term} -body {
    set tree [function::parse {!S ? A : B} {}]
    list [function::liberty $tree] [function::value $tree {S 0 A 1 B 0}] [function::value $tree {S 1 A 1 B 0}] \
        [function::value $tree {S 1 A 0 B 1}]
} -result {(!S&A)|(S&B) 1 0 1}

# The Liberty text is evaluated as a Tcl expression over every input vector,
# names replaced by levels with the longest names first.
test char-function-liberty-agrees {each Liberty text gives the tree's value at every vector} -body {
    set wrong {}
    foreach {expression widths} {{S ? A1 : A0} {} {!S ? A : B} {} !A {} |EN {EN 3} {(A | B) ? !C : C & A} {}} {
        set tree [function::parse $expression $widths]
        set text [function::liberty $tree]
        set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} \
            [function::names $tree]]
        foreach levels [plan::vectors $names] {
            set mapping {& && | ||}
            dict for {name level} $levels {
                lappend mapping $name $level
            }
            if {[expr [string map $mapping $text]] != [function::value $tree $levels]} {
                lappend wrong "$text at $levels"
            }
        }
    }
    set wrong
} -result {}

test char-function-garbled {a garbled expression fails} -body {
    list [catch {function::parse {A &} {}} message] $message \
        [catch {function::parse {A $ B} {}} message] $message \
        [catch {function::parse {(A} {}} message] $message
} -result {1 {expected 'name' and found 'the end' in the expression 'A &'} 1 {cannot read '$ B' in the expression 'A $ B'} 1 {expected ')' and found 'the end' in the expression '(A'}}

test char-function-reduction-not-bus {a reduction of a name that is no bus fails} -body {
    function::parse |A {EN 3}
} -returnCodes error -result {'|A' reduces A, which is not a bus of the cell}

test char-function-no-level {a name without a level fails} -body {
    function::value [function::parse {S ? A1 : A0} {}] {S 1 A0 0}
} -returnCodes error -result {no level is given for A1}

# PLANS
# Registry-like cells: a mux2, and a three-state buffer with a 2-bit enable.
set mux2_cell {
    name shd_trial_mux2
    ports {
        {name A0 direction input use signal} {name A1 direction input use signal}
        {name S direction input use signal} {name X direction output use signal}
        {name VDD direction inout use power} {name VSS direction inout use ground}
    }
    function {X {S ? A1 : A0}}
    enable {}
}

set buffer_cell {
    name shd_trial_tbuf2
    ports {
        {name A direction input use signal}
        {name EN[0] direction input use signal bus EN bit 0 width 2}
        {name EN[1] direction input use signal bus EN bit 1 width 2}
        {name Z direction tristate use signal}
        {name VDD direction inout use power} {name VSS direction inout use ground}
    }
    function {Z A}
    enable {Z |EN}
}

# A state as "A=0 EN[0]=1 EN[1]=0", in the plan's input order.
proc state_text {inputs state} {
    return [join [lmap pin $inputs {string cat $pin = [dict get $state $pin]}]]
}

# An arc as "S X combinational negative_unate when A0&!A1: A0=1 A1=0 S=0 fall",
# its cases after the colon.
proc arc_lines {plan} {
    set inputs [dict get $plan inputs]
    return [lmap arc [dict get $plan arcs] {
        set cases [lmap case [dict get $arc cases] {string cat [state_text $inputs [dict get $case start]] " " [dict get $case edge]}]
        string cat [dict get $arc pin] " " [dict get $arc output] " " [dict get $arc kind] " " [dict get $arc sense] \
            " when " [dict get $arc when] ": " [join $cases ", "]
    }]
}

# A quiet input as "S: A0=0 A1=0 S=0, A0=1 A1=1 S=0".
proc quiet_lines {plan} {
    set inputs [dict get $plan inputs]
    set lines {}
    dict for {pin states} [dict get $plan quiet] {
        lappend lines "$pin: [join [lmap state $states {state_text $inputs $state}] {, }]"
    }
    return $lines
}

test char-plan-mux2-arcs {each input of a mux2 gives one combinational arc per side state that passes it} -body {
    set plan [plan::cell $mux2_cell]
    list [dict get $plan inputs] [dict get $plan driver] [llength [dict get $plan states]] {*}[arc_lines $plan]
} -result {{A0 A1 S} 0 8 {A0 X combinational positive_unate when !A1&!S: A0=0 A1=0 S=0 rise} {A0 X combinational positive_unate when A1&!S: A0=0 A1=1 S=0 rise} {A1 X combinational positive_unate when !A0&S: A0=0 A1=0 S=1 rise} {A1 X combinational positive_unate when A0&S: A0=1 A1=0 S=1 rise} {S X combinational negative_unate when A0&!A1: A0=1 A1=0 S=0 fall} {S X combinational positive_unate when !A0&A1: A0=0 A1=1 S=0 rise}}

test char-plan-mux2-quiet {a mux2 input is quiet where the select looks away or both data agree} -body {
    quiet_lines [plan::cell $mux2_cell]
} -result {{A0: A0=0 A1=0 S=1, A0=0 A1=1 S=1} {A1: A0=0 A1=0 S=0, A0=1 A1=0 S=0} {S: A0=0 A1=0 S=0, A0=1 A1=1 S=0}}

test char-plan-buffer-arcs {a buffer with a 2-bit enable gives data arcs and an enable and disable arc per bit} -body {
    set plan [plan::cell $buffer_cell]
    list [dict get $plan driver] {*}[arc_lines $plan]
} -result {1 {A Z combinational positive_unate when !EN[0]&EN[1]: A=0 EN[0]=0 EN[1]=1 rise} {A Z combinational positive_unate when EN[0]&!EN[1]: A=0 EN[0]=1 EN[1]=0 rise} {A Z combinational positive_unate when EN[0]&EN[1]: A=0 EN[0]=1 EN[1]=1 rise} {EN[0] Z three_state_disable negative_unate when !EN[1]: A=0 EN[0]=1 EN[1]=0 rise, A=1 EN[0]=1 EN[1]=0 fall} {EN[0] Z three_state_enable positive_unate when !EN[1]: A=0 EN[0]=0 EN[1]=0 fall, A=1 EN[0]=0 EN[1]=0 rise} {EN[1] Z three_state_disable negative_unate when !EN[0]: A=0 EN[0]=0 EN[1]=1 rise, A=1 EN[0]=0 EN[1]=1 fall} {EN[1] Z three_state_enable positive_unate when !EN[0]: A=0 EN[0]=0 EN[1]=0 fall, A=1 EN[0]=0 EN[1]=0 rise}}

# Liberty's disable fall is 1 to Z and its rise 0 to Z.
test char-plan-disable-edges {a disable from a high output is filed under fall and from a low one under rise} -body {
    set found {}
    foreach arc [dict get [plan::cell $buffer_cell] arcs] {
        if {[dict get $arc kind] eq "three_state_disable"} {
            foreach case [dict get $arc cases] {
                lappend found [dict get $case start A] [dict get $case edge]
            }
        }
    }
    lsort -unique -stride 2 $found
} -result {0 rise 1 fall}

test char-plan-buffer-quiet {a buffer input is quiet where the output stays released or the other bit holds it on} -body {
    quiet_lines [plan::cell $buffer_cell]
} -result {{A: A=0 EN[0]=0 EN[1]=0} {EN[0]: A=0 EN[0]=0 EN[1]=1, A=1 EN[0]=0 EN[1]=1} {EN[1]: A=0 EN[0]=1 EN[1]=0, A=1 EN[0]=1 EN[1]=0}}

test char-plan-unknown-input {a function that names no input fails} -body {
    plan::cell [dict replace $mux2_cell function {X {S ? A1 : B}}]
} -returnCodes error -result {shd_trial_mux2: the function of X names B, which is not an input}

# MEASURES
# The echo lines of a run with two cases on a 2 by 2 grid, with some of the
# log that ngspice prints around them. The digits of each value are its case
# plus one, its indexes and its name's place.
proc echo_lines {{cases 2} {slews 2} {loads 2} {names {delay slew}}} {
    set lines {{Note: No compatibility mode selected!} {Doing analysis at TEMP = 25.000000 and TNOM = 27.000000}}
    for {set case 0} {$case < $cases} {incr case} {
        for {set i 0} {$i < $slews} {incr i} {
            for {set j 0} {$j < $loads} {incr j} {
                set at 0
                foreach name $names {
                    lappend lines "char $case $i $j $name [expr {$case + 1}].$i$j${at}e-10"
                    incr at
                }
            }
        }
    }
    lappend lines {delay_rise          =  1.23400e-10 targ=  3.21e-10 trig=  2.0e-10}
    return $lines
}

proc parse_lines {lines} {
    return [measure::parse [join $lines \n] run.out 2 2 2 {delay slew}]
}

test char-measure-good {a whole two-case 2 by 2 grid parses} -body {
    set readings [parse_lines [echo_lines]]
    list [dict size $readings] [dict get $readings {1 1 0 slew}] [dict get $readings {0 0 1 delay}]
} -result {16 2.101e-10 1.010e-10}

test char-measure-missing {a grid without one line fails} -body {
    parse_lines [lsearch -all -inline -not -glob [echo_lines] {char 1 0 1 slew *}]
} -returnCodes error -result {run.out: 1 figures are missing, the first slew at 1 0 1}

test char-measure-garbled {a line of five words, or a value that is no number, fails} -body {
    set results {}
    foreach line {{char 0 0 0 delay} {char 0 0 0 delay 1.2.3} {char 0 0 0 delay nan} {char 0 0 0 delay -inf}} {
        set lines [lreplace [echo_lines] 2 2 $line]
        lappend results [catch {parse_lines $lines} message] $message
    }
    set results
} -result {1 {run.out: the line 'char 0 0 0 delay' is not 'char CASE I J NAME VALUE'} 1 {run.out: delay at 0 0 0 is '1.2.3', not a number} 1 {run.out: delay at 0 0 0 is 'nan', not a number} 1 {run.out: delay at 0 0 0 is '-inf', not a number}}

test char-measure-error-line {an ngspice error line fails the run} -body {
    set line {Error: measure  delay_rise  trig(TRIG) : out of interval}
    parse_lines [linsert [echo_lines] 3 $line]
} -returnCodes error -result {run.out: ngspice reported 1 errors, the first 'Error: measure  delay_rise  trig(TRIG) : out of interval'}

test char-measure-ngspice-errors {a failed measure or a too small timestep fails the run} -body {
    set results {}
    foreach line {
        { meas tran delay_rise trig v(a) val=0.6 rise=1 targ v(z) val=0.6 rise=1 failed!}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node "z"}
    } {
        lappend results [catch {parse_lines [linsert [echo_lines] 3 $line]} message] \
            [expr {$message eq "run.out: ngspice reported 1 errors, the first '[string trim $line]'"}]
    }
    set results
} -result {1 1 1 1}

test char-measure-past-grid {an index just past the grid fails, the last index is taken} -body {
    list [catch {parse_lines [linsert [echo_lines] 2 {char 0 2 0 delay 1e-10}]} message] $message \
        [catch {parse_lines [linsert [echo_lines] 2 {char 0 0 2 delay 1e-10}]} message] $message \
        [catch {parse_lines [linsert [echo_lines] 2 {char 2 0 0 delay 1e-10}]} message] $message \
        [dict exists [parse_lines [echo_lines]] {1 1 1 slew}]
} -result {1 {run.out: the slew index 2 in 'char 0 2 0 delay 1e-10' lies past the last of 2} 1 {run.out: the load index 2 in 'char 0 0 2 delay 1e-10' lies past the last of 2} 1 {run.out: the case index 2 in 'char 2 0 0 delay 1e-10' lies past the last of 2} 1}

test char-measure-duplicate {a figure printed twice fails} -body {
    parse_lines [linsert [echo_lines] end {char 0 1 1 delay 1e-10}]
} -returnCodes error -result {run.out: delay at 0 1 1 is printed twice}

test char-measure-unknown-name {a figure not asked for fails} -body {
    parse_lines [linsert [echo_lines] end {char 0 1 1 energy 1e-15}]
} -returnCodes error -result {run.out: 'energy' in 'char 0 1 1 energy 1e-15' is not one of delay slew}

test char-measure-empty {an empty output fails} -body {
    measure::parse {} run.out 2 2 2 {delay slew}
} -returnCodes error -result {run.out: 16 figures are missing, the first delay at 0 0 0}

# Case 0 is the slower at entries 0 0 and 1 1, case 1 at 0 1 and 1 0.
proc two_case_readings {} {
    set readings {}
    foreach {case i j delay} {0 0 0 5 1 0 0 4  0 0 1 6 1 0 1 7  0 1 0 8 1 1 0 9  0 1 1 11 1 1 1 10} {
        dict set readings [list $case $i $j delay] $delay
        dict set readings [list $case $i $j slew] "slew$case$i$j"
        dict set readings [list $case $i $j energy] "energy$case$i$j"
    }
    return $readings
}

test char-measure-slowest {each entry takes the slower case's delay with its own slew and energy} -body {
    set first [measure::slowest [two_case_readings] {0 1} 2 2 {delay slew energy}]
    set second [measure::slowest [two_case_readings] {1 0} 2 2 {delay slew energy}]
    list [expr {$first eq $second}] {*}$first
} -result {1 delay {{5 7} {9 11}} slew {{slew000 slew101} {slew110 slew011}} energy {{energy000 energy101} {energy110 energy011}}}

test char-measure-slowest-no-case {an edge without a case fails} -body {
    measure::slowest [two_case_readings] {} 2 2 {delay slew energy}
} -returnCodes error -result {no case gives this edge}

# 2 % of 1.2 V is 24 mV.
proc settled_at {edge level} {
    return [catch {measure::settled [dict create {0 0 0 level} $level] {0} 1 1 $edge 1.2 0.02 run.out level}]
}

test char-measure-settled {an output 23 mV off its rail has settled and one 25 mV off has not, either edge} -body {
    list [settled_at rise 1.177] [settled_at rise 1.175] [settled_at fall 0.023] [settled_at fall 0.025]
} -result {0 1 0 1}

test char-measure-settled-message {an unsettled output names its case and level} -body {
    measure::settled [dict create {0 1 0 level_fall} 0.025 {0 0 0 level_fall} 0.0] {0} 2 1 fall 1.2 0.02 run.out
} -returnCodes error -result {run.out: after the fall at 0 1 0 the output is at 0.025 V, not within 2.0 % of 0.0 V before the next edge}

# A rising pin's charge is positive and a falling one's negative, so the
# share is taken of the size of each.
proc charge_settled_at {charge late} {
    return [catch {measure::charge_settled $charge $late 0.01 run.out}]
}

test char-measure-charge-settled {a charge that moves 0.99 % of itself over the window's second half has settled and one of 1.01 % has not, either sign} -body {
    list [charge_settled_at 20e-15 0.198e-15] [charge_settled_at 20e-15 0.202e-15] \
        [charge_settled_at -20e-15 -0.198e-15] [charge_settled_at -20e-15 -0.202e-15] \
        [charge_settled_at -20e-15 0.202e-15]
} -result {0 1 0 1 1}

test char-measure-charge-settled-garbled {a charge or late part that is no number fails} -body {
    list [catch {measure::charge_settled 2.0e-14x 0 0.01 run.out} message] $message \
        [catch {measure::charge_settled 2.0e-14 {} 0.01 run.out}]
} -result {1 {run.out: the charge '2.0e-14x' is not a number} 1}

test char-measure-charge-settled-message {an unsettled charge names its trial} -body {
    measure::charge_settled 3.5e-15 0.1e-15 0.01 {typ/shd_psens_f/capacitance case 0 rise}
} -returnCodes error -result {typ/shd_psens_f/capacitance case 0 rise: 1e-16 C of 3.5e-15 C still moves over the second half of the window}

# STANDING CURRENTS
# Each half's standing current comes before the pin's next ramp starts. The
# time point at the ramp's start already carries part of that edge's current.
proc measure_times {lines name} {
    foreach line $lines {
        if {[regexp "^meas tran $name find \\S+ at=(\\S+)\$" $line -> at]} {
            return $at
        }
    }
    error "no find of $name"
}

test char-decks-charge-standing {a pin trial takes each edge's standing current a fiftieth of its window before the window ends} -body {
    set lines [decks::charge_trial va 0.2e-9 20.2e-9 40.2e-9]
    list [format %.4g [measure_times $lines current_rise]] [format %.4g [measure_times $lines current_fall]] \
        [expr {"meas tran total_rise integ i(va) from=0.2e-9 to=20.2e-9" in $lines}] \
        [regexp {meas tran tail_fall integ i\(va\) from=(\S+) to=40.2e-9} [join $lines \n] -> middle] [format %.4g $middle]
} -result {1.98e-08 3.98e-08 1 1 3.02e-08}

test char-decks-supply-standing {the supply's first half takes its standing current at tfirst, one largest step before t3} -body {
    list [measure_times [decks::supply_halves] current_first] [measure_times [decks::supply_halves] current_second] \
        [expr {"let tfirst = t3 - tmax" in [decks::times]}] [expr {"let tlast = tend - tmax" in [decks::times]}]
} -result {{$&tfirst} {$&tlast} 1 1}

test char-decks-capacitance-window {a pin trial gives each edge the 20 ns window after its ramp} -body {
    foreach window_cell [registry::cells [config::load [file join $root configs default.tcl]]] {
        if {[dict get $window_cell name] eq "shd_skinv_lo"} {
            set window_plan [plan::cell $window_cell]
            dict set window_plan ports [char::ports $window_cell]
        }
    }
    lassign [decks::capacitance $window_plan [dict get $window_plan ports] 1.2 0.05e-9 1e-15] window_text trials
    list [llength $trials] \
        [regexp -line {^alter @va\[pwl\] = \[ 0 0 (\S+) 0 (\S+) 1.2 (\S+) 1.2 (\S+) 0 \]$} $window_text -> t1 t2 t3 t4] \
        [format %.4g [expr {$t3 - $t2}]] [format %.4g [expr {($t2 - $t1) * 0.6}]] \
        [regexp -line {^tran 1e-12 (\S+) } $window_text -> tend] [format %.4g [expr {$tend - $t4}]]
} -result {1 1 2e-08 5e-11 1 2e-08}

# Loads and slews are written with a decimal point: the interpolation divides
# the figures as given, and whole numbers would divide as integers.
test char-measure-max-capacitance-under {a worst slew just under the limit at the last load keeps the last load} -body {
    measure::max_capacitance {{{3.0 8.0 9.999} {2.0 6.0 9.0}}} {1.0 2.0 4.0} 10.0
} -result 4.0

# Worst slews 3, 8 and 12 against a limit of 10: 2 + (4 - 2) * (10 - 8) / (12 - 8) = 3.
test char-measure-max-capacitance-over {past the limit the load is found between the last two} -body {
    measure::max_capacitance {{{3.0 8.0 10.001} {2.0 6.0 12.0}}} {1.0 2.0 4.0} 10.0
} -result 3.0

# The first grid holds the worst slew at the last load and the second the
# worst at the middle load. Read alone, the first gives 2 + 2 * 4 / 6 = 3.33.
test char-measure-max-capacitance-worst {the worst slew is taken over every grid, in either order} -body {
    set first {{3.0 6.0 12.0} {2.0 5.0 11.0}}
    set second {{2.0 8.0 9.0} {1.0 7.0 8.0}}
    list [measure::max_capacitance [list $first $second] {1.0 2.0 4.0} 10.0] \
        [measure::max_capacitance [list $second $first] {1.0 2.0 4.0} 10.0]
} -result {3.0 3.0}

# Worst slews 3, 11 and 12: 1 + (2 - 1) * (10 - 3) / (11 - 3) = 1.875.
test char-measure-max-capacitance-early {a slew past the limit before the last load is found between the loads around it} -body {
    measure::max_capacitance {{{3.0 11.0 12.0}}} {1.0 2.0 4.0} 10.0
} -result 1.875

test char-measure-max-capacitance-lightest {a slew past the limit at the lightest load fails} -body {
    measure::max_capacitance {{{10.5 11.0 12.0}}} {1.0 2.0 4.0} 10.0
} -returnCodes error -result {the output slew at the lightest load, 10.5, already exceeds 10.0}

# KIT HEADER
proc kit_from {case} {
    set kit [folder kit]
    set lib [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir $lib
    file copy -force [file join $::cases $case] [file join $lib sg13g2_stdcell_typ_1p20V_25C.lib]
    return $kit
}

test char-kit-header {the kit's typical header gives its time unit and thresholds} -body {
    set header [char::kit_header ihp-sg13g2 typ_1p20V_25C]
    lmap key {time_unit capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_derate_from_library} {
        dict get $header $key
    }
} -result {1ns {1 pf} 50 50 50 50 20 80 1}

test char-kit-missing {a kit that is not in PDK_ROOT fails} -body {
    char::kit_header nokit typ_1p20V_25C
} -returnCodes error -result "there is no kit nokit in $env(PDK_ROOT)"

test char-kit-thresholds {a kit Liberty that states other slew thresholds fails, and the same header with the kit's passes} -setup {
    set saved $env(PDK_ROOT)
} -body {
    set env(PDK_ROOT) [kit_from char_kit_header.lib]
    set good [dict get [char::kit_header ihp-sg13g2 typ_1p20V_25C] slew_upper_threshold_pct_fall]
    set env(PDK_ROOT) [kit_from char_kit_header_other_thresholds.lib]
    list $good [catch {char::kit_header ihp-sg13g2 typ_1p20V_25C} message] $message
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {80 1 {sg13g2_stdcell_typ_1p20V_25C.lib states slew_lower_threshold_pct_fall 10, and the decks measure at 20}}

test char-kit-corner {a corner the kit has no Liberty for fails} -body {
    char::kit_header ihp-sg13g2 typ_1p00V_25C
} -returnCodes error -result {kit ihp-sg13g2 has no Liberty file sg13g2_stdcell_typ_1p00V_25C.lib for corner typ_1p00V_25C}

# UNITS
test char-scale {the header's units scale to seconds, farads, watts and volts} -body {
    lmap unit {1ns {1 pf} 1pW 1V 1uA 10ps {1 ff}} {format %.3g [char::scale $unit]}
} -result {1e-09 1e-12 1e-12 1 1e-06 1e-11 1e-15}

test char-scale-garbled {a unit that is not one fails} -body {
    list [catch {char::scale 1furlong}] [catch {char::scale ns1}] [catch {char::scale {}}]
} -result {1 1 1}

# The reader takes kohm, which the kit header names as its
# pulling_resistance_unit, so a kilo-ohm must scale to 1000 ohm or be refused.
test char-scale-kilo-ohm {1kohm scales to 1000 or fails, never to 1} -body {
    set code [catch {char::scale 1kohm} value]
    expr {$code ? "refused" : ($value == 1000 ? "scaled" : "scaled to $value")}
} -match regexp -result {^(refused|scaled)$}

# NETLISTS AND LEF
test char-netlist-ports {the ports are read across a continued subcircuit line} -body {
    char::netlist_ports [file join $cases char_netlist.spice] shd_trial
} -result {A EN Z VDD VSS}

test char-netlist-built {the extracted three-state driver has its bus bits in order} -body {
    char::netlist_ports [file join $root build extracted shd_tbuf3.spice] shd_tbuf3
} -result {A {EN[0]} {EN[1]} {EN[2]} Z VDD VSS}

test char-netlist-missing {a netlist that is not there fails} -body {
    char::netlist_ports [file join $cases char_no_such_netlist.spice] shd_trial
} -returnCodes error -match glob -result {no extracted netlist *char_no_such_netlist.spice; run signoff extract first}

test char-netlist-no-subckt {a netlist without the subcircuit fails} -body {
    list [catch {char::netlist_ports [file join $cases char_netlist_no_subckt.spice] shd_trial} message] \
        [string match {*char_netlist_no_subckt.spice holds no .subckt shd_trial} $message] \
        [catch {char::netlist_ports [file join $cases char_netlist.spice] shd_trial_wide}]
} -result {1 1 1}

test char-area {a macro's size gives its area} -body {
    format %.4f [char::area [file join $cases char_lef.lef] shd_trial]
} -result 10.8864

test char-area-missing {a LEF that is not there fails} -body {
    char::area [file join $cases char_no_such.lef] shd_trial
} -returnCodes error -match glob -result {no LEF *char_no_such.lef}

test char-area-no-size {a LEF whose macro has no SIZE fails} -body {
    char::area [file join $cases char_lef_no_size.lef] shd_trial
} -returnCodes error -match glob -result {*char_lef_no_size.lef gives no SIZE for MACRO shd_trial}

# The size must be the named macro's own, also where another macro follows it.
test char-area-own-macro {each macro of a LEF with two gives its own area} -body {
    set path [file join $cases char_lef_two_macros.lef]
    list [format %.4f [char::area $path shd_trial]] [format %.4f [char::area $path shd_trial_wide]]
} -result {10.8864 21.7728}

# LIBERTY READER AND WRITER
test char-liberty-read {a small library gives back its bus pins, 2D and 1D tables and units} -body {
    set library [liberty::read_file [file join $cases char_liberty_small.lib]]
    set cell [liberty::cell $library shd_trial]
    set output [liberty::pin $cell Z]
    lassign [liberty::children $output timing] combinational disable
    set delay [lindex [dict get $combinational groups] 0]
    set release [lindex [dict get $disable groups] 0]
    list [liberty::attribute $library time_unit] [liberty::attribute $library capacitive_load_unit] \
        [join [lmap pin [liberty::pins $cell] {lindex [dict get $pin names] 0}]] \
        [liberty::attribute [liberty::pin $cell EN\[1\]] capacitance] \
        [liberty::attribute $output three_state] [liberty::attribute $combinational when] \
        [liberty::rows $delay] [liberty::index $delay 1 $library] [liberty::index $delay 2 $library] \
        [dict get $release kind] [liberty::rows $release] [liberty::index $release 1]
} -result {1ns {1 pf} {A Z EN[0] EN[1]} 0.0034 {!(EN[0]|EN[1])} {EN[0]&!EN[1]} {{0.11 0.12 0.13} {0.21 0.22 0.23}} {0.02 0.1} {0.001 0.02 0.08} cell_fall {{0.31 0.32}} {0.02 0.1}}

test char-liberty-truncated {a library cut short fails} -body {
    set text [read_file [file join $cases char_liberty_small.lib]]
    set cut [string range $text 0 [string first "cell_rise" $text]+40]
    list [catch {liberty::parse $cut trial} message] $message \
        [catch {liberty::parse [string range $text 0 end-3] trial} message] $message
} -result {1 {trial ends inside a group or statement} 1 {trial ends inside a group}}

test char-liberty-missing-cell {a cell the library does not hold fails} -body {
    liberty::cell [liberty::read_file [file join $cases char_liberty_small.lib]] shd_trial_wide
} -returnCodes error -result {the library holds 0 cells named shd_trial_wide}

test char-liberty-table-lines {a written table parses back to the same numbers} -body {
    set indexes {{0.02 0.1 0.35} {0.001 0.02}}
    set rows {{0.012345 2.5e-05} {1.5 100} {-0.0031068 3.1416}}
    set table [liberty::parse [join [liberty::table_lines cell_rise shd_delay_driver $indexes $rows 8] \n]]
    set same 1
    foreach written [concat {*}$rows] read [concat {*}[liberty::rows $table]] {
        if {$written != $read} {
            set same 0
        }
    }
    list [dict get $table kind] [dict get $table names] [liberty::index $table 1] [liberty::index $table 2] $same
} -result {cell_rise shd_delay_driver {0.02 0.1 0.35} {0.001 0.02} 1}

test char-liberty-figure {values keep five significant digits} -body {
    lmap value {0.123456789 1234567 1e-7 2} {liberty::figure $value}
} -result {0.12346 1.2346e+06 1e-07 2}

# NO TABLE FROM A BAD RUN
# A stand-in for ngspice, first on PATH, prints what the case gives and exits 0,
# so that only the reader can refuse the run. The whole library is asked for,
# and nothing may be written.
proc stand_in_ngspice {name text} {
    set bin [folder $name]
    set script [file join $bin ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh\ncat <<'END'\n${text}END"
    close $channel
    file attributes $script -permissions 0755
    return $bin
}

proc characterise_with {bin name} {
    set saved [list $::env(PATH) $char::runs]
    set ::env(PATH) "$bin:$::env(PATH)"
    set char::runs [folder $name.runs]
    set outdir [folder $name.lib]
    set failed [catch {
        char::main [file join $::root configs default.tcl] [file join $::root build extracted] \
            [file join $::root build lef] $outdir
    } message]
    lassign $saved ::env(PATH) char::runs
    return [list $failed [glob -nocomplain -directory $outdir *.lib] $message]
}

testConstraint buildExtracted [file isdirectory [file join $root build extracted]]

test char-main-silent-ngspice {a run that prints no figure writes no Liberty file} -constraints buildExtracted -body {
    lassign [characterise_with [stand_in_ngspice silent ""] silent] failed written message
    list $failed $written [string match {*decks gave no table*figures are missing*} $message]
} -result {1 {} 1}

test char-main-garbled-ngspice {a run that prints a garbled figure writes no Liberty file} -constraints buildExtracted -body {
    lassign [characterise_with [stand_in_ngspice garbled "char 0 0 0 delay_rise 1.2.3\n"] garbled] failed written message
    list $failed $written [string match {*decks gave no table*not a number*} $message]
} -result {1 {} 1}

# WHOLE LIBRARIES
# OpenSTA reads the three built corners in one run, as signoff's Liberty check
# does, and each library it names shows that it read that file.
test char-liberty-opensta {OpenSTA reads each built Liberty file without a warning or error} -constraints buildLib -body {
    set lines {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        lappend lines [list read_liberty [file join $root build lib shd_$corner.lib]]
    }
    lappend lines {foreach library [get_libs *] { puts "read [get_name $library]" }}
    set script [makeFile [join $lines \n] char_read_liberty.tcl]
    set output [exec sta -no_splash -exit $script 2>@1]
    list [regexp -all -inline -line {^.*(Warning|Error).*$} $output] \
        [lsort [regexp -all -inline -line {^read \S+$} $output]]
} -result {{} {{read shd_fast_1p32V_m40C} {read shd_slow_1p08V_125C} {read shd_typ_1p20V_25C}}}

cleanupTests
