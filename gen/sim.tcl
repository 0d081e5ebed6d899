namespace eval sim {
    variable corners {tt ss ff sf fs}
    variable seed 1

    # Resistors stay at one section of cornerRES for a whole run, typical unless
    # a study asks for another, since the fifteen points are MOS corners and
    # temperatures.
    variable resistor_sections {res_typ res_bcs res_wcs}
    variable resistors res_typ

    variable running 0
    variable finished {}
    variable logs {}

    # Seconds from start to end of each run of the last run_all, so that a
    # caller can tell the machine time of a batch from its wall time.
    variable started {}
    variable seconds {}
}

# KIT AND TOOLS
proc sim::spiceinit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "sim: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        error "sim: no .spiceinit at $path"
    }
    return $path
}

# Tcl's auto_execok keeps its first answer for a name, so PATH is searched here
# on every call and a test may change it.
proc sim::tool {name} {
    set folders {}
    if {[info exists ::env(PATH)]} {
        set folders [split $::env(PATH) :]
    }
    foreach folder $folders {
        set path [file join $folder $name]
        if {$folder ne {} && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "sim: $name is not on PATH"
}

# nproc takes OMP_NUM_THREADS and OMP_THREAD_LIMIT as a cap, so it runs with
# both removed. Otherwise one run's thread setting would become the job count.
proc sim::jobs {} {
    set count [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    if {![string is integer -strict $count] || $count < 1} {
        error "sim: nproc gave '$count', not a count"
    }
    return $count
}

# DECKS

proc sim::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# A sample k of 1 or more asks for the corner's mismatch section and seed k.
# Without one, the deck has the corner's plain section and the fixed seed.
proc sim::header {corner temperature {includes {}} {supply 1.2} {sample {}}} {
    variable corners
    variable seed
    variable resistor_sections
    variable resistors
    if {$corner ni $corners} {
        error "sim: corner '$corner' is not one of $corners"
    }
    if {$resistors ni $resistor_sections} {
        error "sim: resistor section '$resistors' is not one of $resistor_sections"
    }
    if {![number $temperature]} {
        error "sim: temperature '$temperature' is not a number"
    }
    if {![number $supply] || $supply <= 0} {
        error "sim: supply '$supply' is not a positive number"
    }
    set section mos_$corner
    set resistor_section $resistors
    set deck_seed $seed
    if {$sample ne {}} {
        if {![regexp {^[1-9][0-9]*$} $sample]} {
            error "sim: sample '$sample' is not a whole number of 1 or more"
        }
        set section mos_${corner}_mismatch
        set resistor_section ${resistors}_mismatch
        set deck_seed $sample
    }

    set text ".lib cornerMOSlv.lib $section\n"
    append text ".lib cornerRES.lib $resistor_section\n"
    append text ".param vdd=$supply\n"
    append text ".temp $temperature\n"

    # The seed is fixed so that a deck that draws random numbers, the mismatch
    # sections among them, gives the same figures on every run.
    append text ".option seed=$deck_seed\n"

    # Each deck runs in its own folder, so netlists are included by full path.
    # ngspice ends the path at the first blank.
    foreach netlist $includes {
        set path [file normalize $netlist]
        if {![file isfile $path]} {
            error "sim: no netlist $path"
        }
        if {[regexp {\s} $path]} {
            error "sim: netlist path '$path' has a blank"
        }
        append text ".include $path\n"
    }
    return $text
}

# The header goes under the title line. A deck that sets its own corner,
# temperature or vdd would override the header without a word, so it is
# refused.
proc sim::deck {text corner temperature {includes {}} {supply 1.2} {sample {}}} {
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq {} || [string index [string trim $title] 0] eq "."} {
        error "sim: a deck starts with its title line, not '$title'"
    }

    foreach {pattern what} {
        {^[ \t]*\.lib[ \t].*cornerMOSlv}   "a corner"
        {^[ \t]*\.temp\M}                   "a temperature"
        {^[ \t]*\.param[ \t]+vdd[ \t]*=}    "a vdd"
    } {
        if {[regexp -nocase -line $pattern $text line]} {
            error "sim: deck '$title' sets $what of its own in '$line'"
        }
    }

    set header [header $corner $temperature $includes $supply $sample]
    return $title\n$header[join [lrange $lines 1 end] \n]
}

proc sim::prepare {folder text} {
    if {![regexp -nocase -line {^[ \t]*set[ \t]+num_threads[ \t]*=[ \t]*1[ \t]*$} $text]} {
        error "sim: deck for $folder does not set num_threads=1"
    }
    set init [spiceinit]

    set folder [file normalize $folder]
    foreach entry [glob -nocomplain -directory $folder -tails * .*] {
        if {$entry ni {. ..}} {
            error "sim: run folder $folder is not empty"
        }
    }
    file mkdir $folder
    file copy $init $folder

    set handle [open [file join $folder deck.sp] w]
    puts $handle $text
    close $handle
    return $folder
}

# RUNS

proc sim::start {name folder ngspice} {
    variable running
    variable finished
    variable logs
    variable started

    # env sets the folder and the two variables for this run alone. PDK is
    # read by the kit's .spiceinit.
    set command [list env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        $ngspice -b deck.sp 2>@1]
    if {[catch {open |$command r} channel]} {
        dict set finished $name "not started, $channel"
        return
    }
    dict set logs $name {}
    dict set started $name [clock milliseconds]
    fconfigure $channel -blocking 0
    fileevent $channel readable \
        [list [namespace current]::collect $name $folder $channel]
    incr running
}

proc sim::collect {name folder channel} {
    variable running
    variable finished
    variable logs
    variable started
    variable seconds

    if {[catch {read $channel} text]} {
        dict append logs $name "\nsim: reading ngspice output failed, $text\n"
        catch {close $channel}
        set code "output lost"
    } else {
        dict append logs $name $text
        if {![eof $channel]} {
            return
        }
        set code 0
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message options]} {
            set code [exit_code [dict get $options -errorcode] $message]
        }
    }

    set handle [open [file join $folder run.out] w]
    puts -nonewline $handle [dict get $logs $name]
    close $handle
    dict set seconds $name [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    dict set finished $name $code
    incr running -1
}

proc sim::exit_code {errorcode message} {
    switch -- [lindex $errorcode 0] {
        CHILDSTATUS -
        CHILDKILLED {
            return [lindex $errorcode 2]
        }
        default {
            return $message
        }
    }
}

# Runs every prepared folder of a dict of run names and folders, at most jobs
# at a time, and returns a dict of run names and results. A result holds
# folder and code, and figures only when ngspice exited with 0 and read is 1.
# A deck that measures in a loop prints each name many times, so its caller
# reads run.out itself with read 0.
proc sim::run_all {runs {jobs {}} {read 1}} {
    variable running
    variable finished
    variable logs
    variable started
    variable seconds

    if {[dict size $runs] == 0} {
        error "sim: no runs given"
    }
    if {$jobs eq {}} {
        set jobs [jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sim: job count '$jobs' is not a count of one or more"
    }
    spiceinit
    set ngspice [tool ngspice]

    set folders {}
    dict for {name folder} $runs {
        set folder [file normalize $folder]
        if {$folder in $folders} {
            error "sim: two runs share the folder $folder"
        }
        if {![file isfile [file join $folder deck.sp]]} {
            error "sim: no deck.sp in $folder"
        }
        if {[file exists [file join $folder run.out]]} {
            error "sim: $folder has been run already"
        }
        lappend folders $folder
        dict set runs $name $folder
    }

    # START AND COLLECT
    set running 0
    set finished {}
    set logs {}
    set started {}
    set seconds {}
    set queue [dict keys $runs]
    while {[dict size $finished] < [dict size $runs]} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name]
            start $name [dict get $runs $name] $ngspice
        }
        if {$running > 0} {
            vwait [namespace current]::running
        }
    }

    # FIGURES
    set results {}
    dict for {name folder} $runs {
        set code [dict get $finished $name]
        set result [dict create folder $folder code $code]
        if {$code eq "0" && $read} {
            set log [file join $folder run.out]
            set handle [open $log r]
            set text [read $handle]
            close $handle
            dict set result figures [read_figures $text $log]
        }
        dict set results $name $result
    }
    return $results
}

# Runs every folder and applies reader to each run's result, returning a dict
# of run names and what reader gave. Every run that failed or could not be
# read is named, each in reader's own words, before the error is raised.
proc sim::read_all {runs reader {jobs {}}} {
    if {[catch {run_all $runs $jobs} results]} {
        error "the runs in [file dirname [lindex [dict values $runs] 0]] could not be read, $results"
    }
    set readings {}
    set failures {}
    dict for {name folder} $runs {
        if {[catch {{*}$reader [dict get $results $name]} reading]} {
            lappend failures $reading
            continue
        }
        dict set readings $name $reading
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [dict size $runs] runs failed\n[join $failures \n]"
    }
    return $readings
}

proc sim::run {folder} {
    return [dict get [run_all [dict create run $folder] 1] run]
}

proc sim::simulate {folder text corner temperature {includes {}} {supply 1.2} {sample {}}} {
    prepare $folder [deck $text $corner $temperature $includes $supply $sample]
    return [run $folder]
}

# FIGURES
proc sim::read_log {path} {
    if {![file isfile $path]} {
        error "sim: no deck output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice goes on after a failed measure with whatever the name held before,
# so a post step treats a failure anywhere in the log as voiding every figure.
proc sim::failed_measures {text} {
    set failed {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*error:\s*measure\s+(\S+)} $text] {
        lappend failed $name
    }
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!} $text] {
        lappend failed $name
    }
    return [lsort -unique $failed]
}

# A post step reads the deck's output, run.log in SIGNOFF_DIR under signoff, or
# the log that its one argument names.
proc sim::post_log {name arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh bench/$name.tcl \[LOG\]"
        exit 2
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
        puts stderr "$name: no log given and SIGNOFF_DIR is not set"
        exit 2
    }
    return [file join $::env(SIGNOFF_DIR) run.log]
}

# The figures of a post step's log, none of them trusted if a measure failed.
proc sim::post_figures {text source} {
    set failed [failed_measures $text]
    if {[llength $failed] > 0} {
        error "sim: the measure [join $failed {, }] failed in $source"
    }
    return [read_figures $text $source]
}

# ngspice prints a measurement as "name = value targ= ... trig= ...", and an
# echo as "name = value". The value is the first word after the equals sign.
proc sim::read_figures {text {source output}} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+)[ \t]*=[ \t]*(\S*)} $text] {
        if {![number $value]} {
            error "sim: figure $name in $source is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            error "sim: figure $name is printed twice in $source"
        }
        dict set figures $name $value
    }
    return $figures
}

proc sim::figures {result {names {}}} {
    set folder [dict get $result folder]
    set log [file join $folder run.out]
    if {[dict get $result code] ne "0"} {
        error "sim: ngspice failed with [dict get $result code] in $folder, see $log"
    }

    set figures [dict get $result figures]
    if {[dict size $figures] == 0} {
        error "sim: no figures in $log"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "sim: no figure $name in $log"
        }
    }
    return $figures
}

# HAND CHECKS
# A hand figure agrees with a simulated one when their ratio lies in the band.
proc sim::ratio_within {hand simulated lowest highest what} {
    foreach value [list $hand $simulated] {
        if {![string is double -strict $value]} {
            error "sim: '$value' is not a number"
        }
    }
    if {$simulated <= 0} {
        error "sim: a simulated $what of $simulated cannot be compared"
    }
    set ratio [expr {$hand / $simulated}]
    return [expr {$ratio >= $lowest && $ratio <= $highest}]
}

# A check's run gives whether it agreed and its lines. The lines are printed,
# and a check that did not agree exits with 1 after saying why.
proc sim::finish_check {name result failure} {
    lassign $result agreed lines
    puts [join $lines \n]
    if {!$agreed} {
        puts stderr "$name: $failure"
        exit 1
    }
}

# COMMAND BENCHES
# Without a netlist a bench runs under signoff, which names the netlist and the
# folder. With one, it works in the folder given, or in build/NAME, emptied
# first. Returns {netlist folder}.
proc sim::bench_place {name netlist folder root} {
    if {$netlist eq {} && $folder ne {}} {
        error "--folder goes with a netlist; under signoff the folder is SIGNOFF_DIR"
    }
    if {$netlist eq {}} {
        foreach variable {SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($variable)] || $::env($variable) eq {}} {
                error "no netlist given and $variable is not set"
            }
        }
        return [list $::env(SIGNOFF_NETLIST) [file normalize $::env(SIGNOFF_DIR)]]
    }
    if {$folder eq {}} {
        set folder [file join $root build $name]
    }
    set folder [file normalize $folder]
    file delete -force $folder
    return [list $netlist $folder]
}
