package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sensor_dies.tcl]
set cases [file join $root tests cases]
set senses [tables::read_senses [file join $root block rtl shd_flags.vh]]
set perfect [tables::perfect_table $senses]
set run_count 0

# The schematics of the default build, which make views writes before the tests.
set netlist [file join [temporaryDirectory] sensor_dies.cells.spice]
set handle [open $netlist w]
foreach cell {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
    puts $handle ".include [file join $root build cells $cell.spice]"
}
close $handle

proc run_folder {name} {
    set name sensor_dies.$name.[incr ::run_count]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# A deck in its own folder, as sim::prepare writes it, so that a reading can
# see the seed and sections it was drawn with.
proc deck_folder {corner temperature {seed {}}} {
    set folder [run_folder deck]
    sim::prepare $folder [sim::deck [sensor_dies::deck] $corner $temperature {} 1.2 $seed]
    return $folder
}

# The figures of a run that names every point as its corner, with a margin of
# 20 mV on every flag unless a change says otherwise.
proc figures_of {corner temperature {changes {}}} {
    set figures {}
    dict for {cell sensor} $sensor_table::sensors {
        set name [dict get $sensor name]
        set level [dict get $::perfect $corner $temperature [dict get $sensor flag]]
        set node [expr {$level ? 0.58 : 0.62}]
        dict set figures ${name}_node $node
        dict set figures ${name}_flag [expr {$level ? 1.2 : 0.0}]
        dict set figures ${name}_trip 0.6
        dict set figures ${name}_below 1.19
        dict set figures ${name}_above 0.01
    }
    return [dict merge $figures $changes]
}

proc reading_of {corner temperature {seed {}} {changes {}}} {
    set folder [deck_folder $corner $temperature $seed]
    return [sensor_dies::reading [dict create folder $folder code 0 \
        figures [figures_of $corner $temperature $changes]]]
}

# The readings of one group at all fifteen points, with changes by point.
proc group_readings {group seed {changes {}}} {
    set readings {}
    foreach entry [sensor_table::points] {
        set point [tables::point {*}$entry]
        set change {}
        if {[dict exists $changes $point]} {
            set change [dict get $changes $point]
        }
        dict set readings $group/$point [reading_of {*}$entry $seed $change]
    }
    return $readings
}

proc die {rise fall named {states {}}} {
    if {$states eq {}} {
        set states [tables::perfect_states]
    }
    return [dict create rise $rise fall $fall worse [expr {max($rise, $fall)}] named $named states $states]
}

# DECK

test sensor_dies-deck-sensors-first {the four sensors come first, in the sensor table's order, before any other element} -body {
    set lines [lsearch -all -inline -regexp [split [sensor_dies::deck] \n] {^[A-Z]}]
    lrange $lines 3 6
} -result {{Xpsens_f RST PF VDD VSS shd_psens_f} {Xpsens_s RST PS VDD VSS shd_psens_s} {Xnsens_f RST NF VDD VSS shd_nsens_f} {Xnsens_s RST NS VDD VSS shd_nsens_s}}

test sensor_dies-deck-probes {each probe drives its own sensor's node at zero gain, raised to 100 S for an 18-step search, and no sweep is run} -body {
    set text [sensor_dies::deck]
    list [lsearch -all -inline [split $text \n] GPROBE*] [regexp -all {alter @gprobe_\w+\[gain\]=100\n} $text] \
        [regexp -all {repeat 18\n} $text] [regexp {\ndc } $text]
} -result {{{GPROBE_psens_f 0 xpsens_f.node PROBE_psens_f xpsens_f.node 0} {GPROBE_psens_s 0 xpsens_s.node PROBE_psens_s xpsens_s.node 0} {GPROBE_nsens_f 0 xnsens_f.node PROBE_nsens_f xnsens_f.node 0} {GPROBE_nsens_s 0 xnsens_s.node PROBE_nsens_s xnsens_s.node 0}} 4 1 0}

# SEEDS AND ARGUMENTS

test sensor_dies-seeds {a count gives the seeds 1 to the count} -body {
    sensor_dies::seeds 4
} -result {1 2 3 4}

test sensor_dies-seeds-garbled {a count that is not a whole number fails} -body {
    list [catch {sensor_dies::seeds 0} a] $a [catch {sensor_dies::seeds 3x} b] $b
} -result {1 {die count '0' is not a whole number of 1 or more} 1 {die count '3x' is not a whole number of 1 or more}}

test sensor_dies-arguments-default {with no option the bench draws the specification's 30 dies against the committed code table} -body {
    set options [sensor_dies::arguments {}]
    list [dict get $options dies] [tables::name [dict get $options codes]]
} -result {30 block/rtl/shd_codes.vh}

test sensor_dies-arguments-garbled {a garbled die count, a bad seed and an unknown option fail} -body {
    list [catch {sensor_dies::arguments {--dies many}} a] $a \
        [catch {sensor_dies::arguments {--offsets -1}} b] $b \
        [catch {sensor_dies::arguments {--seeds 4}} c] $c \
        [catch {sensor_dies::arguments {--dies}} d] $d
} -result {1 {--dies 'many' is not a count of 2 or more} 1 {--offsets '-1' is not a seed of 1 or more} 1 {unknown option '--seeds'} 1 {--dies needs a value}}

# READINGS

test sensor_dies-reading-good {a run's figures are read by sensor with the seed and sections of its deck} -body {
    set reading [reading_of ss 125 7]
    list [dict get $reading seed] [dict get $reading mos] [dict get $reading resistors] [dict get $reading shd_psens_s]
} -result {7 mos_ss_mismatch res_typ_mismatch {node 0.58 output 1.2 trip 0.6}}

# A script named ngspice, first on PATH, that prints the given output.
proc with_fake_ngspice {output script} {
    set folder [run_folder fake]
    file mkdir $folder
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\ncat <<'END'\n$output\nEND\nexit 0"
    close $handle
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $saved
    }
}

test sensor_dies-measure-garbled {a garbled run fails with its folder named and gives no reading} -body {
    set folder [deck_folder tt 27 1]
    with_fake_ngspice "psens_f_node = 0.6x" {
        sensor_dies::measure [dict create die_1/tt_27C $folder]
    }
} -returnCodes error -match glob -result {the runs in * could not be read, sim: figure psens_f_node in */run.out is '0.6x', not a number}

test sensor_dies-measure-missing-run {a die run whose deck is missing fails} -body {
    set folder [run_folder missing]
    file mkdir $folder
    sensor_dies::measure [dict create die_1/tt_27C $folder]
} -returnCodes error -match glob -result {the runs in * could not be read, sim: no deck.sp in *}

test sensor_dies-reading-missing-figure {a run without one sensor's trip fails} -body {
    set folder [deck_folder tt 27 1]
    sensor_dies::reading [dict create folder $folder code 0 \
        figures [dict remove [figures_of tt 27] nsens_s_trip]]
} -returnCodes error -match glob -result {sim: no figure nsens_s_trip in */run.out}

test sensor_dies-reading-failed {a run whose ngspice failed fails} -body {
    set folder [deck_folder tt 27 1]
    sensor_dies::reading [dict create folder $folder code 1]
} -returnCodes error -match glob -result {sim: ngspice failed with 1 in *}

test sensor_dies-reading-trip-check {a flag that does not turn across its trip fails} -body {
    list [catch {reading_of tt 27 1 {nsens_f_above 1.19}} a] $a [catch {reading_of tt 27 1 {psens_s_below 0.01}} b] $b
} -match glob -result {1 {NF reads 1 below and 1 above its trip in *, so nsens_f has no trip point} 1 {PS reads 0 below and 0 above its trip in *, so psens_s has no trip point}}

test sensor_dies-reading-no-seed {a deck with no seed line fails} -body {
    set folder [run_folder noseed]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle "title\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
    close $handle
    sensor_dies::drawn $folder
} -returnCodes error -match glob -result {the deck in * sets no seed}

# GROUPS

test sensor_dies-group-good {a die whose fifteen runs name their corners latches the perfect states} -body {
    set table [sensor_dies::group_table [group_readings die_3 3] die_3 _mismatch res_typ_mismatch 3 $perfect]
    list [dict get $table ff -40 shd_psens_f margin] [dict get $table tt 27 shd_nsens_s level] \
        [dict get [sensor_dies::levels $table] sf 125]
} -result {0.020000000000000018 0 {PF 0 PS 0 NF 1 NS 1}}

test sensor_dies-group-missing-run {a die missing one run fails and names it, and is never counted} -body {
    set readings [dict remove [group_readings die_2 2] die_2/fs_m40C]
    sensor_dies::group_table $readings die_2 _mismatch res_typ_mismatch 2 $perfect
} -returnCodes error -result {no run die_2/fs_m40C}

test sensor_dies-group-unknown-seed {a run drawn with another seed than its die's fails} -body {
    set readings [group_readings die_4 4]
    dict set readings die_4/tt_27C [reading_of tt 27 9]
    sensor_dies::group_table $readings die_4 _mismatch res_typ_mismatch 4 $perfect
} -returnCodes error -result {run die_4/tt_27C was drawn with seed 9, not 4}

test sensor_dies-group-nominal-as-die {a run with no mismatch drawn cannot stand for a die} -body {
    set readings [group_readings die_1 1]
    dict set readings die_1/ss_125C [reading_of ss 125]
    sensor_dies::group_table $readings die_1 _mismatch res_typ_mismatch 1 $perfect
} -returnCodes error -result {run die_1/ss_125C was drawn with mos mos_ss, not mos_ss_mismatch}

# LATCH AND LIMIT

test sensor_dies-latch-perfect {a die that names every point latches the perfect-sensor ratios of the committed tables} -body {
    set driver [tables::read_driver $sensor_dies::driver_file]
    set codes [tables::read_codes $sensor_dies::codes_file]
    set table [sensor_dies::group_table [group_readings die_5 5] die_5 _mismatch res_typ_mismatch 5 $perfect]
    set latched [sensor_dies::latch $table $driver $codes $senses]
    set expected [tables::figures $driver $codes [tables::perfect_states]]
    list [dict get $latched named] [expr {[dict get $latched rise] == [dict get $expected rise_ratio]}] \
        [expr {[dict get $latched worse] == [dict get $expected worst_ratio]}]
} -result {15 1 1}

test sensor_dies-latch-misread {a die whose PS misreads fs at 125 C latches fs_125C as TYPICAL_FAST and names 14} -body {
    set driver [tables::read_driver $sensor_dies::driver_file]
    set codes [tables::read_codes $sensor_dies::codes_file]
    set readings [group_readings die_6 6 {fs_125C {psens_s_node 0.61 psens_s_flag 0.0}}]
    set table [sensor_dies::group_table $readings die_6 _mismatch res_typ_mismatch 6 $perfect]
    set latched [sensor_dies::latch $table $driver $codes $senses]
    list [dict get $latched named] [dict get $latched states fs 125] [dict get $table fs 125 shd_psens_s margin]
} -result {14 TYPICAL_FAST -0.010000000000000009}

test sensor_dies-holds-limit {a die at 0.6000 holds and one at 0.6001 does not} -body {
    list [sensor_dies::holds 0.6000] [sensor_dies::holds 0.6001] [sensor_dies::holds 0.5999]
} -result {1 0 1}

# FIGURES

test sensor_dies-largest-least-orders {the largest and least picks see unequal values in both orders} -body {
    list [sensor_dies::largest {0.61 0.59}] [sensor_dies::largest {0.59 0.61}] \
        [sensor_dies::least {14 12}] [sensor_dies::least {12 14}]
} -result {0.61 0.61 12 12}

test sensor_dies-largest-least-empty {no values give no largest or least} -body {
    list [catch {sensor_dies::largest {}} a] $a [catch {sensor_dies::least {}} b] $b
} -result {1 {no values for a largest} 1 {no values for a least}}

test sensor_dies-figures-orders {dies in either order give the same count, median, largest and least named} -body {
    set one [dict create 1 [die 0.43 0.6 15] 2 [die 0.7 0.52 13] 3 [die 0.43 0.6001 14]]
    set two [dict create 3 [die 0.43 0.6001 14] 2 [die 0.7 0.52 13] 1 [die 0.43 0.6 15]]
    set a [lindex [sensor_dies::die_figures $one] 1]
    set b [lindex [sensor_dies::die_figures $two] 1]
    list [expr {$a eq [dict merge $a $b]}] [dict get $a dies_within_ratio] [dict get $a median_worse_ratio] \
        [dict get $a largest_worse_ratio] [dict get $a least_named] [dict get $a mean_named]
} -result {1 1 0.6001 0.7 13 14.0}

test sensor_dies-figures-misreads {each misread point is counted by die, most first} -body {
    set states [tables::perfect_states]
    set fs [dict replace $states fs [dict replace [dict get $states fs] 125 TYPICAL_FAST]]
    set both [dict replace $fs tt [dict replace [dict get $fs tt] -40 SLOW_TYPICAL]]
    set dies [dict create 1 [die 0.43 0.61 14 $fs] 2 [die 0.67 0.61 13 $both] 3 [die 0.43 0.52 15]]
    lsearch -all -inline [lindex [sensor_dies::die_figures $dies] 0] misread*
} -result {{misread fs_125C as TYPICAL_FAST in 2 of 3 dies} {misread tt_m40C as SLOW_TYPICAL in 1 of 3 dies}}

# Margins by die: the first sensor's least ratio of mean over sigma is at the
# point whose margins are set, found whichever die comes first.
proc margin_tables {values} {
    set tables {}
    set seed 0
    foreach value $values {
        set table {}
        foreach entry [sensor_table::points] {
            dict for {cell sensor} $sensor_table::sensors {
                set margin [expr {0.02 + 0.001 * $seed}]
                if {$cell eq "shd_psens_f" && $entry eq {sf 125}} {
                    set margin $value
                }
                dict set table {*}$entry $cell margin $margin
            }
        }
        dict set tables [incr seed] $table
    }
    return $tables
}

test sensor_dies-margin-sigmas-orders {the least margin over sigma is found with the dies in both orders} -body {
    set a [dict get [sensor_dies::margin_sigmas [margin_tables {0.004 0.002 0.006}]] shd_psens_f]
    set b [dict get [sensor_dies::margin_sigmas [margin_tables {0.006 0.002 0.004}]] shd_psens_f]
    list [dict get $a point] [format %.3f [dict get $a least]] [dict get $b point] [format %.3f [dict get $b least]]
} -result {sf_125C 2.000 sf_125C 2.000}

test sensor_dies-margin-sigmas-costly {a point whose misread is free is left out of the costly least, in both orders} -body {
    set free {shd_psens_f sf_125C}
    set a [dict get [sensor_dies::margin_sigmas [margin_tables {0.004 0.002 0.006}] $free] shd_psens_f costly]
    set b [dict get [sensor_dies::margin_sigmas [margin_tables {0.006 0.002 0.004}] $free] shd_psens_f costly]
    list [expr {[dict get $a point] ne "sf_125C"}] [expr {[dict get $a least] > 2.0}] [expr {[dict get $a least] == [dict get $b least]}]
} -result {1 1 1}

test sensor_dies-free-points {with the committed tables, the PMOS flags misread sf and fs freely and the NMOS flags ss and sf} -body {
    set driver [tables::read_driver $sensor_dies::driver_file]
    set codes [tables::read_codes $sensor_dies::codes_file]
    set free [sensor_dies::free_points $driver $codes $senses]
    lmap cell {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
        lsort -unique [lmap point [dict get $free $cell] {lindex [split $point _] 0}]
    }
} -result {{fs sf} {fs sf} {sf ss tt} {sf ss}}

test sensor_dies-margin-sigmas-no-mismatch {dies that all read one margin drew no mismatch and fail} -body {
    sensor_dies::margin_sigmas [margin_tables {0.004 0.004}]
} -returnCodes error -result {shd_psens_f reads one margin on all 2 dies at sf_125C, so no mismatch was drawn}

# NGSPICE
# These run the default build's schematics through ngspice.

test sensor_dies-die-is-sample {die 2 at tt and 27 C reads exactly as sample 2 of the sensor table} -body {
    set table_folder [run_folder samples]
    set die_folder [run_folder dies]
    set samples [sensor_table::measure [sensor_table::prepare $netlist $table_folder 2]]
    set runs [dict filter [sensor_dies::prepare $netlist $die_folder {2}] key die_2/tt_27C]
    set dies [sensor_dies::measure $runs]
    set same {}
    dict for {cell sensor} $sensor_table::sensors {
        lappend same [expr {[dict get $samples sample_2 $cell node] == [dict get $dies die_2/tt_27C $cell node]
            && [dict get $samples sample_2 $cell output] == [dict get $dies die_2/tt_27C $cell output]}]
    }
    set same
} -result {1 1 1 1}

test sensor_dies-offsets-same {one seed gives every probed device the same offset at all fifteen points} -body {
    set lines [sensor_dies::offsets $netlist [run_folder offsets] 3]
    list [llength $lines] [llength [lsearch -all $lines "* at all 15 points"]]
} -result {16 16}

test sensor_dies-search-vs-sweep {with no mismatch, each chain's searched trip point agrees with the sensor table's swept copy within 0.2 mV} -body {
    set table_folder [run_folder sweep]
    set die_folder [run_folder search]
    set swept [sensor_table::measure [dict filter [sensor_table::prepare $netlist $table_folder] key tt_27C]]
    set runs [dict filter [sensor_dies::prepare $netlist $die_folder {}] key res_bcs/tt_27C]
    set searched [sensor_dies::measure $runs]
    set agree {}
    dict for {cell sensor} $sensor_table::sensors {
        set trip [dict get $swept tt_27C trip [dict get $sensor chain]]
        lappend agree [expr {abs([dict get $searched res_bcs/tt_27C $cell trip] - $trip) < 2e-4}]
    }
    set agree
} -result {1 1 1 1}

test sensor_dies-command-missing-netlist {the bench with a netlist that is not there exits 1 and prints no figure} -body {
    set code [catch {exec [info nameofexecutable] [file join $root bench sensor_dies.tcl] --dies 2 \
        --folder [run_folder command] [file join $cases no_such_netlist.spice] 2>@1} output]
    list $code [regexp { = } $output] [string match "*no netlist*no_such_netlist.spice*" $output]
} -result {1 0 1}

cleanupTests
