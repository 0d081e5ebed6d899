package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root char datasheet.tcl]
set config [file join $root configs default.tcl]
source $script
set run_count 0

# The pages of the characterisation run need build/lib, which `make char`
# writes. Without it that one case is skipped, and tests/all.tcl counts the
# skip as a failure.
testConstraint buildLib [file isdirectory [file join $root build lib]]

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

# A copy of the committed Liberty files, with the typical one replaced where a
# case names another.
proc libraries {{typical {}}} {
    set libdir [folder lib]
    foreach path [glob -directory [file join $::root lib] shd_*.lib] {
        file copy $path $libdir
    }
    if {$typical ne {}} {
        file copy -force $typical [file join $libdir shd_typ_1p20V_25C.lib]
    }
    return $libdir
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
                return [list [datasheet::table $timing $kind] [dict get $library header]]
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

test datasheet-off-grid {our tables are read at grid points only} -body {
    set library [liberty::read_file [file join $root lib shd_typ_1p20V_25C.lib]]
    set pin [liberty::pin [liberty::cell $library shd_mux2] X]
    set timing [lindex [liberty::children $pin timing] 0]
    datasheet::value grid [datasheet::table $timing cell_rise] $library 0.1 0.03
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

test datasheet-kit-condition {the kit's arc under the same condition, else its arc with none} -body {
    set kit {
        {S X combinational (!A0*A1)} {} {S X combinational none} {} {S X combinational (A0*!A1)} {}
        {A0 X combinational none} {}
    }
    list [datasheet::kit_arc $kit S A0&!A1] [datasheet::kit_arc $kit A0 !A1&!S]
} -result {{S X combinational (A0*!A1)} {A0 X combinational none}}

# FAILURES
test datasheet-no-liberty {a missing Liberty file fails} -body {
    write [folder empty] [file join $root lef]
} -returnCodes error -match glob -result {no Liberty file */shd_typ_1p20V_25C.lib}

test datasheet-garbled-liberty {a truncated Liberty file fails and writes no page} -body {
    set libdir [libraries [file join $cases datasheet_typ_truncated.lib]]
    set outdir [file join [folder pages] out]
    list [catch {datasheet::main $config $libdir [file join $root lef] $outdir} message] $message [file exists $outdir]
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

# PAGES
test datasheet-build-pages {the pages of build/lib hold shd_tbuf3's arcs beside sg13g2_ebufn_2's} -constraints buildLib -body {
    set page [read_file [file join [write [file join $root build lib] [file join $root build lef]] shd_tbuf3.md]]
    list [regexp {\n\| A \| Z \| combinational \| `EN\[0\]&EN\[1\]&EN\[2\]` \|( [0-9.]+ \|){6}\n} $page] \
        [regexp {## Beside sg13g2_ebufn_2\n.*\n\| A \| Z \| combinational \| always \|( [0-9.]+ \|){6}\n} $page] \
        [regexp -all {\n\| A \| Z \| `[^`]+` \| always \|( [0-9.]+ \|){6}} $page]
} -result {1 1 7}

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
