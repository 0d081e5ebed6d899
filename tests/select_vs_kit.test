package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench select_vs_kit.tcl]
source [file join $root bench select_check.tcl]
set cases [file join $root tests cases]

# The bench's output at tt under signoff, as run.log holds it.
set good_log [file join $cases select_vs_kit_tt.out]
set handle [open $good_log r]
set good [read $handle]
close $handle

# The good output with one figure's line changed, written as a case.
proc changed {name pattern replacement} {
    set text [regsub -line $pattern $::good $replacement]
    if {$text eq $::good} {
        error "the pattern $pattern changes nothing"
    }
    return [makeFile $text $name.out]
}

proc reading_of {path} {
    return [select_vs_kit::reading [sim::read_log $path] [file tail $path]]
}

# Readings of shd_mux2 and the kit's cell with every figure 100, and changes as
# {cell quantity arc value}.
proc readings {{changes {}}} {
    set readings {}
    foreach cell {shd_mux2 sg13g2_mux2_1} {
        foreach quantity {delay energy} {
            foreach arc [dict get $select_vs_kit::pairs shd_mux2 arcs] {
                dict set readings $cell $quantity $arc 100.0
            }
        }
    }
    foreach {cell quantity arc value} $changes {
        dict set readings $cell $quantity $arc $value
    }
    return $readings
}

# READING
test select_vs_kit-reading {the post step gives shd_mux2's worst ratios and holds the rows' figures back} -body {
    select_vs_kit::report [reading_of $good_log]
} -result {{shd_mux2_delay_ratio = 1.0161} {  at s_fall_x_rise, 149.971 against 147.592 ps of sg13g2_mux2_1} {shd_mux2_energy_ratio = 1.1369} {  at s_fall_x_fall, 19.5626 against 17.2075 fJ of sg13g2_mux2_1} {the worst ratios of the select rows wait for shd_mux4 and shd_tinv, which the deck does not hold yet}}

test select_vs_kit-all-covered {once the pairs hold every covered cell the rows' figures are printed} -body {
    set saved $select_vs_kit::covered
    set select_vs_kit::covered {shd_mux2}
    try {
        lrange [select_vs_kit::report [reading_of $good_log]] end-1 end
    } finally {
        set select_vs_kit::covered $saved
    }
} -result {{worst_delay_ratio = 1.0161} {worst_energy_ratio = 1.1369}}

test select_vs_kit-missing {an output without one figure fails} -body {
    reading_of [changed select_vs_kit_missing {^energy_sg13g2_mux2_1_s_rise_x_fall_fj = .*$} {}]
} -returnCodes error -result {no figure energy_sg13g2_mux2_1_s_rise_x_fall_fj in select_vs_kit_missing.out}

test select_vs_kit-garbled {a garbled figure fails} -body {
    reading_of [changed select_vs_kit_garbled {^delay_shd_mux2_a1_fall_ps = .*$} {delay_shd_mux2_a1_fall_ps = 124.8.0}]
} -returnCodes error -result {figure delay_shd_mux2_a1_fall_ps in select_vs_kit_garbled.out is '124.8.0', not a number}

test select_vs_kit-failed-measure {a failed measure fails, though its figure was printed} -body {
    reading_of [changed select_vs_kit_failed {^delay_shd_mux2_a0_rise_ps = .*$} \
        "Error: measure  shd_mux2_a0_rise  trig(TRIG) : out of interval\n&"]
} -returnCodes error -result {the measure shd_mux2_a0_rise failed in select_vs_kit_failed.out}

test select_vs_kit-negative {a delay or energy of 0 or less fails} -body {
    list [catch {reading_of [changed select_vs_kit_negative {^delay_shd_mux2_a0_fall_ps = .*$} {delay_shd_mux2_a0_fall_ps = -5}]} message] \
        $message \
        [catch {reading_of [changed select_vs_kit_zero {^energy_shd_mux2_a0_fall_fj = .*$} {energy_shd_mux2_a0_fall_fj = 0}]} message] \
        $message
} -result {1 {delay_shd_mux2_a0_fall_ps is -5 in select_vs_kit_negative.out, so the edge or the charge went the wrong way} 1 {energy_shd_mux2_a0_fall_fj is 0 in select_vs_kit_zero.out, so the edge or the charge went the wrong way}}

test select_vs_kit-no-output {a missing output fails} -body {
    sim::read_log [file join $cases select_vs_kit_none.out]
} -returnCodes error -match glob -result {sim: no deck output *select_vs_kit_none.out}

test select_vs_kit-main {the step reads SIGNOFF_DIR and exits with 1 on a bad output} -body {
    set folder [makeDirectory select_vs_kit.signoff]
    file copy -force $good_log [file join $folder run.log]
    set script [file join $root bench select_vs_kit.tcl]
    set good_code [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script} output]
    set bad [changed select_vs_kit_main_bad {^delay_shd_mux2_a0_rise_ps = .*$} {}]
    set bad_code [catch {exec [info nameofexecutable] $script $bad}]
    list $good_code [lindex [split $output \n] 0] $bad_code
} -result {0 {shd_mux2_delay_ratio = 1.0161} 1}

# WORST
test select_vs_kit-worst-delay {the slower arc over the kit's is picked in both orders} -body {
    list [select_vs_kit::worst [readings {shd_mux2 delay a0_rise 110 shd_mux2 delay s_rise_x_fall 120}] shd_mux2 delay] \
        [select_vs_kit::worst [readings {shd_mux2 delay a0_rise 120 shd_mux2 delay s_rise_x_fall 110}] shd_mux2 delay]
} -result {{1.2 s_rise_x_fall} {1.2 a0_rise}}

test select_vs_kit-worst-kit {a faster kit arc makes the greater ratio, in both orders} -body {
    list [select_vs_kit::worst [readings {sg13g2_mux2_1 energy a1_rise 80 sg13g2_mux2_1 energy a1_fall 90}] shd_mux2 energy] \
        [select_vs_kit::worst [readings {sg13g2_mux2_1 energy a1_rise 90 sg13g2_mux2_1 energy a1_fall 80}] shd_mux2 energy]
} -result {{1.25 a1_rise} {1.25 a1_fall}}

test select_vs_kit-worst-tie {the first arc in the pair's order wins a tie} -body {
    select_vs_kit::worst [readings {shd_mux2 delay a1_fall 105 shd_mux2 delay a0_fall 105}] shd_mux2 delay
} -result {1.05 a0_fall}

test select_vs_kit-worst-over-pairs {the rows take the greater ratio of two pairs, in both orders} -body {
    set saved [list $select_vs_kit::pairs $select_vs_kit::covered]
    set select_vs_kit::pairs [dict merge $select_vs_kit::pairs {
        shd_tinv {kit sg13g2_einvn_2 arcs {a_rise}}
    }]
    set select_vs_kit::covered {shd_mux2 shd_tinv}
    try {
        set results {}
        foreach {ours theirs} {103 100 100 103} {
            set readings [readings [list shd_mux2 delay a0_rise $ours]]
            foreach quantity {delay energy} {
                dict set readings shd_tinv $quantity a_rise [expr {$quantity eq "delay" ? $theirs : 100.0}]
                dict set readings sg13g2_einvn_2 $quantity a_rise 100.0
            }
            lappend results [lindex [select_vs_kit::report $readings] end-1]
        }
        set results
    } finally {
        lassign $saved select_vs_kit::pairs select_vs_kit::covered
    }
} -result {{worst_delay_ratio = 1.0300} {worst_delay_ratio = 1.0300}}

# HAND CHECK
test select_check-resistance {the on-resistance is the mean of V/I at the two drain voltages} -body {
    select_check::resistance 1.2 240e-6 200e-6
} -result 4000.0

test select_check-resistance-garbled {a garbled, zero or negative current fails} -body {
    list [catch {select_check::resistance 1.2 2.4e-4x 2e-4} message] $message \
        [catch {select_check::resistance 1.2 0 2e-4} message] $message \
        [catch {select_check::resistance 1.2 2.4e-4 -2e-4}]
} -result {1 {'2.4e-4x' is not a number} 1 {a supply of 1.2 V with 0 A and 2e-4 A gives no on-resistance} 1}

test select_check-band {a ratio just inside each end of the band agrees and one just past does not} -body {
    list [select_check::agrees 0.71 1.0] [select_check::agrees 0.709 1.0] \
        [select_check::agrees 1.41 1.0] [select_check::agrees 1.411 1.0]
} -result {1 0 1 0}

test select_check-factor-two {a doubled or halved figure falls outside the band} -body {
    set hand [select_check::hand 4157.5 20e-15]
    set simulated 59.43e-12
    list [select_check::agrees $hand $simulated] [select_check::agrees [expr {2 * $hand}] $simulated] \
        [select_check::agrees $hand [expr {2 * $simulated}]] [select_check::agrees [expr {$hand / 2}] $simulated]
} -result {1 0 0 0}

test select_check-garbled {a garbled or non-positive simulated growth fails} -body {
    list [catch {select_check::agrees 5e-11 6e-11x} message] $message \
        [catch {select_check::agrees 5e-11 0} message] $message
} -result {1 {sim: '6e-11x' is not a number} 1 {sim: a simulated growth in s of 0 cannot be compared}}

# The whole check on the committed schematics, which leave out the wiring.
test select_check-schematic {the check runs on the schematics and its ratio lies in the band} -body {
    set netlist [makeFile [join [list \
        ".include [file join $root cells shd_mux2.spice]" \
        ".include [file join $root cells shd_tbuf3.spice]"] \n] select_schematic.spice]
    lassign [select_check::run $netlist [makeDirectory select_check]] agreed lines
    list $agreed [llength $lines] [regexp {^growth_ratio = [0-9.]+$} [lindex $lines end]]
} -result {1 7 1}

cleanupTests
