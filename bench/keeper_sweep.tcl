set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]
set deck [file join $root bench keeper_contention.sp]
set out [file join $root build keeper_sweep]
set corners {tt ss ff sf fs}
set temperatures {-40 27 125}

proc fail {message} {
    puts stderr "keeper_sweep: $message"
    exit 1
}

# DECKS
set handle [open $deck r]
set text [read $handle]
close $handle

file delete -force $out
set runs {}
foreach corner $corners {
    foreach temperature $temperatures {
        set point ${corner}_$temperature
        set folder [file join $out $point]
        if {[catch {sim::prepare $folder [sim::deck $text $corner $temperature]} message]} {
            fail $message
        }
        dict set runs $point $folder
    }
}
set points [dict keys $runs]

# RUNS
if {[catch {sim::run_all $runs} results]} {
    fail $results
}

# FIGURES
# Every point must give the figures of the first good point and no others.
set names {}
set reference {}
set table {}
set failures {}
foreach point $points {
    if {[catch {sim::figures [dict get $results $point] $names} figures]} {
        lappend failures "$point: $figures"
        continue
    }
    if {$reference eq {}} {
        set names [dict keys $figures]
        set reference $point
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            lappend failures "$point: figure $name is not given at $reference"
        }
    }
    dict set table $point $figures
}
if {[llength $failures] > 0} {
    fail [join $failures "\nkeeper_sweep: "]
}

set handle [open [file join $out points.csv] w]
puts $handle [join [concat point $names] ,]
foreach point $points {
    set row [list $point]
    foreach name $names {
        lappend row [dict get $table $point $name]
    }
    puts $handle [join $row ,]
}
close $handle
puts "keeper_sweep: [llength $points] points, [llength $names] figures each, in build/keeper_sweep/points.csv"
