set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root bench keeper_contention.sp]
set out [file join $root build keeper_sweep]
set corners {tt ss ff sf fs}
set temperatures {-40 27 125}

proc fail {message} {
    puts stderr "keeper_sweep: $message"
    exit 1
}

# DECKS
# Only the corner and temperature lines change from the committed deck.
set handle [open $deck r]
set text [read $handle]
close $handle
foreach line {{.lib cornerMOSlv.lib mos_tt} {.temp 27}} {
    if {[string first $line $text] < 0} {
        fail "$deck has no line '$line'"
    }
}

file delete -force $out
set points {}
foreach corner $corners {
    foreach temperature $temperatures {
        set point ${corner}_$temperature
        set folder [file join $out $point]
        file mkdir $folder
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set copy [string map [list {.lib cornerMOSlv.lib mos_tt} ".lib cornerMOSlv.lib mos_$corner" \
            {.temp 27} ".temp $temperature"] $text]
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle $copy
        close $handle
        lappend points $point
    }
}

# RUNS
# nproc reads OMP_NUM_THREADS, so the job count is taken before it is set to 1.
set jobs [exec nproc]
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set queue $points
set running 0
set done {}

proc finished {point channel} {
    global running done
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    incr running -1
    dict set done $point $code
}

proc start_next {} {
    global queue running out
    while {$running < $::jobs && [llength $queue] > 0} {
        set queue [lassign $queue point]
        set folder [file join $out $point]
        set channel [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > run.out 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $point $channel]
        incr running
    }
}

start_next
while {[dict size $done] < [llength $points]} {
    vwait running
    start_next
}

# FIGURES
set names {}
set table {}
foreach point $points {
    if {[dict get $done $point] != 0} {
        fail "ngspice failed at $point, see [file join $out $point run.out]"
    }
    set handle [open [file join $out $point run.out] r]
    set log [read $handle]
    close $handle
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $log] {
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        fail "no figures at $point"
    }
    if {$names eq {}} {
        set names [dict keys $figures]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "figure $name missing at $point"
        }
    }
    dict set table $point $figures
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
