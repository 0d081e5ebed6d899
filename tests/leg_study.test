package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench leg_study.tcl]
set cases [file join $root tests cases]
set run_count 0

proc case {name} {
    return [file join $::cases leg_study_$name]
}

# A folder left by an earlier run of the file is emptied first.
proc run_folder {name} {
    set name leg_study.$name.[incr ::run_count]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

proc reading_of {name {corner typ_1p20V_25C}} {
    set path [case $name.out]
    return [leg_study::reading [sim::read_log $path] [file tail $path] $corner]
}

# STAND-IN TOOLS
# A script first on PATH in place of the tool. PATH is put back by restore.
proc stand_in {tool script} {
    set folder [run_folder $tool]
    set path [file join $folder $tool]
    set handle [open $path w]
    puts -nonewline $handle "#!/bin/sh\n$script"
    close $handle
    file attributes $path -permissions 0755
    if {![info exists ::saved_path]} {
        set ::saved_path $::env(PATH)
    }
    set ::env(PATH) $folder:$::env(PATH)
}

proc restore {} {
    if {[info exists ::saved_path]} {
        set ::env(PATH) $::saved_path
        unset ::saved_path
    }
}

# signoff writes the kit stand-in under each cell's name into the --to folder.
proc fake_signoff {} {
    stand_in signoff [string map [list @STANDIN@ [case kit_standin.spice]] {to=
cells=
while [ $# -gt 0 ]; do
  case "$1" in
    --to) to="$2"; shift 2 ;;
    --out|-j) shift 2 ;;
    sg13g2_*) cells="$cells $1"; shift ;;
    *) shift ;;
  esac
done
mkdir -p "$to"
for cell in $cells; do sed "s/CELL/$cell/" '@STANDIN@' > "$to/$cell.spice"; done
}]
}

# ngspice prints the case output of its run folder's corner.
proc fake_ngspice {tt ss} {
    stand_in ngspice [string map [list @TT@ [case $tt.out] @SS@ [case $ss.out]] {case "$(pwd -P)" in
  *_typ_1p20V_25C) cat '@TT@' ;;
  *_slow_1p08V_125C) cat '@SS@' ;;
  *) echo "no case output for $(pwd -P)"; exit 3 ;;
esac
}]
}

# READING
test leg_study-reading {the good output gives the edges, the energy less C V^2, the pins and the leakage} -body {
    set reading [reading_of tt]
    list [dict get $reading edges 250f] \
        [format %.2f [expr {[dict get $reading energy 100f] * 1e15}]] \
        [format %.3f [expr {[dict get $reading capacitance A] * 1e15}]] \
        [format %.3f [expr {[dict get $reading capacitance EN] * 1e15}]] \
        [format %.1f [expr {[dict get $reading leakage] * 1e12}]]
} -result {{delay_rise 6.203716e-10 delay_fall 7.398088e-10 slew_rise 7.591482e-10 slew_fall 7.628284e-10} 25.27 5.790 3.444 110.5}

test leg_study-missing {an output without one figure fails} -body {
    reading_of missing
} -returnCodes error -result {leg_study_missing.out: no figure leakage_a1_off}

test leg_study-garbled {a garbled figure fails} -body {
    reading_of garbled
} -returnCodes error -result {figure delay_fall_100f in leg_study_garbled.out is '4.1O5221e-10', not a number}

test leg_study-failed-measure {a failed measure fails, though a figure of its name was printed} -body {
    reading_of failed
} -returnCodes error -result {leg_study_failed.out: ngspice reported 2 errors, the first 'Error: measure  delay_rise_250f  trig(TARG) : out of interval'}

test leg_study-no-output {a run folder without an output fails} -body {
    sim::read_log [case none.out]
} -returnCodes error -match glob -result {sim: no deck output *leg_study_none.out}

test leg_study-settled-limit {Z 23 mV under the rail is settled and 25 mV is not, at 2 % of 1.2 V} -body {
    set inside [dict get [reading_of level_inside] edges 250f delay_rise]
    list $inside [catch {reading_of level_past} message] $message \
        [catch {reading_of level_low_past} message] $message
} -result {6.203716e-10 1 {leg_study_level_past.out: Z is at 1.175000e+00 V at the end of level_high_250f, not within 2.0 % of 1.2 V} 1 {leg_study_level_low_past.out: Z is at 2.500000e-02 V at the end of level_low_10f, not within 2.0 % of 0.0 V}}

test leg_study-corner-supply {the tt output read at ss fails, since Z settles at 1.2 V and not 1.08 V} -body {
    reading_of tt slow_1p08V_125C
} -returnCodes error -result {leg_study_tt.out: Z is at 1.200000e+00 V at the end of level_high_10f, not within 2.0 % of 1.08 V}

test leg_study-signs {a delay of 0, a pin charge the wrong way and leakage back into the supply fail} -body {
    set good [sim::read_log [case tt.out]]
    lmap {pattern replacement} {
        {^delay_rise_10f .*$} {delay_rise_10f = 0}
        {^pin_a_on_rise = .*$} {pin_a_on_rise = -1e-16}
        {^leakage_a0_on = .*$} {leakage_a0_on = -1e-12}
    } {
        set text [regsub -line $pattern $good $replacement]
        if {$text eq $good} {
            error "the pattern $pattern changes nothing"
        }
        catch {leg_study::reading $text edited typ_1p20V_25C} message
        set message
    }
} -result {{edited: delay_rise_10f is 0, not a time after the input's edge} {edited: pin_a_on_rise is -1e-16 F, so the pin's charge went the wrong way} {edited: leakage_a0_on is -1e-12 W, so the cell gives power back to the supply}}

test leg_study-energy {an energy of 0 or less after the load's C V^2 fails} -body {
    set cell [leg_study::candidate today [file join $root build]]
    set reading [reading_of tt]
    set readings {}
    foreach corner $leg_study::corners {
        dict set readings today $corner $reading
    }
    set kept [dict get [leg_study::rows [list $cell] $readings] today typ_1p20V_25C energy]
    dict set readings today slow_1p08V_125C energy 100f -1e-16
    list [format %.2f [expr {$kept * 1e15}]] [catch {leg_study::rows [list $cell] $readings} message] $message
} -result {25.27 1 {today at slow_1p08V_125C gives -1e-16 J at 100f after the load's C V^2, not an energy}}

# WORSE EDGE
test leg_study-worse-rise {a slower rise is the worse edge} -body {
    leg_study::worse 3.2e-10 3.1e-10
} -result {3.2e-10 rise}

test leg_study-worse-fall {a slower fall is the worse edge} -body {
    leg_study::worse 3.1e-10 3.2e-10
} -result {3.2e-10 fall}

test leg_study-worse-tie {rise wins a tie} -body {
    leg_study::worse 3.2e-10 3.2e-10
} -result {3.2e-10 rise}

# RATIOS
# Rows of one candidate and the three kit cells at tt and one load, as
# {name area delay}.
proc ratio_rows {entries} {
    set rows {}
    foreach {name area delay} $entries {
        dict set rows $name typ_1p20V_25C [dict create area $area delay [dict create 100f [list $delay rise]]]
    }
    return $rows
}

test leg_study-ratio {delay times area over each kit cell's, at the same load and corner} -body {
    set rows [leg_study::ratios [ratio_rows {
        today 27.216 400e-12 sg13g2_ebufn_2 18.144 350e-12 sg13g2_ebufn_4 27.216 200e-12 sg13g2_ebufn_8 45.36 160e-12
    }]]
    lmap kit $leg_study::kit_cells {format %.4f [dict get $rows today typ_1p20V_25C ratio $kit 100f]}
} -result {1.7143 2.0000 1.5000}

test leg_study-ratio-no-kit {a kit cell with no row at the corner fails} -body {
    leg_study::ratios [ratio_rows {today 27.216 400e-12 sg13g2_ebufn_2 18.144 350e-12 sg13g2_ebufn_4 27.216 200e-12}]
} -returnCodes error -result {no row of sg13g2_ebufn_8 at typ_1p20V_25C to hold today against}

# CELLS
test leg_study-no-netlist {a build folder without the extracted leg fails before any run} -body {
    set out [run_folder no_netlist]
    list [catch {leg_study::run [list early [case no_netlist]] $out 1} message] $message \
        [glob -nocomplain -directory $out *]
} -match glob -result {1 {early has no extracted netlist */tests/cases/leg_study_no_netlist/extracted/shd_tbuf_leg.spice} {}}

test leg_study-no-lef {a build folder without the leg's LEF fails} -body {
    leg_study::candidate early [case no_lef]
} -returnCodes error -match glob -result {early has no LEF */tests/cases/leg_study_no_lef/lef/shd_tbuf_leg.lef}

test leg_study-wrong-ports {a leg with other ports fails} -body {
    leg_study::ports [dict create name wrong subcircuit shd_tbuf_leg netlist [case wrong_ports.spice] enable EN on 1]
} -returnCodes error -match glob -result {*leg_study_wrong_ports.spice has shd_tbuf_leg with ports 'A ENB Z VDD VSS', not A, EN, Z, VDD, VSS}

test leg_study-kit-name {a candidate named as a kit cell fails} -body {
    leg_study::run [list sg13g2_ebufn_4 [file join $root build]] [run_folder kit_name] 1
} -returnCodes error -result {'sg13g2_ebufn_4' is the name of a kit cell}

test leg_study-extract-fails {a kit extraction that fails stops the study} -body {
    stand_in signoff "echo 'no such cell'\nexit 1\n"
    try {
        leg_study::extract_kit [run_folder extract] 1
    } finally {
        restore
    }
} -returnCodes error -match glob -result {signoff extract signoff/shd.toml sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8 --to * failed: no such cell}

# COMMAND
test leg_study-arguments {names, folders and the job count are read} -body {
    leg_study::arguments {--folder out today=build --jobs 2 stacked=build/leg_stacked}
} -result {folder out jobs 2 candidates {today build stacked build/leg_stacked}}

test leg_study-arguments-bad {no folder, a bad job count, a name twice and a bare word fail} -body {
    lmap arguments {
        {today=build}
        {--folder out --jobs 0 today=build}
        {--folder out today=build today=other}
        {--folder out build}
        {--folder out}
    } {
        catch {leg_study::arguments $arguments} message
        set message
    }
} -result {{--folder is needed} {--jobs '0' is not a count of one or more} {the name 'today' is given twice} {'build' is not NAME=BUILD_FOLDER} {no candidate given}}

# WHOLE RUNS ON STAND-INS
test leg_study-run-tables {with every cell reading alike the ratios are the area ratios} -body {
    fake_signoff
    fake_ngspice tt ss
    set out [run_folder run_good]
    try {
        set lines [leg_study::run [list today [file join $root build]] $out 2]
    } finally {
        restore
    }
    set csv [split [string trim [sim::read_log [file join $out leg_study.csv]]] \n]
    set header [split [lindex $csv 1] ,]
    set today [split [lindex $csv 2] ,]
    list [llength $csv] [file isfile [file join $out leg_study.md]] \
        [lmap column {ratio_ebufn_2_100f ratio_ebufn_4_100f ratio_ebufn_8_100f} {lindex $today [lsearch -exact $header $column]}] \
        [lindex $lines end]
} -result {10 1 {1.5000 1.0000 0.6000} {| today | slow_1p08V_125C | 0.25 pF | 1.50 | 1.00 | 0.60 |}}

test leg_study-run-garbled {a garbled figure in every run names each and writes no table} -body {
    fake_signoff
    fake_ngspice garbled ss
    set out [run_folder run_garbled]
    try {
        list [catch {leg_study::run [list today [file join $root build]] $out 2} message] \
            [lindex [split $message \n] 0] [llength [split $message \n]] \
            [file exists [file join $out leg_study.csv]] [file exists [file join $out leg_study.md]]
    } finally {
        restore
    }
} -result {1 {4 of 8 runs failed} 5 0 0}

# REAL DECKS
# The deck on a leg whose Z never moves: ngspice finds no edge and the run fails.
test leg_study-no-edge {a deck that finds no edge fails} -body {
    set cell [dict create name stuck subcircuit shd_tbuf_leg netlist [case stuck.spice] enable EN on 1]
    set folder [run_folder stuck]
    sim::prepare $folder [sim::deck [leg_study::deck $cell typ_1p20V_25C {} {10f 10e-15}] tt 25 [list [case stuck.spice]] 1.2]
    set result [sim::run_all [dict create stuck $folder] 1 0]
    leg_study::reading [sim::read_log [file join $folder run.out]] stuck typ_1p20V_25C {10f 10e-15}
} -returnCodes error -result {stuck: ngspice reported 8 errors, the first 'Error: measure  delay_rise_10f  trig(TARG) : out of interval'}

# The deck on today's extracted leg at tt, with the input ramp of the
# Liberty's 0.1 ns slew row, 0.1 / 0.6 ns from rail to rail, into 0.25 pF.
# Each edge lies within 10 % of the committed table entry.
test leg_study-against-liberty {today's leg at tt agrees with the committed Liberty within 10 %} -body {
    set cell [leg_study::candidate today [file join $root build]]
    set point [dict get $char::corners typ_1p20V_25C]
    set folder [run_folder liberty]
    set deck [leg_study::deck $cell typ_1p20V_25C [expr {0.1e-9 / 0.6}] {250f 250e-15}]
    sim::prepare $folder [sim::deck $deck [dict get $point process] [dict get $point temperature] \
        [list [dict get $cell netlist]] [dict get $point supply]]
    sim::run_all [dict create liberty $folder] 1 0
    set reading [leg_study::reading [sim::read_log [file join $folder run.out]] liberty typ_1p20V_25C {250f 250e-15}]

    set library [liberty::read_file [file join $root lib shd_typ_1p20V_25C.lib]]
    set timing {}
    foreach group [liberty::children [liberty::pin [liberty::cell $library shd_tbuf_leg] Z] timing] {
        if {[liberty::attribute $group related_pin] eq "A"} {
            lappend timing $group
        }
    }
    if {[llength $timing] != 1} {
        error "the Liberty has [llength $timing] arcs from A to Z"
    }
    set misses {}
    foreach {edge table} {rise cell_rise fall cell_fall} {
        set group [lindex [liberty::children [lindex $timing 0] $table] 0]
        set row [lsearch -exact -real [liberty::index $group 1 $library] 0.1]
        set column [lsearch -exact -real [liberty::index $group 2 $library] 0.25]
        if {$row < 0 || $column < 0} {
            error "the $table table has no entry at 0.1 ns and 0.25 pF"
        }
        set expected [expr {[lindex [liberty::rows $group] $row $column] * 1e-9}]
        set measured [dict get $reading edges 250f delay_$edge]
        if {abs($measured / $expected - 1) > 0.1} {
            lappend misses [format "%s %.1f ps against %.1f ps" $edge [expr {$measured * 1e12}] [expr {$expected * 1e12}]]
        }
    }
    set misses
} -result {}

cleanupTests
