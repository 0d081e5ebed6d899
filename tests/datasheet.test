package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root char datasheet.tcl]
set config [file join $root configs default.tcl]
source $script
set run_count 0

proc folder {name} {
    return [makeDirectory datasheet.$name.[incr ::run_count]]
}

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the committed Liberty files, with a corner's file replaced by each
# case named.
proc libraries {args} {
    set libdir [folder lib]
    foreach path [glob -directory [file join $::root lib] shd_*.lib] {
        file copy $path $libdir
    }
    foreach {corner case} $args {
        file copy -force $case [file join $libdir shd_$corner.lib]
    }
    return $libdir
}

# The result of a run on a case: whether it failed, its message and whether
# the output folder was made.
proc run_case {libdir} {
    set outdir [file join [folder pages] out]
    set code [catch {datasheet::main $::config $libdir [file join $::root lef] $outdir} message]
    return [list $code $message [file exists $outdir]]
}

proc write {libdir lefdir {kit ihp-sg13g2}} {
    set outdir [file join [folder pages] out]
    datasheet::main $::config $libdir $lefdir $outdir $kit
    return $outdir
}

# A kit cell's table at the typical corner.
proc kit_table {cell timing_pin kind} {
    set library [datasheet::kit_library ihp-sg13g2 typ_1p20V_25C]
    set group [datasheet::kit_cell $library $cell]
    foreach pin [liberty::pins $group] {
        foreach timing [liberty::children $pin timing] {
            if {[liberty::attribute $timing related_pin] eq $timing_pin} {
                return [list [datasheet::table $timing $kind "the arc from $timing_pin"] [dict get $library header]]
            }
        }
    }
    error "no arc from $timing_pin in $cell"
}

# INTERPOLATION
# Rows run along the slew and columns along the load, with steps of unequal
# size, so that a swapped axis gives other figures.
set slews {0.5 1}
set loads {1 2 4}
set rows {{10 20 40} {30 70 150}}

test datasheet-grid-point {a grid point gives the table's own entry} -body {
    list [datasheet::interpolate $slews $loads $rows 1 2] [datasheet::interpolate $slews $loads $rows 0.5 4]
} -result {70 40}

test datasheet-halfway {halfway along each axis and along both} -body {
    list [datasheet::interpolate $slews $loads $rows 0.75 1] [datasheet::interpolate $slews $loads $rows 0.5 3] \
        [datasheet::interpolate $slews $loads $rows 0.75 3]
} -result {20.0 30.0 70.0}

test datasheet-slew-only {a table over slew alone is read along its one row} -body {
    datasheet::interpolate {0.5 1} {} {{10 50}} 0.75 {}
} -result 30.0

test datasheet-kit-past-last {a load just past the kit table's last index fails} -body {
    lassign [kit_table sg13g2_ebufn_2 A cell_rise] table header
    datasheet::value kit $table $header 0.1 0.6045
} -returnCodes error -result {the load 0.6045 lies outside the table's index 0.0054993 to 0.604499}

test datasheet-kit-last {the kit table's last index itself is read} -body {
    lassign [kit_table sg13g2_ebufn_2 A cell_rise] table header
    datasheet::value kit $table $header 2.5074 0.604499
} -result 2.11741

# The kit's mux2 has three arcs from S, two under a condition and one under
# none, and its worst rise is taken over all three.
test datasheet-kit-worst {the kit's delay from an input is its worst over all arcs from it} -body {
    set library [datasheet::kit_library ihp-sg13g2 typ_1p20V_25C]
    set cell [datasheet::kit_cell $library sg13g2_mux2_1]
    set header [dict get $library header]
    set rises {}
    foreach timing [liberty::children [liberty::pin $cell X] timing] {
        if {[liberty::attribute $timing related_pin] eq "S"} {
            lappend rises [datasheet::value kit [datasheet::table $timing cell_rise "the arc from S"] $header 0.1 0.02]
        }
    }
    set delays [datasheet::kit_delays $cell $header S 0.1 0.02]
    list [llength $rises] [expr {[dict get $delays S rise] == [tcl::mathfunc::max {*}$rises]}] \
        [expr {[tcl::mathfunc::min {*}$rises] < [tcl::mathfunc::max {*}$rises]}]
} -result {3 1 1}

test datasheet-kit-no-arc {a like input without an arc in the kit cell fails} -body {
    set library [datasheet::kit_library ihp-sg13g2 typ_1p20V_25C]
    datasheet::kit_delays [datasheet::kit_cell $library sg13g2_ebufn_2] [dict get $library header] {A B} 0.1 0.25
} -returnCodes error -result {no combinational arc from B}

test datasheet-off-grid {our tables are read at grid points only} -body {
    set library [liberty::read_file [file join $root lib shd_typ_1p20V_25C.lib]]
    set pin [liberty::pin [liberty::cell $library shd_mux2] X]
    set timing [lindex [liberty::children $pin timing] 0]
    datasheet::value grid [datasheet::table $timing cell_rise "the first arc"] $library 0.1 0.03
} -returnCodes error -result {slew 0.1 and load 0.03 are not a grid point of table cell_rise}

# FIGURES
test datasheet-figure {three significant digits without exponent, and drawn sizes to the nm} -body {
    list [datasheet::figure [expr {0.14465 * 1000}]] [datasheet::figure 70242] [datasheet::figure 0.0058687] \
        [datasheet::figure 3.6288 drawn] [datasheet::figure 25.440 drawn]
} -result {145 70200 0.00587 3.629 25.44}

test datasheet-least-first {the least and greatest state, the least given first} -body {
    datasheet::extremes {!A 22.3 A 1345}
} -result {!A 22.3 A 1345}

test datasheet-greatest-first {the least and greatest state, the greatest given first} -body {
    datasheet::extremes {!A 1345 A 22.3}
} -result {A 22.3 !A 1345}

# WORST
# Two conditions of the pair A to Z, the worst of some figures under the first
# and of the others under the second. The second test gives them in the other
# order, and the disable arc's slower edge moves from rise to fall.
set first_condition {cell_rise 0.3 cell_fall 0.1 rise_transition 0.2 fall_transition 0.05}
set second_condition {cell_rise 0.2 cell_fall 0.4 rise_transition 0.1 fall_transition 0.06}
set enable_arc {cell_rise 0.5 cell_fall 0.6 rise_transition 0.7 fall_transition 0.8}
set worst_rows [list \
    {A Z} {delay_rise 0.3 delay_fall 0.4 slew_rise 0.2 slew_fall 0.06 energy 0.05 disable none} \
    {EN Z} {delay_rise 0.5 delay_fall 0.6 slew_rise 0.7 slew_fall 0.8 energy 0.01 disable 0.09}]

test datasheet-worst-first {each figure is the worst over the pair's conditions, conditions in one order} -body {
    datasheet::pairs [list \
        {A Z combinational EN} $first_condition {A Z combinational !EN} $second_condition \
        {EN Z three_state_disable none} {cell_rise 0.09 cell_fall 0.07} \
        {EN Z three_state_enable none} $enable_arc] \
        {{A Z EN} 0.05 {A Z !EN} 0.02 {EN Z none} 0.01}
} -result $worst_rows

test datasheet-worst-last {each figure is the worst over the pair's conditions, conditions in the other order} -body {
    datasheet::pairs [list \
        {A Z combinational !EN} $second_condition {A Z combinational EN} $first_condition \
        {EN Z three_state_disable none} {cell_rise 0.07 cell_fall 0.09} \
        {EN Z three_state_enable none} $enable_arc] \
        {{A Z !EN} 0.02 {A Z EN} 0.05 {EN Z none} 0.01}
} -result $worst_rows

test datasheet-arc-no-energy {an arc whose condition has no energy fails} -body {
    datasheet::pairs [list {A Z combinational EN} $first_condition {A Z combinational !EN} $second_condition] \
        {{A Z EN} 0.05}
} -returnCodes error -result {the arc A to Z when !EN has no energy}

test datasheet-energy-no-arc {an energy under no arc's condition fails} -body {
    datasheet::pairs [list {A Z combinational EN} $first_condition] {{A Z EN} 0.05 {A Z !EN} 0.02}
} -returnCodes error -result {the energy of A to Z when !EN belongs to no arc}

test datasheet-disable-alone {a pair with a disable arc and no other fails} -body {
    datasheet::pairs {{EN Z three_state_disable none} {cell_rise 0.09 cell_fall 0.07}} {}
} -returnCodes error -result {the pair EN to Z has a disable arc and no other}

# LIMIT
proc lines {count} {
    return [string repeat "line\n" $count]
}

test datasheet-limit-at {a page of exactly 60 lines passes} -body {
    datasheet::check_length shd_page [lines 60]
} -result 60

test datasheet-limit-past {a page of 61 lines fails with its count} -body {
    datasheet::check_length shd_page [lines 61]
} -returnCodes error -result {shd_page.md runs to 61 lines, past the 60 that a page may hold}

test datasheet-limit-unended {a last line without its newline counts} -body {
    datasheet::check_length shd_page "[lines 60]line"
} -returnCodes error -result {shd_page.md runs to 61 lines, past the 60 that a page may hold}

test datasheet-committed-pages {every committed page is within the limit} -body {
    set over {}
    foreach path [lsort [glob -directory [file join $root doc datasheets] *.md]] {
        if {[catch {datasheet::check_length [file rootname [file tail $path]] [read_file $path]} message]} {
            lappend over $message
        }
    }
    set over
} -result {}

# The writer with the limit one below shd_tbuf3's committed length. shd_tbuf3
# is the first page past it, so the run stops there and writes nothing.
set tbuf3_length [datasheet::check_length shd_tbuf3 [read_file [file join $root doc datasheets shd_tbuf3.md]]]

test datasheet-limit-writer {a page one line past the limit stops the writer before any page is written} -setup {
    set kept_limit $datasheet::line_limit
    set datasheet::line_limit [expr {$tbuf3_length - 1}]
} -body {
    run_case [file join $root lib]
} -cleanup {
    set datasheet::line_limit $kept_limit
} -result [list 1 "shd_tbuf3.md runs to $tbuf3_length lines, past the [expr {$tbuf3_length - 1}] that a page may hold" 0]

# FAILURES
test datasheet-no-liberty {a missing Liberty file fails} -body {
    write [folder empty] [file join $root lef]
} -returnCodes error -match glob -result {no Liberty file */shd_typ_1p20V_25C.lib}

test datasheet-garbled-liberty {a truncated Liberty file fails and writes no page} -body {
    run_case [libraries typ_1p20V_25C [file join $cases datasheet_typ_truncated.lib]]
} -match glob -result {1 {*shd_typ_1p20V_25C.lib ends inside a group*} 0}

test datasheet-no-lef {a missing LEF fails and writes no page} -body {
    set lefdir [folder lef]
    foreach path [glob -directory [file join $root lef] *.lef] {
        if {[file tail $path] ne "shd_mux2.lef"} {
            file copy $path $lefdir
        }
    }
    set outdir [file join [folder pages] out]
    list [catch {datasheet::main $config [file join $root lib] $lefdir $outdir} message] $message [file exists $outdir]
} -match glob -result {1 {no LEF */shd_mux2.lef} 0}

test datasheet-no-kit {a kit that is not under PDK_ROOT fails with exit 1} -body {
    set outdir [file join [folder pages] out]
    set code [catch {exec [info nameofexecutable] $script $config [file join $root lib] [file join $root lef] \
        $outdir nokit 2>@1} output options]
    list $code [lindex [dict get $options -errorcode] end] $output [file exists $outdir]
} -match glob -result {1 1 {datasheet: there is no kit nokit in *} 0}

# MISSING FIGURES
# Cuts of the committed Liberty files down to shd_tbuf_leg, each lacking or
# garbling one figure that the page prints. The other corners are the
# committed files, and only cells of the typical file get a page.
test datasheet-leg-cut {the whole cut gives the committed page of shd_tbuf_leg alone} -body {
    set outdir [write [libraries typ_1p20V_25C [file join $cases datasheet_leg_typ.lib]] [file join $root lef]]
    list [lmap path [glob -directory $outdir *] {file tail $path}] \
        [expr {[read_file [file join $outdir shd_tbuf_leg.md]] eq [read_file [file join $root doc datasheets shd_tbuf_leg.md]]}]
} -result {shd_tbuf_leg.md 1}

test datasheet-no-fall-energy {an energy without its fall table fails and writes no page} -body {
    run_case [libraries typ_1p20V_25C [file join $cases datasheet_leg_typ_no_fall_energy.lib]]
} -result {1 {shd_tbuf_leg at typ_1p20V_25C: the energy of A to Z when EN has no fall_power table} 0}

test datasheet-no-leakage {a corner without the cell's cell_leakage_power fails and writes no page} -body {
    run_case [libraries typ_1p20V_25C [file join $cases datasheet_leg_typ.lib] \
        slow_1p08V_125C [file join $cases datasheet_leg_slow_no_leakage.lib]]
} -result {1 {shd_tbuf_leg at slow_1p08V_125C: the Liberty gives no cell_leakage_power} 0}

test datasheet-no-capacitance {a three-state output without its capacitance fails and writes no page} -body {
    run_case [libraries typ_1p20V_25C [file join $cases datasheet_leg_typ_no_capacitance.lib]]
} -result {1 {shd_tbuf_leg at typ_1p20V_25C: pin Z has no capacitance} 0}

test datasheet-garbled-delay {a delay at the page's point that is not a number fails and writes no page} -body {
    run_case [libraries typ_1p20V_25C [file join $cases datasheet_leg_typ_garbled_delay.lib]]
} -result {1 {shd_tbuf_leg at typ_1p20V_25C: the combinational arc A to Z when EN, cell_rise: the table holds 'O.64772', not a number} 0}

# PAGES
test datasheet-other-folder {pages built from copies in other folders equal the committed ones and name no folder} -body {
    set base [folder elsewhere]
    set libdir [file join $base build two_legs lib]
    set lefdir [file join $base build two_legs lef]
    file mkdir $libdir $lefdir
    foreach path [glob -directory [file join $root lib] *.lib] {
        file copy $path $libdir
    }
    foreach path [glob -directory [file join $root lef] *.lef] {
        file copy $path $lefdir
    }
    set outdir [file join $base build two_legs datasheets]
    datasheet::main $config $libdir $lefdir $outdir
    set differing {}
    set naming_folders {}
    foreach path [lsort [glob -directory [file join $root doc datasheets] *.md]] {
        set name [file tail $path]
        set text [read_file [file join $outdir $name]]
        if {$text ne [read_file $path]} {
            lappend differing $name
        }
        if {[regexp {build/|lib/|lef/|datasheets/|PDK_ROOT/} $text] || [string first $base $text] >= 0} {
            lappend naming_folders $name
        }
    }
    list $differing $naming_folders
} -result {{} {}}

test datasheet-tbuf3-page {shd_tbuf3's page gives each pair's worst, its disable delays and one ratio table, in order} -body {
    set page [read_file [file join [write [file join $root lib] [file join $root lef]] shd_tbuf3.md]]
    list [regexp -all -line -inline {^## .*} $page] \
        [expr {[string first "| A | Z | typ_1p20V_25C | 675 | 790 | 804 | 806 | 122 | none |" $page] >= 0}] \
        [expr {[string first "| EN\[0\] | Z | typ_1p20V_25C | 674 | 797 | 803 | 806 | 37.8 | 129 |" $page] >= 0}] \
        [regexp -all -line {^\| A to Z delay (rise|fall) \|} $page] \
        [regexp -all -line {^\| Area \| 5.30 \| 5.30 \| 5.30 \|$} $page]
} -result {{{## Pins and size} {## Timing and energy} {## Leakage} {## Beside sg13g2_ebufn_2} {## Sources}} 1 1 2 1}

test datasheet-sources-once {each page names our Liberty files once, at its end, and a cell without a like cell has no ratio table} -body {
    set outdir [write [file join $root lib] [file join $root lef]]
    set counts {}
    foreach path [lsort [glob -directory $outdir *.md]] {
        set page [read_file $path]
        set last [lindex [split [string trimright $page \n] \n] end]
        lappend counts [file rootname [file tail $path]] \
            [regexp -all {shd_typ_1p20V_25C\.lib} $page] [regexp {shd_typ_1p20V_25C\.lib} $last] \
            [regexp -all {## Beside} $page]
    }
    set counts
} -result {shd_endcap 0 0 0 shd_mux2 1 1 1 shd_psens_f 1 1 0 shd_skinv_hi 1 1 0 shd_skinv_lo 1 1 0 shd_tbuf3 1 1 1 shd_tbuf_leg 1 1 1}

test datasheet-same-bytes {two runs give the same bytes} -body {
    set first [write [file join $root lib] [file join $root lef]]
    set second [write [file join $root lib] [file join $root lef]]
    set names [lmap path [lsort [glob -directory $first *.md]] {file tail $path}]
    set differing {}
    foreach name $names {
        if {[read_file [file join $first $name]] ne [read_file [file join $second $name]]} {
            lappend differing $name
        }
    }
    list $names $differing
} -result {{shd_endcap.md shd_mux2.md shd_psens_f.md shd_skinv_hi.md shd_skinv_lo.md shd_tbuf3.md shd_tbuf_leg.md} {}}

# PICTURES
# The page with the layout picture is the KLayout Python of char/picture.py,
# run on the klayout module of PYTHON_EXE as the template check is.
testConstraint buildGds [file isfile [file join $root build gds shd_mux2.gds]]
set layer_properties [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

test datasheet-picture {the layout picture is a PNG, and the page shows it under the title} -constraints buildGds -body {
    set outdir [makeDirectory datasheet.pictures]
    exec $::env(PYTHON_EXE) [file join $root char picture.py] [file join $root build gds shd_mux2.gds] \
        [file join $root doc datasheets shd_mux2.md] $layer_properties $outdir
    set channel [open [file join $outdir shd_mux2.png] rb]
    set magic [read $channel 4]
    close $channel
    set lines [split [read_file [file join $outdir shd_mux2.md]] \n]
    list [string range $magic 1 3] [lindex $lines 1] [lindex $lines 3]
} -result {PNG {# shd_mux2} {![Layout of shd_mux2](shd_mux2.png)}}

test datasheet-picture-missing-gds {a missing GDS fails and draws nothing} -body {
    set outdir [makeDirectory datasheet.pictures_missing]
    list [catch {exec $::env(PYTHON_EXE) [file join $root char picture.py] [file join $root build gds nowhere.gds] \
        [file join $root doc datasheets shd_mux2.md] $layer_properties $outdir 2>@1} message] \
        [string match {*picture: no GDS*nowhere.gds*} $message] [glob -nocomplain -directory $outdir *]
} -result {1 1 {}}

cleanupTests
