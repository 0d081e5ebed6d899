package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench driver_check.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases driver_$name]
}

proc bench_reading {name} {
    set path [case $name]
    return [tbuf3_vs_ebufn2::reading [sim::read_log $path] [file tail $path]]
}

proc ratio_reading {name} {
    set path [case $name]
    return [driver_check::ratio_reading [sim::read_log $path] [file tail $path]]
}

# The good bench output with one line changed, written as a temporary file.
proc changed {name pattern replacement} {
    set good [sim::read_log [case bench_tt.out]]
    set text [regsub -line $pattern $good $replacement]
    if {$text eq $good} {
        error "the pattern $pattern changes nothing"
    }
    return [makeFile $text $name.out]
}

# Readings of the four cells with every delay and slew 100 ps, and changes as
# {cell quantity edge value}.
proc readings {{changes {}}} {
    set readings {}
    foreach cell {tbuf3 ebufn2_250ff leg ebufn2_100ff} {
        foreach quantity {delay slew} {
            foreach edge {rise fall} {
                dict set readings $cell $quantity $edge 100.0
            }
        }
    }
    foreach {cell quantity edge value} $changes {
        dict set readings $cell $quantity $edge $value
    }
    return $readings
}

# The on-resistances of the four operating points of make driver-check at
# typ_1p20V_25C, in ohms.
set resistances {
    leg {rise 3031.4 fall 3253.7}
    ebufn2_100ff {rise 4276.7 fall 3027.0}
}

# Resistances of 1000 ohm give a hand delay of 69 ps on 100 fF.
set even {leg {rise 1000 fall 1000} ebufn2_100ff {rise 1000 fall 1000}}

set kit_area [char::area [tbuf3_vs_ebufn2::kit_lef] sg13g2_ebufn_2]

# BENCH READER
test driver-bench-report {the post step gives the worse edges, the areas and both figures} -body {
    tbuf3_vs_ebufn2::report [bench_reading bench_tt.out] \
        {*}[tbuf3_vs_ebufn2::areas [case leg.lef] [tbuf3_vs_ebufn2::kit_lef]]
} -result {{tbuf3_delay_ps = 256.01} {ebufn2_250ff_delay_ps = 781.21} {  shd_tbuf3 at its fall edge, sg13g2_ebufn_2 at its rise edge, both on 0.25 pF} {leg_delay_ps = 410.30} {ebufn2_100ff_delay_ps = 351.11} {  shd_tbuf_leg at its fall edge, sg13g2_ebufn_2 at its rise edge, both on 100 fF} {delay_ratio = 0.3277} {leg_area_um2 = 27.2160} {ebufn2_area_um2 = 18.1440} {leg_delay_area_ratio = 1.7528}}

test driver-bench-missing {an output without one figure fails} -body {
    bench_reading bench_missing.out
} -returnCodes error -result {no figure delay_ebufn2_100ff_fall_ps in driver_bench_missing.out}

test driver-bench-garbled {a garbled figure fails} -body {
    bench_reading bench_garbled.out
} -returnCodes error -result {figure delay_leg_rise_ps in driver_bench_garbled.out is '313.6.6', not a number}

test driver-bench-failed-measure {a failed measure fails, though its figure was printed} -body {
    bench_reading bench_failed_measure.out
} -returnCodes error -result {the measure delay_tbuf3_fall failed in driver_bench_failed_measure.out}

test driver-bench-not-positive {a delay or slew of 0 or less fails} -body {
    set negative [changed driver_bench_negative {^delay_tbuf3_rise_ps = .*$} {delay_tbuf3_rise_ps = -182.023}]
    set zero [changed driver_bench_zero {^slew_leg_fall_ps = .*$} {slew_leg_fall_ps = 0}]
    list [catch {tbuf3_vs_ebufn2::reading [sim::read_log $negative] negative} message] $message \
        [catch {tbuf3_vs_ebufn2::reading [sim::read_log $zero] zero} message] $message
} -result {1 {delay_tbuf3_rise_ps is -182.023 in negative, so the edge was not found} 1 {slew_leg_fall_ps is 0 in zero, so the edge was not found}}

test driver-bench-no-output {a missing output fails} -body {
    sim::read_log [case bench_none.out]
} -returnCodes error -match glob -result {sim: no deck output *driver_bench_none.out}

# WORSE EDGE
test driver-worse-edge {the larger delay is picked with rise or fall worse} -body {
    list [tbuf3_vs_ebufn2::worse [readings {leg delay rise 120 leg delay fall 110}] leg] \
        [tbuf3_vs_ebufn2::worse [readings {leg delay rise 110 leg delay fall 120}] leg]
} -result {{120 rise} {120 fall}}

test driver-worse-edge-tie {rise wins a tie} -body {
    tbuf3_vs_ebufn2::worse [readings {leg delay rise 105 leg delay fall 105}] leg
} -result {105 rise}

test driver-worse-edge-figures {each cell's figure takes its own worse edge, in both orders} -body {
    set results {}
    foreach {ours_rise ours_fall kit_rise kit_fall} {40 50 200 100 50 40 100 200} {
        set lines [tbuf3_vs_ebufn2::report [readings [list \
            tbuf3 delay rise $ours_rise tbuf3 delay fall $ours_fall \
            ebufn2_250ff delay rise $kit_rise ebufn2_250ff delay fall $kit_fall \
            leg delay rise [expr {2 * $ours_rise}] leg delay fall [expr {2 * $ours_fall}] \
            ebufn2_100ff delay rise $kit_rise ebufn2_100ff delay fall $kit_fall]] 20.0 10.0]
        lappend results [lsearch -inline $lines delay_ratio*] [lsearch -inline $lines leg_delay_area_ratio*]
    }
    set results
} -result {{delay_ratio = 0.2500} {leg_delay_area_ratio = 1.0000} {delay_ratio = 0.2500} {leg_delay_area_ratio = 1.0000}}

# AREAS
test driver-areas {the leg's and the kit cell's areas come from their SIZE lines} -body {
    lmap area [tbuf3_vs_ebufn2::areas [case leg.lef] [tbuf3_vs_ebufn2::kit_lef]] {format %.4f $area}
} -result {27.2160 18.1440}

test driver-areas-no-size {a LEF with no SIZE for the leg fails} -body {
    tbuf3_vs_ebufn2::areas [case leg_no_size.lef] [tbuf3_vs_ebufn2::kit_lef]
} -returnCodes error -match glob -result {*driver_leg_no_size.lef gives no SIZE for MACRO shd_tbuf_leg}

test driver-areas-no-macro {a LEF without the leg's macro fails} -body {
    tbuf3_vs_ebufn2::areas [case leg_other_macro.lef] [tbuf3_vs_ebufn2::kit_lef]
} -returnCodes error -match glob -result {*driver_leg_other_macro.lef holds no MACRO shd_tbuf_leg ... END shd_tbuf_leg}

test driver-areas-no-lef {a missing LEF fails} -body {
    tbuf3_vs_ebufn2::areas [case leg_none.lef] [tbuf3_vs_ebufn2::kit_lef]
} -returnCodes error -match glob -result {no LEF *driver_leg_none.lef}

test driver-areas-no-kit {without PDK_ROOT the kit's LEF is not found, and the step fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        tbuf3_vs_ebufn2::kit_lef
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set, so the kit's LEF cannot be read}

test driver-figures-not-area {an area of 0 is refused} -body {
    tbuf3_vs_ebufn2::report [bench_reading bench_tt.out] 0 18.144
} -returnCodes error -result {an area of '0' um2 cannot be compared}

# POST STEP
test driver-post-main {the step reads SIGNOFF_DIR, takes --lef, and exits with 1 on a bad output} -body {
    set folder [makeDirectory driver_bench.signoff]
    file copy -force [case bench_tt.out] [file join $folder run.log]
    set script [file join $root bench tbuf3_vs_ebufn2.tcl]
    set good_code [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script --lef [case leg.lef]} output]
    set bad_code [catch {exec [info nameofexecutable] $script --lef [case leg.lef] [case bench_missing.out]}]
    set no_lef_code [catch {exec [info nameofexecutable] $script --lef [case leg_none.lef] [case bench_tt.out]}]
    list $good_code [lindex [split $output \n] end] $bad_code $no_lef_code
} -result {0 {leg_delay_area_ratio = 1.7528} 1 1}

# LEG RATIO READER
test driver-ratio-reading {both sides and the four currents are read} -body {
    ratio_reading ratio_tt.out
} -result {up 4 down 4 up_leg2_ua 1046.22 up_leg0_ua 261.554 down_leg2_ua 1013.07 down_leg0_ua 253.268}

test driver-ratio-missing {an output without one current fails} -body {
    ratio_reading ratio_missing.out
} -returnCodes error -result {no figure down_leg0_ua in driver_ratio_missing.out}

test driver-ratio-garbled {a garbled current fails} -body {
    ratio_reading ratio_garbled.out
} -returnCodes error -result {figure up_leg2_ua in driver_ratio_garbled.out is '1046.2.2', not a number}

test driver-ratio-one-side {an output with one side's ratio fails} -body {
    ratio_reading ratio_one_side.out
} -returnCodes error -result {driver_ratio_one_side.out gives leg2_to_leg0 1 times, not once for each side}

# HAND DELAYS
test driver-hold-bench {the bench at typ_1p20V_25C agrees with the hand delays} -body {
    driver_check::hold_delays [bench_reading bench_tt.out] $resistances 27.216 $kit_area
} -result {1 {{shd_tbuf_leg rise: on-resistance 3031 ohm, hand 209.2 ps on 100 fF, bench 313.7 ps, hand over bench 0.667} {shd_tbuf_leg fall: on-resistance 3254 ohm, hand 224.5 ps on 100 fF, bench 410.3 ps, hand over bench 0.547} {sg13g2_ebufn_2 rise: on-resistance 4277 ohm, hand 295.1 ps on 100 fF, bench 351.1 ps, hand over bench 0.840} {sg13g2_ebufn_2 fall: on-resistance 3027 ohm, hand 208.9 ps on 100 fF, bench 272.2 ps, hand over bench 0.767} {hand_delay_area_ratio = 1.1412} {bench_delay_area_ratio = 1.7528}}}

test driver-hold-swapped {a copy with the kit cell's edges swapped fails} -body {
    lindex [driver_check::hold_delays [bench_reading bench_kit_edges_swapped.out] $resistances 27.216 $kit_area] 0
} -result 0

test driver-hold-doubled {a copy with the leg's fall delay doubled fails} -body {
    lindex [driver_check::hold_delays [bench_reading bench_leg_fall_doubled.out] $resistances 27.216 $kit_area] 0
} -result 0

test driver-hold-band {a hand over bench ratio just past each limit fails, and just within passes} -body {
    set results {}
    foreach ratio {0.499 0.501 0.999 1.001} {
        set bench [expr {69.0 / $ratio}]
        foreach {cell edge} {leg rise ebufn2_100ff fall} {
            set readings [readings {leg delay rise 100 leg delay fall 100 ebufn2_100ff delay rise 100 ebufn2_100ff delay fall 100}]
            dict set readings $cell delay $edge $bench
            lappend results [lindex [driver_check::hold_delays $readings $even 20.0 10.0] 0]
        }
    }
    set results
} -result {0 0 1 1 1 1 0 0}

test driver-hold-no-resistance {a missing or garbled on-resistance fails} -body {
    set readings [bench_reading bench_tt.out]
    list [catch {driver_check::hold_delays $readings {leg {rise 3031.4 fall 3253.7} ebufn2_100ff {rise 4276.7}} 27.216 $kit_area} message] \
        $message \
        [catch {driver_check::hold_delays $readings {leg {rise 3031.4 fall 3253.7} ebufn2_100ff {rise 4276.7 fall 30x7}} 27.216 $kit_area} message] \
        $message
} -result {1 {no on-resistance of ebufn2_100ff at its fall edge} 1 {an on-resistance of '30x7' ohm of ebufn2_100ff at its fall edge cannot be used}}

test driver-hold-load {the check's load is the deck's for both cells of the pair} -body {
    set text [sim::read_log [file join $root bench tbuf3_vs_ebufn2.sp]]
    list [regexp -line -inline {^CLEG z_leg 0 \S+$} $text] [regexp -line -inline {^CEBUFN2_100FF z_ebufn2_100ff 0 \S+$} $text] \
        $driver_check::load
} -result {{{CLEG z_leg 0 100f}} {{CEBUFN2_100FF z_ebufn2_100ff 0 100f}} 100e-15}

# WEIGHTS
test driver-weights {the default parameter file gives EN[2] four times the weight of EN[0]} -body {
    driver_check::weight_ratio [file join $root configs default.tcl]
} -result 4.0

test driver-weights-other-driver {a parameter file of another driver fails} -body {
    driver_check::weight_ratio [file join $cases config_driver_only_weights_421.tcl]
} -returnCodes error -match glob -result {*config_driver_only_weights_421.tcl does not make shd_tbuf3, the driver that bench/leg_ratio.sp holds}

test driver-ratio-hold {the bench at typ_1p20V_25C agrees with the weights} -body {
    driver_check::hold_ratio [ratio_reading ratio_tt.out] 4.0
} -result {1 {{weight_ratio = 4.0000} {pull-up side: 1046.2 against 261.6 uA, leg2_to_leg0 4, over the weights 1.0000} {pull-down side: 1013.1 against 253.3 uA, leg2_to_leg0 4, over the weights 1.0000}}}

test driver-ratio-band {a ratio just past each limit fails on either side, in both orders} -body {
    set good [ratio_reading ratio_tt.out]
    set results {}
    foreach {up down} {3.39 4.0 4.0 3.39 4.61 4.0 4.0 4.61 3.41 4.59 4.59 3.41} {
        lappend results [lindex [driver_check::hold_ratio [dict merge $good [list up $up down $down]] 4.0] 0]
    }
    set results
} -result {0 0 0 0 1 1}

test driver-ratio-swapped-enables {a quarter, as the EN swap gives, fails} -body {
    lindex [driver_check::hold_ratio [dict merge [ratio_reading ratio_tt.out] {up 0.25 down 0.25}] 4.0] 0
} -result 0

# CHECK
test driver-check-no-netlist {a missing netlist stops the check with 1} -body {
    set script [file join $root bench driver_check.tcl]
    list [catch {exec [info nameofexecutable] $script [file join $cases driver_none] \
        [file join $cases driver_none.spice] [file join $root configs default.tcl]} message] \
        [lindex [split $message \n] 0]
} -match glob -result {1 {driver_check: no extracted netlist *driver_none/shd_tbuf3.spice of shd_tbuf3}}

cleanupTests
