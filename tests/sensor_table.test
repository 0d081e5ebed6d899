package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sensor_table.tcl]
set cases [file join $root tests cases]
set standin [file join $cases sensor_standin.spice]
set senses [tables::read_senses [file join $root block rtl shd_flags.vh]]
set run_count 0

proc case {name} {
    return [file join $::cases sensor_table_$name]
}

# A folder left by an earlier run of the file is emptied first.
proc run_folder {name} {
    set name sensor_table.$name.[incr ::run_count]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The stand-in with one edit, written to the test directory. An edit that
# finds nothing to replace stops the test, since the netlist would stay good.
proc edited_standin {from to} {
    set text [read_text $::standin]
    if {[string first $from $text] < 0} {
        error "edit '$from' is not in the stand-in"
    }
    return [makeFile [string map [list $from $to] $text] sensor_table.edited.[incr ::run_count].spice]
}

# STAND-IN NGSPICE
# A script named ngspice, first on PATH, prints the case output of its run
# folder's corner and exits with 0. Each override is a folder name, an output
# and an exit code, taken before the corners.
proc fake_ngspice {{overrides {}}} {
    set folder [run_folder fake]
    set script "#!/bin/sh\ncase \"\$(pwd -P)\" in\n"
    foreach {name output code} $overrides {
        append script "  */$name) cat '$output'; exit $code ;;\n"
    }
    foreach corner $sim::corners {
        append script "  */${corner}_*) cat '[case $corner.out]'; exit 0 ;;\n"
    }
    append script "esac\necho \"no case output for \$(pwd -P)\"\nexit 3\n"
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

# The bench as signoff runs it, with no argument, and its exit code and output.
proc command {folder args} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_NETLIST) $::standin
    set ::env(SIGNOFF_DIR) $folder
    set command [list [info nameofexecutable] [file join $::root bench sensor_table.tcl] {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

# The lines of an output that carry " = ".
proc equals_lines {output} {
    return [lsearch -all -inline [split $output \n] "* = *"]
}

# Folder names within a run folder, with no files.
proc run_names {folder} {
    return [lsort [glob -nocomplain -directory $folder -tails -type d *]]
}

# NETLIST

test sensor_table-netlist-good {the stand-in holds all six cells with their ports in order} -body {
    sensor_table::check_netlist $standin /runs
} -result {}

test sensor_table-netlist-no-subcircuit {a netlist without shd_nsens_s fails and names it} -body {
    sensor_table::check_netlist [case no_nsens_s.spice] /runs/sensor_table
} -returnCodes error -match glob -result {*sensor_table_no_nsens_s.spice has no subcircuit shd_nsens_s, nothing was run in /runs/sensor_table}

test sensor_table-netlist-ports-swapped {a sensor with RST and its flag swapped fails} -body {
    sensor_table::check_netlist [edited_standin {.subckt shd_psens_s RST PS VDD VSS} {.subckt shd_psens_s PS RST VDD VSS}] /runs
} -returnCodes error -match glob -result {*has shd_psens_s with ports 'PS RST VDD VSS', not 'RST PS VDD VSS', nothing was run in /runs}

test sensor_table-netlist-missing {a netlist that is not there fails} -body {
    sensor_table::check_netlist [case no_such_netlist.spice] /runs
} -returnCodes error -match glob -result {no netlist *no_such_netlist.spice, nothing was run in /runs}

# signoff gives a netlist that includes the cells' files.
test sensor_table-netlist-included {cells in an included file are found, a missing include fails} -body {
    set good [makeFile ".include \"$standin\"\n" sensor_table.include_good.spice]
    set bad [makeFile ".include \"$standin\"\n.include no_such_cells.spice\n" sensor_table.include_bad.spice]
    list [sensor_table::check_netlist $good /runs] [catch {sensor_table::check_netlist $bad /runs} message] \
        [string match {*no_such_cells.spice, which is not there} $message]
} -result {{} 1 1}

# DECK

test sensor_table-deck-cells {the deck holds RST high, each sensor once, the switching point and both chains in order} -body {
    set lines [split [sensor_table::deck] \n]
    list [lsearch -inline $lines VRST*] [lsearch -all -inline -regexp $lines {^X.* shd_[pn]sens_[fs]$}] \
        [lsearch -inline $lines XSWITCH*] [lsearch -all -inline -regexp $lines {^X(FAST|SLOW)\d}]
} -result {{VRST RST 0 {vdd}} {{Xpsens_f RST PF VDD VSS shd_psens_f} {Xpsens_s RST PS VDD VSS shd_psens_s} {Xnsens_f RST NF VDD VSS shd_nsens_f} {Xnsens_s RST NS VDD VSS shd_nsens_s}} {XSWITCH SWITCH SWITCH VDD VSS shd_skinv_hi} {{XFAST1 FAST FAST1 VDD VSS shd_skinv_hi} {XFAST2 FAST1 FAST2 VDD VSS shd_skinv_lo} {XFAST3 FAST2 FAST3 VDD VSS shd_skinv_lo} {XSLOW1 SLOW SLOW1 VDD VSS shd_skinv_hi} {XSLOW2 SLOW1 SLOW2 VDD VSS shd_skinv_hi} {XSLOW3 SLOW2 SLOW3 VDD VSS shd_skinv_lo}}}

# READINGS

proc reading_of {changes} {
    set figures {switch 0.65 fast_trip 0.68 slow_trip 0.62 psens_f_node 0.67 psens_f_flag 1.19999
        psens_s_node 0.63 psens_s_flag 2e-7 nsens_f_node 0.675 nsens_f_flag 1.2 nsens_s_node 0.626 nsens_s_flag 0}
    return [sensor_table::reading [dict create folder /runs/tt_27C code 0 figures [dict merge $figures $changes]]]
}

test sensor_table-reading-good {a run's figures are read by sensor} -body {
    set reading [reading_of {}]
    list [dict get $reading switch] [dict get $reading trip] [dict get $reading shd_psens_f] [dict get $reading shd_nsens_s]
} -result {0.65 {fast 0.68 slow 0.62} {node 0.67 output 1.19999} {node 0.626 output 0}}

test sensor_table-reading-rails {a figure 10 mV past a rail is taken, 11 mV past fails} -body {
    list [catch {reading_of {psens_f_node 1.209}}] [catch {reading_of {psens_f_node -0.009}}] \
        [catch {reading_of {psens_f_node 1.211}} message] $message [catch {reading_of {slow_trip -0.011}}] \
        [catch {reading_of {switch 650}}]
} -result {0 0 1 {figure psens_f_node in /runs/tt_27C is 1.211, not a level between 0 and 1.2 V} 1 1}

test sensor_table-reading-missing {a run without one figure fails} -body {
    sensor_table::reading [dict create folder /runs/tt_27C code 0 figures {switch 0.65}]
} -returnCodes error -match glob -result {sim: no figure psens_f_node in /runs/tt_27C/run.out}

# TABLE

test sensor_table-margin-sign {the margin is positive on the side that gives the expected level} -body {
    lmap {node trip expected} {0.60 0.62 1 0.60 0.62 0 0.64 0.62 0 0.64 0.62 1} {
        format %+.3f [sensor_table::margin $node $trip $expected]
    }
} -result {+0.020 -0.020 +0.020 -0.020}

test sensor_table-level {a flag is 1 only above VDD/2} -body {
    lmap output {0 0.5999 0.6 0.6001 1.2} {sensor_table::level $output}
} -result {0 0 0 1 1}

test sensor_table-least {the least margin is found in either order} -body {
    list [sensor_table::least {0.008 -0.002 0.005}] [sensor_table::least {0.005 -0.002 0.008}] \
        [sensor_table::least {-0.002 0.008}] [sensor_table::least {0.008 -0.002}] [catch {sensor_table::least {}}]
} -result {-0.002 -0.002 -0.002 -0.002 1}

test sensor_table-line-equals {a report line that signoff would read as a figure fails} -body {
    list [sensor_table::line "miss tt_27C: PF reads 0, expected 1"] [catch {sensor_table::line "flag table = x"}]
} -result {{miss tt_27C: PF reads 0, expected 1} 1}

# SWEEPS
# The stand-in ngspice answers all fifteen decks with its corner's case, whose
# flags read as the corner expects. Every case has its own margins, so each
# sensor's least lies at one corner: psens_f at fs, the last, nsens_f at tt,
# the first.

test sensor_table-sweep-named {every point named, least margins and the flag table} -setup {
    set folder [run_folder sweep]
    fake_ngspice
} -body {
    set lines [sensor_table::run $standin $folder 0 4]
    set figures [sim::read_figures [join $lines \n]]
    set table [tables::read_flag_table [file join $folder flags.csv]]
    list $figures [expr {$table eq [tables::perfect_table $senses]}] [llength [run_names $folder]] \
        [lsearch -all -inline $lines miss*] [llength [lsearch -all -inline $lines {* named}]]
} -cleanup {
    real_ngspice
} -result {{named_m40C 5 named_27C 5 named_125C 5 named_all 15 psens_f_margin_mv 8.0 psens_s_margin_mv 8.0 nsens_f_margin_mv 5.0 nsens_s_margin_mv 5.0} 1 15 {} 15}

test sensor_table-sweep-lines {a sensor line gives its readings, signs and levels} -setup {
    set folder [run_folder sweep]
    fake_ngspice
} -body {
    set lines [sensor_table::run $standin $folder 0 4]
    list [lsearch -inline $lines {tt_m40C shd_psens_f *}] [lsearch -inline $lines {sf_125C shd_nsens_s *}] \
        [lsearch -inline $lines {fs_27C PF*}]
} -cleanup {
    real_ngspice
} -result {{tt_m40C shd_psens_f node 0.6700 switch 0.6500 difference +0.0200 trip 0.6800 margin +0.0100 PF 1 expected 1} {sf_125C shd_nsens_s node 0.6160 switch 0.6508 difference -0.0348 trip 0.6210 margin +0.0050 NS 1 expected 1} {fs_27C PF 1 PS 1 NF 0 NS 0 named}}

test sensor_table-sweep-one-miss {one flag wrong at ss_125C drops one count and is named} -setup {
    set folder [run_folder sweep]
    fake_ngspice [list ss_125C [case ss_ps_wrong.out] 0]
} -body {
    set lines [sensor_table::run $standin $folder 0 4]
    set figures [sim::read_figures [join $lines \n]]
    set csv [split [read_text [file join $folder flags.csv]] \n]
    list [dict get $figures named_125C] [dict get $figures named_27C] [dict get $figures named_all] \
        [dict get $figures psens_s_margin_mv] [lsearch -all -inline $lines miss*] \
        [lsearch -inline $lines {ss_125C PF*}] [lsearch -inline $csv ss,125,*]
} -cleanup {
    real_ngspice
} -result {4 5 14 -10.0 {{miss ss_125C: PS reads 0, expected 1}} {ss_125C PF 1 PS 0 NF 1 NS 1 missed} ss,125,1,0,1,1}

test sensor_table-sweep-drift {drift lines give node minus trip at tt over the three temperatures} -setup {
    set folder [run_folder sweep]
    fake_ngspice
} -body {
    lsearch -all -inline [sensor_table::run $standin $folder 1 4] drift*
} -cleanup {
    real_ngspice
} -result {{drift tt shd_psens_f node minus trip -0.0100 at -40 C, -0.0100 at 27 C, -0.0100 at 125 C, range 0.0000} {drift tt shd_psens_s node minus trip +0.0100 at -40 C, +0.0100 at 27 C, +0.0100 at 125 C, range 0.0000} {drift tt shd_nsens_f node minus trip -0.0050 at -40 C, -0.0050 at 27 C, -0.0050 at 125 C, range 0.0000} {drift tt shd_nsens_s node minus trip +0.0060 at -40 C, +0.0060 at 27 C, +0.0060 at 125 C, range 0.0000}}

# The sensor's own chain and the bench's copy have the same cells, so a flag
# on the other side of the copy's trip means the netlist's chain is not the
# one the bench copies. The flag still decides the point.
test sensor_table-sweep-note {a flag that disagrees with its chain copy is a miss and a note} -setup {
    set folder [run_folder sweep]
    set text [read_text [case tt.out]]
    set output [makeFile [string map {"psens_f_flag = 1.19999" "psens_f_flag = 2.13751E-07"} $text] sensor_table.disagree.out]
    fake_ngspice [list tt_27C $output 0]
} -body {
    set lines [sensor_table::run $standin $folder 0 4]
    list [dict get [sim::read_figures [join $lines \n]] named_27C] [lsearch -all -inline $lines miss*] \
        [lsearch -all -inline $lines note*]
} -cleanup {
    real_ngspice
} -result {4 {{miss tt_27C: PF reads 0, expected 1}} {{note tt_27C: PF reads 0 with the node 0.0100 V from its chain copy's trip on the other side}}}

# A run that cannot be read fails the whole table. It is neither a miss nor a
# pass, and no flag table is written.
proc failed_sweep {output code} {
    set folder [run_folder sweep]
    fake_ngspice [list fs_m40C $output $code]
    set failed [catch {sensor_table::run $::standin $folder 0 4} message]
    real_ngspice
    return [list $failed [string map [list $folder RUN] $message] [file exists [file join $folder flags.csv]]]
}

test sensor_table-sweep-missing-figure {an output without the slow trip fails, naming the run folder} -body {
    failed_sweep [case missing.out] 0
} -result {1 {1 of 15 runs failed
sim: no figure slow_trip in RUN/fs_m40C/run.out} 0}

test sensor_table-sweep-garbled {a garbled figure fails, naming the run folder} -body {
    failed_sweep [case garbled.out] 0
} -result {1 {the runs in RUN could not be read, sim: figure psens_s_node in RUN/fs_m40C/run.out is '0.63O', not a number} 0}

test sensor_table-sweep-failed {a run whose chain never crosses exits with 1 and fails} -body {
    failed_sweep [case failed.out] 1
} -result {1 {1 of 15 runs failed
sim: ngspice failed with 1 in RUN/fs_m40C, see RUN/fs_m40C/run.out} 0}

test sensor_table-sweep-no-subcircuit {a netlist without a sensor runs nothing} -setup {
    fake_ngspice
} -body {
    set folder [run_folder sweep]
    list [catch {sensor_table::run [case no_nsens_s.spice] $folder 0 4} message] \
        [string match {*has no subcircuit shd_nsens_s, nothing was run in*} $message] [run_names $folder] \
        [file exists [file join $folder flags.csv]]
} -cleanup {
    real_ngspice
} -result {1 1 {} 0}

# COMMAND

test sensor_table-command-figures {under signoff only the figure lines carry an equals sign} -setup {
    set folder [run_folder command]
    fake_ngspice
} -body {
    lassign [command $folder] code output
    list $code [equals_lines $output] [file exists [file join $folder flags.csv]]
} -cleanup {
    real_ngspice
} -result {0 {{named_m40C = 5} {named_27C = 5} {named_125C = 5} {named_all = 15} {psens_f_margin_mv = 8.0} {psens_s_margin_mv = 8.0} {nsens_f_margin_mv = 5.0} {nsens_s_margin_mv = 5.0}} 1}

test sensor_table-command-failed {under signoff a failed run exits with 1 and prints no figure} -setup {
    set folder [run_folder command]
    fake_ngspice [list tt_27C [case failed.out] 1]
} -body {
    lassign [command $folder] code output
    list $code [equals_lines $output] [string match "*ngspice failed with 1 in [file join $folder tt_27C]*" $output]
} -cleanup {
    real_ngspice
} -result {1 {} 1}

test sensor_table-command-no-netlist {no netlist and no signoff folder is a usage error} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $root bench sensor_table.tcl] 2>@1} output]
    array set env $saved
    list $code [string match {*no netlist given and SIGNOFF_NETLIST is not set*} $output]
} -result {1 1}

test sensor_table-arguments {options are read, and counts and pairs that make no sense refused} -body {
    list [sensor_table::arguments {}] [sensor_table::arguments {--drift a.spice}] \
        [sensor_table::arguments {--samples 2 a.spice}] [catch {sensor_table::arguments {--samples 1}}] \
        [catch {sensor_table::arguments {--samples 0}}] [catch {sensor_table::arguments {--samples x}}] \
        [catch {sensor_table::arguments {--samples}}] [catch {sensor_table::arguments {--samples 30 --drift}}] \
        [catch {sensor_table::arguments {a.spice b.spice}}] [catch {sensor_table::arguments {--seed 3}}]
} -result {{netlist {} samples 0 drift 0 folder {} resistors res_typ} {netlist a.spice samples 0 drift 1 folder {} resistors res_typ} {netlist a.spice samples 2 drift 0 folder {} resistors res_typ} 1 1 1 1 1 1 1}

test sensor_table-arguments-folder {a folder is taken with a netlist, and refused without one or without a name} -body {
    lassign [command [run_folder lone_folder] --folder build/x] code output
    list [sensor_table::arguments {--folder build/x a.spice}] \
        $code [string match "*--folder goes with a netlist*" $output] [catch {sensor_table::arguments {a.spice --folder}}]
} -result {{netlist a.spice samples 0 drift 0 folder build/x resistors res_typ} 1 1 1}

test sensor_table-arguments-resistors {a resistor section of cornerRES is taken, and any other refused} -body {
    list [dict get [sensor_table::arguments {--resistors res_wcs a.spice}] resistors] \
        [catch {sensor_table::arguments {--resistors res_worst a.spice}}] [catch {sensor_table::arguments {--resistors}}]
} -result {res_wcs 1 1}

# SAMPLES

test sensor_table-statistics {mean and sigma with N - 1, worked by hand} -body {
    list {*}[lmap value [sensor_table::statistics {1 2 3 4}] {format %.6f $value}] \
        [catch {sensor_table::statistics {0.6}}]
} -result {2.500000 1.290994 1}

# Samples 1, 2 and 3 get the tt, ss and ff cases. By hand, psens_f's nodes
# 0.670, 0.659 and 0.691 give sigma 16.26 mV, and its fast trips 0.680, 0.679
# and 0.681 give 1 mV, so three sigma of the difference is 48.9 mV.
test sensor_table-samples {three samples give the mean, sigma and three sigma of each sensor} -setup {
    set folder [run_folder samples]
    fake_ngspice [list sample_1 [case tt.out] 0 sample_2 [case ss.out] 0 sample_3 [case ff.out] 0]
} -body {
    set lines [sensor_table::run_samples $standin $folder 3 2]
    list [lsearch -inline $lines {shd_psens_f *}] [dict get [sim::read_figures [join $lines \n]] psens_f_3sigma_mv] \
        [run_names $folder] [llength [equals_lines [join $lines \n]]]
} -cleanup {
    real_ngspice
} -result {{shd_psens_f node mean 0.6733 sigma 0.0163 trip mean 0.6800 sigma 0.0010 difference three sigma 0.0489} 48.9 {sample_1 sample_2 sample_3} 4}

test sensor_table-samples-no-mismatch {samples that all read the same fail} -setup {
    set folder [run_folder samples]
    fake_ngspice [list sample_1 [case tt.out] 0 sample_2 [case tt.out] 0 sample_3 [case tt.out] 0]
} -body {
    sensor_table::run_samples $standin $folder 3 2
} -cleanup {
    real_ngspice
} -returnCodes error -result {shd_psens_f reads the same in all 3 samples, so no mismatch was drawn}

test sensor_table-samples-decks {each sample deck asks for tt's mismatch section and its own seed} -body {
    set folder [run_folder samples]
    sensor_table::prepare $standin $folder 2
    lmap name {sample_1 sample_2} {
        lrange [split [read_text [file join $folder $name deck.sp]] \n] 1 5
    }
} -result {{{.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.param vdd=1.2} {.temp 27} {.option seed=1}} {{.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.param vdd=1.2} {.temp 27} {.option seed=2}}}

# REAL RUN
# One point of the stand-in through ngspice. Two high-skew stages in a row
# meet at the switching point, so the slow chain trips just below it, and a
# low-skew second stage puts the fast chain's trip above it. Each sensor's
# flag must read on the side of its node that its chain copy gives.

test sensor_table-real-point {tt at 27 C on the stand-in} -body {
    set folder [run_folder real]
    set run [file join $folder tt_27C]
    sim::prepare $run [sim::deck [sensor_table::deck] tt 27 [list $standin]]
    set result [sim::run $run]
    set reading [sensor_table::reading $result]
    set switch [dict get $reading switch]
    set sides {}
    dict for {cell sensor} $sensor_table::sensors {
        set node [dict get $reading $cell node]
        set trip [dict get $reading trip [dict get $sensor chain]]
        lappend sides [expr {[sensor_table::level [dict get $reading $cell output]] == ($node < $trip)}]
    }
    list [dict get $result code] [expr {[dict get $reading trip slow] < $switch}] \
        [expr {$switch < [dict get $reading trip fast]}] $sides
} -result {0 1 1 {1 1 1 1}}

cleanupTests
