package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char capacitance_check.tcl]
set script [file join $root char capacitance_check.tcl]
set built [file join $root build lib]
set extracted [file join $root build extracted]
set run_count 0

# The built cases read build/lib and build/extracted, which `make char`
# writes. Without them those cases are skipped, and tests/all.tcl counts each
# skip as a failure.
testConstraint buildLib [expr {[file isfile [file join $built shd_fast_1p32V_m40C.lib]]
    && [file isfile [file join $extracted shd_tbuf3.spice]]}]

proc folder {name} {
    return [makeDirectory capacitance.$name.[incr ::run_count]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A library of one cell whose pins are given as name, direction, rise and
# fall in pF. A figure of {} is left out.
proc trial_library {pins} {
    set lines [list "library (trial) \{" "  capacitive_load_unit (1,pf);" "  cell (shd_trial) \{"]
    foreach {name direction rise fall} $pins {
        lappend lines "    pin ($name) \{" "      direction : $direction;"
        if {$rise ne {} && $fall ne {}} {
            lappend lines "      capacitance : $rise;"
        }
        if {$rise ne {}} {
            lappend lines "      rise_capacitance : $rise;"
        }
        if {$fall ne {}} {
            lappend lines "      fall_capacitance : $fall;"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}" "\}"
    return [liberty::parse [join $lines \n] trial.lib]
}

proc trial_spreads {pins} {
    lassign [capacitance_check::spreads [trial_library $pins] trial 1e-12] count misses widest
    return [list $count [llength $misses] [lindex [split $widest :] 0]]
}

# SPREAD
test capacitance-spread-orders {the larger over the smaller is taken whichever edge is larger} -body {
    list [capacitance_check::spread 1.0501 1.0] [capacitance_check::spread 1.0 1.0501] \
        [capacitance_check::spread 2.0 1.0] [capacitance_check::spread 1.0 2.0]
} -result {1.0501 1.0501 2.0 2.0}

test capacitance-spread-garbled {a figure that is no positive number fails} -body {
    list [catch {capacitance_check::spread 1.0x 1.0} message] $message \
        [catch {capacitance_check::spread 1.0 0}] [catch {capacitance_check::spread -1.0 1.0}] \
        [catch {capacitance_check::spread {} 1.0}]
} -result {1 {'1.0x' is not a positive capacitance} 1 1 1}

test capacitance-spread-limit {a pin 1.0499 apart agrees and one 1.0501 apart does not, either edge larger} -body {
    list [trial_spreads {A input 0.0010499 0.001 B input 0.001 0.0010499}] \
        [trial_spreads {A input 0.0010501 0.001 B input 0.001 0.0010499}] \
        [trial_spreads {A input 0.001 0.0010501 B input 0.001 0.0010499}]
} -result {{2 0 {shd_trial A}} {2 1 {shd_trial A}} {2 1 {shd_trial A}}}

test capacitance-spread-widest {the widest pin is named whether it comes first or last} -body {
    list [trial_spreads {A input 0.0011 0.001 B input 0.001 0.00103}] \
        [trial_spreads {B input 0.001 0.00103 A input 0.0011 0.001}]
} -result {{2 1 {shd_trial A}} {2 1 {shd_trial A}}}

test capacitance-spread-outputs {an output with a capacitance is held and one without is passed over} -body {
    list [trial_spreads {A input 0.001 0.001 Z output 0.0017 0.001}] \
        [trial_spreads {A input 0.001 0.001 X output {} {}}]
} -result {{2 1 {shd_trial Z}} {1 0 {shd_trial A}}}

test capacitance-spread-missing {an input without its fall figure fails} -body {
    capacitance_check::spreads [trial_library {A input 0.001 {}}] trial 1e-12
} -returnCodes error -result {trial: shd_trial A has no fall_capacitance}

test capacitance-spread-input-without {an input with no capacitance at all fails} -body {
    capacitance_check::spreads [trial_library {A input {} {}}] trial 1e-12
} -returnCodes error -result {trial: shd_trial A has no rise_capacitance}

test capacitance-spread-garbled-figure {a garbled figure in the library fails} -body {
    capacitance_check::spreads [trial_library {A input 0.001x 0.001}] trial 1e-12
} -returnCodes error -result {trial: shd_trial A: '0.001x' is not a positive capacitance}

test capacitance-spread-none {a library with no pin capacitance fails} -body {
    capacitance_check::spreads [trial_library {X output {} {}}] trial 1e-12
} -returnCodes error -result {trial: no pin has a capacitance}

# ADMITTANCE DECK
test capacitance-deck-ports {the enables go to VSS, the output to its source and the data input to its own} -body {
    set text [capacitance_check::admittance_deck shd_tbuf3 {A EN[0] EN[1] EN[2] Z VDD VSS} \
        [dict get $capacitance_check::released shd_tbuf3] 1.32]
    list [regexp -line {^xdut .*$} $text line] $line [llength [regexp -all -line -inline {^ac lin 1 } $text]] \
        [regexp -line {^alter vout dc = 0.066$} $text] [regexp -line {^alter vout dc = 1.254$} $text]
} -result {1 {xdut data vss vss vss out vdd vss shd_tbuf3} 20 1 1}

test capacitance-deck-unknown-port {a port the deck does not set fails} -body {
    capacitance_check::admittance_deck shd_tbuf3 {A EN[0] EN[1] EN[2] EN[3] Z VDD VSS} \
        [dict get $capacitance_check::released shd_tbuf3] 1.32
} -returnCodes error -result {shd_tbuf3 has a port EN[3] that the admittance deck does not set}

proc admittance_result {values} {
    set figures {}
    set at 0
    foreach value $values {
        dict set figures capacitance_$at $value
        incr at
    }
    return [dict create folder run code 0 figures $figures]
}

test capacitance-admittance-mean {the mean is taken over every bias point and data level} -body {
    capacitance_check::admittance [admittance_result [concat [lrepeat 10 1e-15] [lrepeat 10 3e-15]]] trial
} -result 2e-15

test capacitance-admittance-sign {a current that lags, as through a resistance or an inductance, fails} -body {
    capacitance_check::admittance [admittance_result [concat [lrepeat 19 1e-15] -1e-15]] {fast shd_tbuf3 Z}
} -returnCodes error -result {fast shd_tbuf3 Z: the admittance gives -1e-15 F, not a capacitance}

test capacitance-admittance-missing {a run without one bias point's figure fails} -body {
    capacitance_check::admittance [admittance_result [lrepeat 19 1e-15]] trial
} -returnCodes error -result {sim: no figure capacitance_19 in run/run.out}

test capacitance-band {a ratio just inside the band agrees and one just outside does not} -body {
    lmap ratio {0.9501 0.9499 1.0499 1.0501} {char::within $ratio $capacitance_check::band}
} -result {1 0 1 0}

# BUILT LIBRARY
proc check_run {folder} {
    set command [list [info nameofexecutable] $::script $folder $::extracted]
    set status [catch {exec {*}$command 2>@1} text options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $text
    }
    regsub {\n?child process exited abnormally$} $text {} text
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] [split $text \n]]
}

# A copy of the built files with the fast corner's Z figures of one cell set
# by a change.
proc changed_fast {name cell change} {
    set folder [folder $name]
    foreach path [glob -directory $::built shd_*.lib] {
        file copy $path $folder
    }
    set path [file join $folder shd_fast_1p32V_m40C.lib]
    set text [read_file $path]
    set start [string first "  cell ($cell) \{" $text]
    set pin [string first "    pin (Z) \{" $text $start]
    set end [string first "      timing () \{" $text $pin]
    set before [string range $text $pin $end-1]
    set after [{*}$change $before]
    if {$after eq $before} {
        error "the change of $cell Z changes nothing"
    }
    write_file $path [string replace $text $pin $end-1 $after]
    return $folder
}

# Each of capacitance, rise_capacitance and fall_capacitance times a factor.
proc scaled {factor text} {
    foreach key {capacitance rise_capacitance fall_capacitance} {
        regexp -indices "\n\\s+$key : (\[0-9.e+-\]+);" $text -> at
        set value [string range $text {*}$at]
        set text [string replace $text {*}$at [format %.5g [expr {$factor * $value}]]]
    }
    return $text
}

# The figures of the fast corner's Liberty file before the characteriser took
# each standing current ahead of the next edge.
proc earlier {text} {
    foreach {key value} {capacitance 0.02837 rise_capacitance 0.038953 fall_capacitance 0.017786} {
        regsub "\n(\\s+)$key : \[0-9.e+-\]+;" $text "\n\\1$key : $value;" text
    }
    return $text
}

set failure "capacitance_check: a pin's rise and fall differ by more than 5 %, or a released output's figure lies outside 0.95 to 1.05 of its admittance"

test capacitance-built {the built files pass, with a spread line a corner and both released outputs at each} -constraints buildLib -body {
    lassign [check_run $built] status lines
    list $status [llength [lsearch -all -regexp $lines {^\S+: 14 of 14 pins have rise and fall within 1.05, }]] \
        [llength [lsearch -all -regexp $lines {^\S+ shd_tbuf3 Z released: admittance }]] \
        [llength [lsearch -all -regexp $lines {^\S+ shd_tbuf_leg Z released: admittance }]]
} -result {0 3 3 3}

test capacitance-earlier-figures {shd_tbuf3's Z figures of the earlier fast corner fail both holds} -constraints buildLib -body {
    lassign [check_run [changed_fast earlier shd_tbuf3 earlier]] status lines
    list $status [llength [lsearch -all -regexp $lines {^fast_1p32V_m40C past 1.05: shd_tbuf3 Z: rise 38.95 fF, fall 17.79 fF, 2.19}]] \
        [regexp {capacitance 28.37 fF \(1.59[0-9]+\), rise_capacitance 38.95 fF \(2.19[0-9]+\)} \
            [lsearch -inline -regexp $lines {^fast_1p32V_m40C shd_tbuf3 Z released}]] [lindex $lines end]
} -result [list 1 1 1 $failure]

test capacitance-high {Z's three figures 6 % high fail on the admittance alone} -constraints buildLib -body {
    lassign [check_run [changed_fast high shd_tbuf3 {scaled 1.06}]] status lines
    list $status [llength [lsearch -all -regexp $lines { past 1.05: }]] [lindex $lines end]
} -result [list 1 0 $failure]

test capacitance-low {Z's three figures 6 % low fail on the admittance alone} -constraints buildLib -body {
    lassign [check_run [changed_fast low shd_tbuf3 {scaled 0.94}]] status lines
    list $status [llength [lsearch -all -regexp $lines { past 1.05: }]] [lindex $lines end]
} -result [list 1 0 $failure]

test capacitance-missing-corner {a folder without the slow corner's file fails} -constraints buildLib -body {
    set folder [folder missing]
    file copy [file join $built shd_typ_1p20V_25C.lib] [file join $built shd_fast_1p32V_m40C.lib] $folder
    lassign [check_run $folder] status lines
    list $status [string match "capacitance_check: no Liberty file */shd_slow_1p08V_125C.lib" [lindex $lines end]]
} -result {1 1}

test capacitance-missing-netlist {a run without the extracted netlist fails} -constraints buildLib -body {
    set command [list [info nameofexecutable] $script $built [folder no_netlist]]
    list [catch {exec {*}$command 2>@1} text] [string match "*no extracted netlist*shd_tbuf_leg.spice*" $text]
} -result {1 1}

cleanupTests
