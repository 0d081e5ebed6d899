package require tcltest 2.5
package require json
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen registry.tcl]

if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set; the template check runs on the klayout module of that Python"
}
set python $::env(PYTHON_EXE)
set checker [file join $root gen template_check.py]

set scratch [file join [tcltest::temporaryDirectory] template_gds]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the check and returns its status, stdout and stderr.
proc run_check {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec $::python $::checker {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [read_file $errors]]]
}

# Every expected pattern is reported and nothing else is.
proc compare {lines expected} {
    set problems {}
    foreach pattern $expected {
        if {[lsearch -glob $lines $pattern] < 0} {
            lappend problems "not reported: $pattern"
        }
    }
    foreach line $lines {
        set found 0
        foreach pattern $expected {
            if {[string match $pattern $line]} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems "unexpected: $line"
        }
    }
    return $problems
}

# CASES
# KLayout draws each case from the template figures, and one run of the check
# reads them all. Clean and violation cases report on stdout under their cell
# name, broken ones on stderr under their path.
set figures [write_file [file join $scratch figures.json] [config::template_figures $::template]]
exec $python [file join $root tests cases template_cases.py] $figures $scratch
set cases [json::json2dict [read_file [file join $scratch cases.json]]]

lassign [run_check $figures {*}[lmap entry $cases {dict get $entry gds}]] status stdout stderr
set reports [dict create]
foreach line [split $stdout \n] {
    if {[regexp {^(\S+): (.*)$} $line -> cell text]} {
        dict lappend reports $cell $text
    }
}
set failures [dict create]
foreach line [split $stderr \n] {
    if {[regexp {^(\S+): cannot check: (.*)$} $line -> path text]} {
        dict set failures $path $text
    }
}

proc outcome {entry} {
    set name [dict get $entry name]
    set gds [dict get $entry gds]
    if {[dict exists $::failures $gds]} {
        return [list broken [list [dict get $::failures $gds]]]
    }
    if {[dict exists $::reports $name]} {
        set lines [dict get $::reports $name]
        if {$lines eq {clean}} {
            return [list clean {}]
        }
        return [list violation $lines]
    }
    return [list unreported {}]
}

# LISTED MISSES
# A case the check does not catch yet stays in with its reason. It prints as a
# listed miss and does not fail, and it fails once caught, so that the list is
# mended.
proc listed_miss {entry outcome} {
    lassign $outcome kind lines
    set name [dict get $entry name]
    if {$kind eq [dict get $entry kind] && [compare $lines [dict get $entry expect]] eq {}} {
        return "$name is listed as a miss but is caught now; take it off the list"
    }
    puts "listed miss: $name: [dict get $entry miss]"
    return {}
}

foreach entry $cases {
    set name [dict get $entry name]
    set expect [dict get $entry expect]
    if {[dict get $entry miss] ne {}} {
        tcltest::test template-miss-$name "$name, a listed miss" -body {
            listed_miss $entry [outcome $entry]
        } -result {}
        continue
    }
    switch -- [dict get $entry kind] {
        clean {
            tcltest::test template-clean-$name "clean leaf variant $name passes" -body {
                outcome $entry
            } -result {clean {}}
        }
        violation {
            tcltest::test template-$name "$name is reported" -body {
                lassign [outcome $entry] kind lines
                list $kind [compare $lines $expect]
            } -result {violation {}}
        }
        broken {
            tcltest::test template-broken-$name "$name cannot be checked" -body {
                lassign [outcome $entry] kind lines
                list $kind [compare $lines $expect]
            } -result {broken {}}
        }
    }
}

tcltest::test template-run-status {the run over all cases exits 2, as some cannot be checked} -body {
    set status
} -result 2

# COMMAND LINE

set clean_gds [file join $scratch as_drawn.gds]
set violation_gds [file join $scratch vdd_rail_5nm_narrow.gds]

tcltest::test cli-clean {a clean leaf prints one line and exits 0} -body {
    run_check $figures $clean_gds
} -result {0 {as_drawn: clean} {}}

tcltest::test cli-violation {a violation prints with the cell name and rule, and exits 1} -body {
    run_check $figures $violation_gds
} -result {1 {vdd_rail_5nm_narrow: rail: VDD rail spans y 3.565..4.000, template 3.560..4.000} {}}

tcltest::test cli-violation-and-clean {a clean leaf after a failing one still prints, and the exit is 1} -body {
    lrange [run_check $figures $violation_gds $clean_gds] 0 1
} -result {1 {vdd_rail_5nm_narrow: rail: VDD rail spans y 3.565..4.000, template 3.560..4.000
as_drawn: clean}}

tcltest::test cli-missing-gds {a missing GDS exits 2 and the next leaf is still checked} -body {
    lrange [run_check $figures [file join $scratch no_such.gds] $clean_gds] 0 1
} -result {2 {as_drawn: clean}}

tcltest::test cli-garbled-gds {a truncated GDS exits 2 and says why} -body {
    run_check $figures [file join $scratch truncated_inside_record.gds]
} -match glob -result {2 {} {*truncated_inside_record.gds: cannot check: Unexpected end-of-file*}}

tcltest::test cli-missing-figures {a missing figures file exits 2} -body {
    lindex [run_check [file join $scratch no_figures.json] $clean_gds] 0
} -result 2

tcltest::test cli-garbled-figures {a figures file that is not JSON exits 2} -body {
    set text [config::template_figures $::template]
    set path [write_file [file join $scratch garbled_figures.json] [string range $text 0 40]]
    lindex [run_check $path $clean_gds] 0
} -result 2

tcltest::test cli-incomplete-figures {figures without the NWell rows exit 2 and name the first missing one} -body {
    set text [config::template_figures [dict remove $::template nwell]]
    set path [write_file [file join $scratch incomplete_figures.json] $text]
    run_check $path $clean_gds
} -match glob -result {2 {} {*as_drawn.gds: cannot check: template has no nwell.overhang}}

tcltest::test cli-figure-not-number {a figure given as text exits 2} -body {
    set path [write_file [file join $scratch text_figure.json] \
        [string map {{"height": 3.78} {"height": "3.78"}} [config::template_figures $::template]]]
    run_check $path $clean_gds
} -match glob -result {2 {} {*cannot check: template height is not a number: '3.78'}}

tcltest::test cli-figure-off-database-grid {a figure finer than the database unit exits 2} -body {
    set path [write_file [file join $scratch fine_figure.json] \
        [string map {{"rail_width": 0.44} {"rail_width": 0.4401}} [config::template_figures $::template]]]
    run_check $path $clean_gds
} -match glob -result {2 {} {*cannot check: template rail_width = 0.4401 is not a whole number of 0.001 um database units}}

tcltest::test cli-no-gds {no GDS argument exits 2} -body {
    lindex [run_check $figures] 0
} -result 2

# TEMPLATE FIGURES

tcltest::test figures-flat {nested template items are written with dotted names} -body {
    set figures_dict [json::json2dict [config::template_figures $::template]]
    list [dict get $figures_dict nwell.y0] [dict get $figures_dict site_width] \
        [dict exists $figures_dict pin_layer] [dict exists $figures_dict slice_plan.shd_tbuf3]
} -result {1.75 0.48 0 0}

# BUILT LEAVES
# A leaf the build has not written fails here rather than being skipped.

foreach cell [registry::drawn [config::load [file join $root configs default.tcl]]] {
    tcltest::test leaf-$cell "built $cell holds to the template" -body {
        set path [file join $root build gds $cell.gds]
        if {![file exists $path]} {
            error "build/gds/$cell.gds does not exist; the leaves must be built first"
        }
        run_check $figures $path
    } -result [list 0 "$cell: clean" {}]
}

file delete -force $scratch
tcltest::cleanupTests
