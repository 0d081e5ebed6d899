package require tcltest
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench tables.tcl]
set edit_count 0

proc case {name} {
    return [file join $::cases spread_$name]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A case with one edit, written to the test directory. An edit that finds
# nothing to replace stops the test, since the case would then stay good.
proc edited {name from to} {
    set text [read_file [case $name]]
    if {[string first $from $text] < 0} {
        error "edit '$from' is not in spread_$name"
    }
    return [makeFile [string map [list $from $to] $text] edited.[incr ::edit_count].$name]
}

# Runs a bench script and returns its exit code and output.
proc run {script args} {
    set command [list [info nameofexecutable] [file join $::root bench $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc spread {flags {codes codes.vh}} {
    return [run latched_spread.tcl [case driver.csv] [case $codes] [case flags.vh] [case $flags]]
}

# The figures of a run, each to four places as the script prints them.
proc figures {flags {codes codes.vh}} {
    lassign [spread $flags $codes] code output
    if {$code != 0} {
        error $output
    }
    return [sim::read_figures $output]
}

# A driver table from a rule of corner, temperature, code and edge, for cases
# that need other slews than the committed table's.
proc driver {rule} {
    set driver {}
    foreach corner $sim::corners {
        foreach temperature $tables::temperatures {
            foreach code $tables::codes {
                foreach edge {rise fall} {
                    dict set driver $corner $temperature $code $edge \
                        [apply $rule $corner $temperature $code $edge]
                }
            }
        }
    }
    return $driver
}

# DRIVER TABLE
test spread-driver-good {the committed case reads as 105 rows} -body {
    set driver [tables::read_driver [case driver.csv]]
    set count 0
    dict for {corner temperatures} $driver {
        dict for {temperature codes} $temperatures {
            incr count [dict size $codes]
        }
    }
    list $count [dict get $driver ss 125 5 fall] [dict get $driver sf -40 6 rise]
} -result {105 1.152 0.54}

test spread-driver-missing {a driver table that is not there fails} -body {
    tables::read_driver [case no_such_driver.csv]
} -returnCodes error -match glob -result {*spread_no_such_driver.csv: no such file}

test spread-driver-cut {a driver table cut off in a row fails at that line} -body {
    tables::read_driver [case driver_cut.csv]
} -returnCodes error -match glob -result {*spread_driver_cut.csv: line 41: 4 fields, the header has 5}

test spread-driver-unknown-column {an unknown column fails} -body {
    tables::read_driver [edited driver.csv rise_ns rise_ps]
} -returnCodes error -match glob -result {*: line 2: unknown column 'rise_ps'}

test spread-driver-missing-column {a missing column fails} -body {
    tables::read_driver [edited driver.csv ,fall_ns {}]
} -returnCodes error -match glob -result {*: line 2: no column 'fall_ns'}

test spread-driver-missing-row {a missing row fails by its point and code} -body {
    tables::read_driver [edited driver.csv "fs,125,7,0.7543,0.6171\n" {}]
} -returnCodes error -match glob -result {*: no row for fs at 125 C, code 7}

test spread-driver-duplicate-row {a row given twice fails at the second} -body {
    tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,27,4,1,1\ntt,27,4,1,1\n"]
} -returnCodes error -match glob -result {*: line 14: a second row for tt at 27 C, code 4 (the first is line 13)}

test spread-driver-not-a-number {a slew that is not a number fails} -body {
    tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,27,4,1.O,1\n"]
} -returnCodes error -match glob -result {*: line 13: rise_ns '1.O' is not a positive number}

test spread-driver-zero-slew {a slew of zero fails} -body {
    tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,27,4,1,0\n"]
} -returnCodes error -match glob -result {*: line 13: fall_ns '0' is not a positive number}

test spread-driver-code-past-limit {code 0 and code 8 fail} -body {
    list [catch {tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,27,8,1,1\n"]} message] \
        [string match {*: line 13: code '8' is not one of 1 2 3 4 5 6 7} $message] \
        [catch {tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,27,0,1,1\n"]}]
} -result {1 1 1}

test spread-driver-unknown-point {a temperature or corner outside the fifteen points fails} -body {
    list [catch {tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "tt,25,4,1,1\n"]} message] \
        [string match {*: line 13: temp '25' is not one of -40 27 125} $message] \
        [catch {tables::read_driver [edited driver.csv "tt,27,4,1,1\n" "TT,27,4,1,1\n"]}]
} -result {1 1 1}

# FLAG TABLE
test spread-flags-good {the perfect case reads as fifteen points} -body {
    set table [tables::read_flag_table [case flags_perfect.csv]]
    list [llength [dict keys $table]] [dict get $table sf 27]
} -result {5 {PF 0 PS 0 NF 1 NS 1}}

test spread-flags-missing {a flag table that is not there fails} -body {
    tables::read_flag_table [case no_such_flags.csv]
} -returnCodes error -match glob -result {*spread_no_such_flags.csv: no such file}

test spread-flags-cut {a flag table cut off in a row fails at that line} -body {
    tables::read_flag_table [case flags_cut.csv]
} -returnCodes error -match glob -result {*spread_flags_cut.csv: line 10: 4 fields, the header has 6}

test spread-flags-two {a flag value of 2 fails} -body {
    tables::read_flag_table [case flags_two.csv]
} -returnCodes error -match glob -result {*spread_flags_two.csv: line 16: NF is '2', not 0 or 1}

test spread-flags-missing-row {a missing point fails} -body {
    tables::read_flag_table [edited flags_perfect.csv "fs,-40,1,1,0,0\n" {}]
} -returnCodes error -match glob -result {*: no row for fs at -40 C}

test spread-flags-duplicate-row {a point given twice fails} -body {
    tables::read_flag_table [edited flags_perfect.csv "fs,-40,1,1,0,0\n" "fs,-40,1,1,0,0\nfs,-40,1,1,0,0\n"]
} -returnCodes error -match glob -result {*: line 16: a second row for fs at -40 C (the first is line 15)}

test spread-flags-unknown-column {an unknown flag column fails} -body {
    tables::read_flag_table [edited flags_perfect.csv ,NS ,NX]
} -returnCodes error -match glob -result {*: line 2: unknown column 'NX'}

# DEFINES
test spread-senses-good {the case senses read as the shared format gives them} -body {
    tables::read_senses [case flags.vh]
} -result {PF 0 PS 1 NF 0 NS 1}

test spread-senses-block {the block's senses read, each 0 or 1} -body {
    set senses [tables::read_senses [file join $root block rtl shd_flags.vh]]
    list [dict keys $senses] [lsort -unique [lmap level [dict values $senses] {expr {$level in {0 1}}}]]
} -result {{PF PS NF NS} 1}

test spread-senses-missing {a .vh that is not there fails} -body {
    tables::read_senses [case no_such_flags.vh]
} -returnCodes error -match glob -result {*spread_no_such_flags.vh: no such file}

test spread-senses-garbled {a line that does not parse fails at that line} -body {
    tables::read_senses [case flags_garbled.vh]
} -returnCodes error -match glob -result "*spread_flags_garbled.vh: line 4: cannot parse '`define SHD_NF_ASSERTED 1'b'*"

test spread-senses-missing-define {a missing sense fails by name} -body {
    tables::read_senses [edited flags.vh "`define SHD_NS_ASSERTED 1'b1\n" {}]
} -returnCodes error -match glob -result "*: no `define SHD_NS_ASSERTED"

test spread-senses-unknown-define {an unknown define fails} -body {
    tables::read_senses [edited flags.vh SHD_NS_ASSERTED SHD_NX_ASSERTED]
} -returnCodes error -match glob -result "*: line 5: unknown `define SHD_NX_ASSERTED"

test spread-senses-twice {a sense defined twice fails} -body {
    tables::read_senses [edited flags.vh "`define SHD_NS_ASSERTED 1'b1\n" "`define SHD_NS_ASSERTED 1'b1\n`define SHD_NS_ASSERTED 1'b0\n"]
} -returnCodes error -match glob -result {*: line 6: SHD_NS_ASSERTED is defined twice (first on line 5)}

test spread-senses-width {a sense of two bits, or a value past its width, fails} -body {
    list [catch {tables::read_senses [edited flags.vh "SHD_PF_ASSERTED 1'b0" "SHD_PF_ASSERTED 2'b0"]} message] \
        [string match {*: line 2: SHD_PF_ASSERTED has 2 bits, not 1} $message] \
        [catch {tables::read_senses [edited flags.vh "SHD_PF_ASSERTED 1'b0" "SHD_PF_ASSERTED 1'd2"]} message] \
        [string match {*: line 2: SHD_PF_ASSERTED is 2, which does not fit in 1 bits} $message] \
        [catch {tables::read_senses [edited flags.vh "SHD_PF_ASSERTED 1'b0" "SHD_PF_ASSERTED 1'b2"]}]
} -result {1 1 1 1 1}

test spread-codes-good {the case code table reads with both codes of every state} -body {
    set codes [tables::read_codes [case codes.vh]]
    list [dict get $codes nominal] [dict size [dict get $codes rows]] [dict get $codes rows SLOW_FAST]
} -result {{rise 5 fall 5} 9 {rise 6 fall 5}}

test spread-codes-no-state {a state with no code fails by its state} -body {
    tables::read_codes [case codes_no_fast_typical.vh]
} -returnCodes error -match glob -result "*spread_codes_no_fast_typical.vh: state FAST_TYPICAL has no code, there is no `define SHD_PCODE_FAST_TYPICAL"

test spread-codes-zero {a code of 0 fails, nominal or not} -body {
    list [catch {tables::read_codes [edited codes.vh "SHD_NCODE_FAST_SLOW 3'd6" "SHD_NCODE_FAST_SLOW 3'd0"]} message] \
        [string match {*: line 12: SHD_NCODE_FAST_SLOW is 0, a code that turns every leg off} $message] \
        [catch {tables::read_codes [edited codes.vh "SHD_NOMINAL_PCODE 3'd5" "SHD_NOMINAL_PCODE 3'd0"]}]
} -result {1 1 1}

# STATES
test spread-device-state {fast alone, slow alone, neither and both} -body {
    list [tables::device_state 1 0] [tables::device_state 0 1] [tables::device_state 0 0] [tables::device_state 1 1]
} -result {FAST SLOW TYPICAL TYPICAL}

test spread-state-senses {the senses decide what a level means} -body {
    set levels {PF 0 PS 0 NF 1 NS 1}
    list [tables::state $levels {PF 0 PS 1 NF 0 NS 1}] [tables::state $levels {PF 1 PS 0 NF 1 NS 0}]
} -result {FAST_SLOW SLOW_FAST}

test spread-perfect-table {the perfect case is what the senses give, and names every corner} -body {
    set senses [tables::read_senses [case flags.vh]]
    set table [tables::read_flag_table [case flags_perfect.csv]]
    list [expr {$table eq [tables::perfect_table $senses]}] \
        [expr {[tables::latched_states $table $senses] eq [tables::perfect_states]}] \
        [dict get [tables::perfect_states] sf 125] [dict get [tables::perfect_states] fs -40]
} -result {1 1 FAST_SLOW SLOW_FAST}

# SPREAD
test spread-median-odd {the median of an odd count is the middle value} -body {
    list [tables::median {3.0 1.0 2.0}] [tables::median {5 1 4 2 3}]
} -result {2.0 3}

test spread-median-even {the median of an even count is the mean of the middle two} -body {
    tables::median {4.0 1.0 3.0 2.0}
} -result 2.5

test spread-median-counts {the median of 45 is the 23rd in order, of 15 the 8th} -body {
    set values {}
    for {set value 45} {$value > 0} {incr value -1} {
        lappend values $value
    }
    list [tables::median $values] [tables::median [lrange $values 30 end]]
} -result {23 8}

test spread-median-empty {no values give no median} -body {
    tables::median {}
} -returnCodes error -result {no values for a median}

test spread-widest {largest and smallest are found in either order} -body {
    list [tables::spread {0.5 1.0 2.0}] [tables::spread {2.0 1.0 0.5}] [tables::spread {1.0 2.0 0.5}]
} -result {1.5 1.5 1.5}

test spread-worse {the worse edge is taken in either order} -body {
    list [tables::worse 0.7 0.5] [tables::worse 0.5 0.7]
} -result {0.7 0.7}

# Fixed case, nominal code 5 at the fifteen points. Largest ss 125 C rise
# 1.152, smallest ff -40 C 0.576, median the 8th of 15, tt 27 C 0.8.
# (1.152 - 0.576) / 0.8 = 0.72 on each edge.
test spread-fixed-by-hand {the fixed spread of three table entries} -body {
    set figures [figures flags_perfect.csv]
    list [dict get $figures rise_fixed_spread] [dict get $figures fall_fixed_spread]
} -result {0.7200 0.7200}

# Perfect sensor. Rise codes tt 5, ss 6, ff 4, sf 5, fs 6 give 9 slews a
# corner of 0.72, 0.8, 0.96 at tt, ss and ff, 0.648, 0.72, 0.864 at sf and
# 0.66, 0.7333, 0.88 at fs. The 23rd of 45 is 0.8, so the spread is
# (0.96 - 0.648) / 0.8 = 0.39 and the ratio 0.39 / 0.72 = 0.5417. Fall is the
# same with sf and fs exchanged.
test spread-perfect-by-hand {a perfect sensor's spread} -body {
    set figures [figures flags_perfect.csv]
    list [dict get $figures rise_latched_spread] [dict get $figures fall_latched_spread] \
        [dict get $figures rise_ratio] [dict get $figures worst_ratio] \
        [dict get $figures perfect_worst_ratio] [dict get $figures missed_points]
} -result {0.3900 0.3900 0.5417 0.5417 0.5417 0}

# ss at -40 C latched as SLOW_TYPICAL keeps Pcode 6 but takes Ncode 5, so
# three of ss's nine fall slews become 0.864, 0.96 and 1.152. Largest 1.152,
# smallest fs at code 5 and -40 C 0.648, and the 23rd of 45 is still 0.8:
# (1.152 - 0.648) / 0.8 = 0.63 and 0.63 / 0.72 = 0.875. Rise stays 0.5417.
test spread-one-miss-fall {one point missed on NMOS, fall worse} -body {
    lassign [spread flags_ss_m40C_nmos_typical.csv] code output
    set figures [sim::read_figures $output]
    list $code [dict get $figures fall_latched_spread] [dict get $figures fall_ratio] \
        [dict get $figures rise_ratio] [dict get $figures worst_ratio] [dict get $figures missed_points] \
        [regexp -all -line {^state ss_m40C = SLOW_TYPICAL$} $output] \
        [regexp -all -inline -line {^latched .*$} $output]
} -result {0 0.6300 0.8750 0.5417 0.8750 1 1 {{latched ss_m40C as SLOW_TYPICAL}}}

# The same miss on the PMOS side, rise worse: Pcode 5 for ss at -40 C.
test spread-one-miss-rise {one point missed on PMOS, rise worse} -body {
    lassign [spread flags_ss_m40C_pmos_typical.csv] code output
    set figures [sim::read_figures $output]
    list $code [dict get $figures rise_ratio] [dict get $figures fall_ratio] [dict get $figures worst_ratio] \
        [regexp -all -inline -line {^latched .*$} $output]
} -result {0 0.8750 0.5417 0.8750 {{latched ss_m40C as TYPICAL_SLOW}}}

test spread-states-printed {each of the fifteen points prints its state} -body {
    lassign [spread flags_perfect.csv] code output
    list $code [llength [regexp -all -inline -line {^state \S+ = \S+$} $output]] \
        [regexp -line {^state fs_125C = SLOW_FAST$} $output]
} -result {0 15 1}

test spread-no-code-script {the script fails on a state with no code} -body {
    spread flags_perfect.csv codes_no_fast_typical.vh
} -match glob -result {1 {latched_spread: *state FAST_TYPICAL has no code*}}

test spread-no-code-point {a latched state with no code fails by its point} -body {
    set codes [tables::read_codes [case codes.vh]]
    dict unset codes rows SLOW_TYPICAL
    set states [tables::perfect_states]
    dict set states ss 125 SLOW_TYPICAL
    tables::figures [tables::read_driver [case driver.csv]] $codes $states
} -returnCodes error -result {ss_125C latched SLOW_TYPICAL, which has no code}

test spread-zero-fixed {a nominal code with the same slew everywhere gives no ratio} -body {
    set flat [driver {{corner temperature code edge} {expr {1.0 / $code}}}]
    tables::figures $flat [tables::code_table $flat {rise 4 fall 4}] [tables::perfect_states]
} -returnCodes error -result {the fixed rise spread of code 4 is zero, so no ratio can be taken}

test spread-script-bad-inputs {the script fails on each missing or garbled input} -body {
    set good [lmap name {driver.csv codes.vh flags.vh flags_perfect.csv} {case $name}]
    set bad [lmap name {driver_cut.csv codes_no_fast_typical.vh flags_garbled.vh flags_two.csv} {case $name}]
    set codes {}
    foreach position {0 1 2 3} {
        set inputs [lreplace $good $position $position [lindex $bad $position]]
        lappend codes [lindex [run latched_spread.tcl {*}$inputs] 0]
        set inputs [lreplace $good $position $position [case no_such_file]]
        lappend codes [lindex [run latched_spread.tcl {*}$inputs] 0]
    }
    list $codes [lindex [run latched_spread.tcl {*}[lrange $good 0 2]] 0]
} -result {{1 1 1 1 1 1 1 1} 1}

# CODE TABLE
test spread-row-corners {model rows use their corner, cross rows the corners of each device's state} -body {
    lmap {state edge} {FAST_TYPICAL rise FAST_TYPICAL fall TYPICAL_FAST rise TYPICAL_FAST fall
            TYPICAL_SLOW fall SLOW_TYPICAL rise FAST_SLOW rise FAST_SLOW fall} {
        lsort [tables::row_corners $state $edge]
    }
} -result {{ff sf} tt tt {ff fs} {sf ss} {fs ss} sf sf}

test spread-row-corners-reach {with reach, a non-model row also takes the model corners one step away in that edge's device, model rows stay} -body {
    lmap {state edge} {TYPICAL_FAST rise TYPICAL_FAST fall SLOW_TYPICAL rise SLOW_TYPICAL fall
            FAST_TYPICAL fall TYPICAL_SLOW rise FAST_SLOW rise TYPICAL_TYPICAL fall} {
        lsort [tables::row_corners $state $edge 1]
    }
} -result {{ff fs tt} {ff fs tt} {fs ss tt} {fs ss tt} {ff sf tt} {sf ss tt} sf tt}

# Each corner's slews are exp(0.1 |code - centre|) at every temperature, so
# a set of corners is best served by the code midway between its outer
# centres. Rise centres ff 1, sf 5, tt 7, fs 4, ss 6 and fall centres ff 1,
# fs 3, tt 6, sf 7, ss 4, with the nominal codes at tt's centres (target 1).
# FAST_TYPICAL takes Pcode 3 from ff and sf, which neither corner alone would
# give, and Ncode 6 from tt. TYPICAL_FAST takes Pcode 7 from tt and Ncode 2
# from ff and fs.
test spread-cross-rows {cross rows take their codes from the right corners} -body {
    set centres {rise {ff 1 sf 5 tt 7 fs 4 ss 6} fall {ff 1 fs 3 tt 6 sf 7 ss 4}}
    set built [driver [list {corner temperature code edge} \
        [format {expr {exp(0.1 * abs($code - [dict get {%s} $edge $corner]))}} $centres]]]
    set codes [tables::code_table $built {rise 7 fall 6}]
    list [dict get $codes rows FAST_TYPICAL] [dict get $codes rows TYPICAL_FAST] \
        [dict get $codes rows FAST_FAST] [dict get $codes rows SLOW_SLOW]
} -result {{rise 3 fall 6} {rise 7 fall 2} {rise 1 fall 1} {rise 6 fall 4}}

# With reach, TYPICAL_FAST's Ncode serves ff (1), fs (3) and tt (6), so it is
# the code midway between 1 and 6, rounded up by the tie rule, and its Pcode
# serves ff (1), tt (7) and fs (4), midway between 1 and 7. Model rows and the
# perfect-sensor ratio do not change.
test spread-cross-rows-reach {with reach, a cross row takes the misread corner's code into account} -body {
    set centres {rise {ff 1 sf 5 tt 7 fs 4 ss 6} fall {ff 1 fs 3 tt 6 sf 7 ss 4}}
    set built [driver [list {corner temperature code edge} \
        [format {expr {exp(0.1 * abs($code - [dict get {%s} $edge $corner]))}} $centres]]]
    set plain [tables::code_table $built {rise 7 fall 6}]
    set reach [tables::code_table $built {rise 7 fall 6} 1]
    set same 1
    foreach state {FAST_FAST FAST_SLOW TYPICAL_TYPICAL SLOW_FAST SLOW_SLOW} {
        set same [expr {$same && [dict get $plain rows $state] eq [dict get $reach rows $state]}]
    }
    list [dict get $reach rows TYPICAL_FAST] $same \
        [expr {[tables::figures $built $plain [tables::perfect_states]] eq [tables::figures $built $reach [tables::perfect_states]]}]
} -result {{rise 4 fall 4} 1 1}

# Codes 3 and 4 against a target of 1 ns at tt, every other code at 8 ns.
proc pick {three four} {
    set built [driver [list {corner temperature code edge} \
        "expr {\$code == 3 ? $three : \$code == 4 ? $four : 8.0}"]]
    return [tables::best_code $built tt rise 1.0]
}

test spread-code-tie {two codes equally far from the target keep the larger} -body {
    list [pick 2.0 0.5] [pick 0.5 2.0]
} -result {4 4}

test spread-code-nearer {the nearer code is kept in either order} -body {
    list [pick 1.9 0.5] [pick 2.0 0.55] [pick 0.5 1.9] [pick 0.55 2.0]
} -result {3 4 4 3}

test spread-nominal {each edge's nominal code has the lowest perfect-sensor ratio} -body {
    set chosen [tables::choose_nominal [tables::read_driver [case driver.csv]]]
    set lowest {}
    foreach edge {rise fall} {
        set tried [dict get $chosen $edge tried]
        lappend lowest [dict get $chosen $edge code] \
            [expr {[dict get $chosen $edge ratio] == [tcl::mathfunc::min {*}[dict values $tried]]}] \
            [format %.4f [dict get $tried 4]]
    }
    set lowest
} -result {5 1 0.7060 5 1 0.7060}

test spread-code-table-script {the generator writes the committed case table from the case driver} -body {
    set output [file join [makeDirectory generated] codes.vh]
    lassign [run code_table.tcl [case driver.csv] $output] code printed
    list $code [regexp -line {^nominal_pcode = 5$} $printed] [expr {[read_file $output] eq [read_file [case codes.vh]]}]
} -result {0 1 1}

test spread-code-table-reach-script {the generator with --reach says so in its first line and changes only rows a misread lands on} -body {
    set plain [file join [makeDirectory reach_plain] codes.vh]
    set reach [file join [makeDirectory reach_reach] codes.vh]
    run code_table.tcl [case driver.csv] $plain
    lassign [run code_table.tcl --reach [case driver.csv] $reach] code
    set changed {}
    foreach a [split [read_file $plain] \n] b [split [read_file $reach] \n] {
        if {$a ne $b && [regexp {SHD_[PN]CODE_(\w+)} $b -> state]} {
            lappend changed $state
        }
    }
    list $code [string match "// Generated by bench/code_table.tcl --reach from *" [read_file $reach]] \
        [expr {[llength [lsearch -all -regexp $changed {^(FAST_FAST|FAST_SLOW|TYPICAL_TYPICAL|SLOW_FAST|SLOW_SLOW)$}]] == 0}]
} -result {0 1 1}

test spread-code-table-bad-driver {the generator fails on a missing or garbled driver table and writes nothing} -body {
    set output [file join [makeDirectory refused] codes.vh]
    list [run code_table.tcl [case driver_cut.csv] $output] \
        [lindex [run code_table.tcl [case no_such_driver.csv] $output] 0] \
        [lindex [run code_table.tcl [case driver.csv]] 0] \
        [file exists $output] [file exists $output.part]
} -match glob -result {{1 {code_table: *spread_driver_cut.csv: line 41: 4 fields, the header has 5}} 1 1 0 0}

cleanupTests
