package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench driver_table.tcl]
set cases [file join $root tests cases]
set standin [file join $cases driver_table_standin.spice]
set run_count 0

proc case {name} {
    return [file join $::cases driver_table_$name]
}

# A folder left by an earlier run of the file is emptied first.
proc run_folder {name} {
    set name driver_table.$name.[incr ::run_count]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

proc output_file {} {
    return [file join [run_folder output] table.csv]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One deck of the stand-in, written and not yet run, as a dict of run names
# and folders.
proc one_run {name {code 1} {corner tt} {temperature 27}} {
    set folder [run_folder $name]
    sim::prepare $folder [sim::deck [driver_table::deck $code] $corner $temperature [list $::standin]]
    return [dict create $name $folder]
}

# STAND-IN NGSPICE
# A script named ngspice, first on PATH, prints a case output and exits with a
# code, so that the reading is tested on known text. The run folder whose name
# is given, if any, gets the second output and code.
proc fake_ngspice {output code {point {}} {point_output {}} {point_code 0}} {
    set folder [run_folder fake]
    set script "#!/bin/sh\n"
    if {$point ne {}} {
        append script "case \"\$(pwd -P)\" in\n  */$point) cat '$point_output'; exit $point_code ;;\nesac\n"
    }
    append script "cat '$output'\nexit $code\n"
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts -nonewline $handle $script
    close $handle
    file attributes $path -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $folder:$::env(PATH)
}

proc real_ngspice {} {
    if {[info exists ::saved_path]} {
        set ::env(PATH) $::saved_path
        unset ::saved_path
    }
}

# The message of a measurement of one run that must fail, with its folder
# written as RUN.
proc failure {runs} {
    if {![catch {driver_table::measure $runs 1} message]} {
        return "no failure, $message"
    }
    return [string map [list [lindex [dict values $runs] 0] RUN] $message]
}

# Rows of the whole table with a different pair of slews on every row, rise
# below fall, given in the reverse of the table's order.
proc sample_rows {} {
    set rows {}
    set index 0
    foreach entry [driver_table::points] {
        set name [driver_table::point {*}$entry]
        set rows [dict merge [dict create $name [list [expr {0.1 + 0.001 * $index}] \
            [expr {0.5 + 0.001 * $index}]]] $rows]
        incr index
    }
    return $rows
}

# DECK

test driver_table-deck-code-levels {each enable is its bit of the code} -body {
    lmap code {1 2 4 5 6 7} {
        lmap line [split [driver_table::deck $code] \n] {
            if {![regexp {^VEN\d EN\d 0 (\S+)$} $line -> level]} continue
            expr {$level eq "{vdd}"}
        }
    }
} -result {{1 0 0} {0 1 0} {0 0 1} {1 0 1} {0 1 1} {1 1 1}}

test driver_table-deck-code-range {codes 1 to 7 are written, others refused} -body {
    list [catch {driver_table::deck 0}] [catch {driver_table::deck 8}] [catch {driver_table::deck 3.0}] \
        [catch {driver_table::deck {}}] [catch {driver_table::deck 1}] [catch {driver_table::deck 7}]
} -result {1 1 1 1 0 0}

test driver_table-deck-load-and-ramp {Z carries 0.25 pF and A a 0.1 ns ramp} -body {
    set lines [split [driver_table::deck 7] \n]
    list [lsearch -inline $lines CLOAD*] [lsearch -inline $lines VA*] \
        [lsearch -inline $lines Xdut*]
} -result {{CLOAD Z VSS 0.25p} {VA A 0 PULSE(0 {vdd} 1n 0.1n 0.1n 6n 14n)} {Xdut A EN0 EN1 EN2 Z VDD VSS shd_tbuf3}}

# NETLIST

test driver_table-netlist-good {a shd_tbuf3 with its ports in order, on two lines, is taken} -body {
    driver_table::check_netlist $standin /runs
} -result {}

test driver_table-netlist-no-subcircuit {a netlist without shd_tbuf3 fails and names the run folder} -body {
    driver_table::check_netlist [case no_subcircuit.spice] /runs/driver_table
} -returnCodes error -match glob -result {*driver_table_no_subcircuit.spice has no subcircuit shd_tbuf3, nothing was run in /runs/driver_table}

test driver_table-netlist-ports-swapped {ports out of the schematic's order fail} -body {
    driver_table::check_netlist [case ports_swapped.spice] /runs/driver_table
} -returnCodes error -match glob -result {*ports 'A EN\[2\] EN\[1\] EN\[0\] Z VDD VSS', not 'A EN\[0\] EN\[1\] EN\[2\] Z VDD VSS', nothing was run in /runs/driver_table}

test driver_table-netlist-missing {a netlist that is not there fails} -body {
    driver_table::check_netlist [case no_such_netlist.spice] /runs/driver_table
} -returnCodes error -match glob -result {no netlist *no_such_netlist.spice, nothing was run in /runs/driver_table}

# READING RUNS
# The case outputs are ngspice's output of the table's deck, shortened. The
# good one is the extracted cell at sf, 27 C and code 1, where rise and fall
# differ by a quarter.

test driver_table-read-good {both slews of a run are read, rise first} -setup {
    set runs [one_run good]
    fake_ngspice [case good.out] 0
} -body {
    driver_table::measure $runs 1
} -cleanup {
    real_ngspice
} -result {good {0.710504 0.889694}}

test driver_table-read-missing-figure {an output without the fall slew fails, naming the run folder} -setup {
    set runs [one_run missing]
    fake_ngspice [case missing_fall.out] 0
} -body {
    failure $runs
} -cleanup {
    real_ngspice
} -result "1 of 1 runs failed\nsim: no figure fall_ns in RUN/run.out"

test driver_table-read-garbled {a garbled figure fails, naming the run folder} -setup {
    set runs [one_run garbled]
    fake_ngspice [case garbled.out] 0
} -body {
    failure $runs
} -cleanup {
    real_ngspice
} -match glob -result "*could not be read, sim: figure fall_ns in RUN/run.out is '0.88g694', not a number"

test driver_table-read-ngspice-failed {a run that exits with 1 fails, naming the run folder} -setup {
    set runs [one_run failed]
    fake_ngspice [case no_edge.out] 1
} -body {
    failure $runs
} -cleanup {
    real_ngspice
} -result "1 of 1 runs failed\nsim: ngspice failed with 1 in RUN, see RUN/run.out"

test driver_table-read-zero-slew {a slew of zero fails and one just above it is read} -body {
    set folder /runs/tt_27_c1
    list [catch {driver_table::slews [dict create folder $folder code 0 figures {rise_ns 0 fall_ns 0.5}]} message] \
        $message [driver_table::slews [dict create folder $folder code 0 figures {rise_ns 1e-6 fall_ns 0.5}]] \
        [catch {driver_table::slews [dict create folder $folder code 0 figures {rise_ns 0.5 fall_ns -0.5}]}]
} -result {1 {figure rise_ns in /runs/tt_27_c1 is 0, not a slew} {1e-6 0.5} 1}

# TABLE

test driver_table-csv-order {rows come out in the table's order whatever order they are given in} -body {
    set lines [split [driver_table::csv [sample_rows] /runs] \n]
    list [llength $lines] [lrange $lines 0 4] [lrange $lines 8 9] [lrange $lines end-1 end]
} -result [list 108 \
    {{# Generated by bench/driver_table.tcl from the extracted shd_tbuf3; do not edit.} corner,temp,code,rise_ns,fall_ns tt,-40,1,0.1000,0.5000 tt,-40,2,0.1010,0.5010 tt,-40,3,0.1020,0.5020} \
    {tt,-40,7,0.1060,0.5060 tt,27,1,0.1070,0.5070} \
    {fs,125,7,0.2040,0.6040 {}}]

test driver_table-csv-corner-order {corners follow tt ss ff sf fs and temperatures rise} -body {
    set seen {}
    foreach line [lrange [split [driver_table::csv [sample_rows] /runs] \n] 2 end-1] {
        lassign [split $line ,] corner temperature
        if {[lindex $seen end] ne "$corner $temperature"} {
            lappend seen "$corner $temperature"
        }
    }
    set seen
} -result {{tt -40} {tt 27} {tt 125} {ss -40} {ss 27} {ss 125} {ff -40} {ff 27} {ff 125} {sf -40} {sf 27} {sf 125} {fs -40} {fs 27} {fs 125}}

test driver_table-number-format {four significant digits, trailing zeros kept} -body {
    lmap value {0.24 1.26249 1.26251 0.0812349 0.99996 12.345 0.0001} {driver_table::slew_text $value}
} -result {0.2400 1.262 1.263 0.08123 1.000 12.35 0.0001000}

test driver_table-number-refused {zero, negative, infinite and garbled slews fail} -body {
    lmap value {0 -0.1 nan inf {} 0.8.1 0.8ns} {catch {driver_table::slew_text $value}}
} -result {1 1 1 1 1 1 1}

test driver_table-csv-missing-row {a table missing one row fails, naming that row's run folder} -body {
    driver_table::csv [dict remove [sample_rows] sf_125_c4] /runs/driver_table
} -returnCodes error -result {no row for sf, 125 C, code 4, from /runs/driver_table/sf_125_c4}

test driver_table-csv-extra-row {a row outside the table fails} -body {
    driver_table::csv [dict merge [sample_rows] {tt_85_c1 {0.5 0.5}}] /runs/driver_table
} -returnCodes error -result {row tt_85_c1 is not a point of the table, in /runs/driver_table}

test driver_table-csv-short-row {a row with one slew fails} -body {
    driver_table::csv [dict merge [sample_rows] {ff_27_c3 0.5}] /runs/driver_table
} -returnCodes error -result {row ff_27_c3 from /runs/driver_table/ff_27_c3 is '0.5', not a rise and a fall}

test driver_table-write-nothing-on-failure {a failed table leaves no CSV and no part file} -body {
    set output [output_file]
    list [catch {driver_table::write [dict remove [sample_rows] tt_-40_c1] /runs $output}] \
        [file exists $output] [file exists $output.part]
} -result {1 0 0}

# WHOLE RUNS
# The stand-in ngspice answers all 105 decks, so the command's whole path is
# run in about a second.

test driver_table-run-whole {105 runs give the full table, in a run folder emptied first} -setup {
    set folder [run_folder runs]
    close [open [file join $folder stale] w]
    set output [output_file]
    fake_ngspice [case good.out] 0
} -body {
    set count [driver_table::run $standin $output $folder 4]
    set lines [split [read_text $output] \n]
    list $count [llength $lines] [lindex $lines 2] [lindex $lines end-1] \
        [file exists [file join $folder stale]] [file exists $output.part] \
        [llength [glob -directory $folder -type d *]]
} -cleanup {
    real_ngspice
} -result {105 108 tt,-40,1,0.7105,0.8897 fs,125,7,0.7105,0.8897 0 0 105}

test driver_table-run-one-fails {one failed run among 105 names its folder and writes no CSV} -setup {
    set folder [run_folder runs]
    set output [output_file]
    fake_ngspice [case good.out] 0 ss_125_c5 [case no_edge.out] 1
} -body {
    list [catch {driver_table::run $standin $output $folder 4} message] \
        [string match "1 of 105 runs failed\nsim: ngspice failed with 1 in [file join $folder ss_125_c5], see*" $message] \
        [file exists $output] [file exists $output.part]
} -cleanup {
    real_ngspice
} -result {1 1 0 0}

test driver_table-run-no-subcircuit {a netlist without the cell runs nothing and writes no CSV} -body {
    set folder [run_folder runs]
    set output [output_file]
    list [catch {driver_table::run [case no_subcircuit.spice] $output $folder} message] $message \
        [glob -nocomplain -directory $folder *] [file exists $output]
} -match glob -result [list 1 "*has no subcircuit shd_tbuf3, nothing was run in *driver_table.runs.*" {} 0]

# HAND ESTIMATE

test driver_table-estimate-devices {the output devices grow by one unit of weight per code step} -body {
    lmap code {1 7} {
        lmap line [split [driver_table::current_deck $code] \n] {
            if {![string match XM* $line]} continue
            lrange $line 5 end
        }
    }
} -result {{{sg13_lv_pmos w=1.5u l=0.13u ng=2} {sg13_lv_nmos w=0.74u l=0.13u ng=1}} {{sg13_lv_pmos w=10.5u l=0.13u ng=14} {sg13_lv_nmos w=5.18u l=0.13u ng=7}}}

test driver_table-estimate-code-range {codes outside 1 to 7 are refused} -body {
    list [catch {driver_table::current_deck 0}] [catch {driver_table::current_deck 8}]
} -result {1 1}

test driver_table-estimate-zero-current {a current of zero fails, naming the run folder} -setup {
    set folder [run_folder estimate_zero]
    fake_ngspice [case current_zero.out] 0
} -body {
    catch {driver_table::estimate 1 tt 27 $folder} message
    string map [list $folder RUN] $message
} -cleanup {
    real_ngspice
} -result {figure idsat_p_ua in RUN is 0, not a current}

# sf has the faster PMOS and fs the faster NMOS, so the estimated rise and fall
# change places between them. Each slew times its current is 0.6 C VDD.
test driver_table-estimate-cross-corners {the estimate's edges follow their own devices} -body {
    set sf [driver_table::estimate 1 sf 27 [run_folder estimate_sf]]
    set fs [driver_table::estimate 1 fs 27 [run_folder estimate_fs]]
    set charge [expr {0.6 * 0.25e-12 * 1.2}]
    list [expr {[dict get $sf rise_ns] < [dict get $sf fall_ns]}] \
        [expr {[dict get $fs rise_ns] > [dict get $fs fall_ns]}] \
        [expr {abs([dict get $fs rise_ns] * 1e-9 * [dict get $fs idsat_p_ua] * 1e-6 / $charge - 1) < 1e-9}] \
        [expr {abs([dict get $sf fall_ns] * 1e-9 * [dict get $sf idsat_n_ua] * 1e-6 / $charge - 1) < 1e-9}]
} -result {1 1 1 1}

# REAL RUNS
# Two decks of the stand-in through ngspice. Its pull-up is a quarter of its
# pull-down, so a rise read as the fall shows at once. With EN[0] low its
# pull-down is off and the deck must stop with 1.

test driver_table-real-edges {the stand-in's slow rise and fast fall are read on their own edges} -body {
    set runs [dict merge [one_run real_on 3] [one_run real_off 6]]
    set results [sim::run_all $runs 2]
    lassign [driver_table::slews [dict get $results real_on]] rise fall
    list [expr {$rise > 2 * $fall}] [expr {$fall > 0.2 && $rise < 3}] \
        [dict get $results real_off code] \
        [catch {driver_table::slews [dict get $results real_off]} message] \
        [string match "sim: ngspice failed with 1 in [dict get $runs real_off], see*" $message]
} -result {1 1 1 1 1}

cleanupTests
