package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]
set run_count 0

proc run_folder {name} {
    return [makeDirectory sim.$name.[incr ::run_count]]
}

# DECKS
# A divider prints its middle level. The steps of the optional transient set
# how long a run takes.
proc divider {bottom {steps {}}} {
    set text "divider\nVDD vdd 0 {vdd}\nRTOP vdd mid 1k\nRBOTTOM mid 0 $bottom\n"
    if {$steps ne {}} {
        append text "VPULSE p 0 PULSE(0 1 0 1p 1p 5p 10p)\nRP p q 1k\nCP q 0 1f\n"
    }
    append text ".control\nset num_threads=1\nop\n"
    append text "let level = v(mid)\necho \"level = \$&level\"\n"
    if {$steps ne {}} {
        append text "tran 1p [expr {$steps}]p\n"
    }
    append text ".endc\n.end"
    return $text
}

set inverter {tiny inverter
VDD vdd 0 {vdd}
VA a 0 PULSE(0 {vdd} 50p 20p 20p 1n 2n)
XP z a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XN z a 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
CL z 0 5f
.control
set num_threads=1
tran 1p 1n
let delay_fall = -1
meas tran delay_fall trig v(a) val=0.6 rise=1 targ v(z) val=0.6 fall=1
if delay_fall <= 0
  quit 1
end
.endc
.end}

proc deck_lines {folder} {
    set handle [open [file join $folder deck.sp] r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Runs the inverter at each corner and temperature pair in one batch and
# returns the fall delays in the same order.
proc inverter_delays {points} {
    set runs {}
    foreach {corner temperature} $points {
        set folder [run_folder inverter_${corner}_$temperature]
        sim::prepare $folder [sim::deck $::inverter $corner $temperature]
        dict set runs ${corner}_$temperature $folder
    }
    set results [sim::run_all $runs 2]
    return [lmap name [dict keys $runs] {
        dict get [sim::figures [dict get $results $name] delay_fall] delay_fall
    }]
}

# READING FIGURES

test sim-read-meas {a meas line gives the number after its equals sign} -body {
    sim::read_figures "rise_slew           =  7.58e-10 targ=  1.77e-09 trig=  1.02e-09
slew_ratio = 1.05
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
} -result {rise_slew 7.58e-10 slew_ratio 1.05}

test sim-read-garbled {a value that is not a number fails} -body {
    sim::read_figures "rise_slew = 7.58e-10\nx = 1.2.3\n"
} -returnCodes error -match glob -result {*figure x * '1.2.3', not a number}

# ngspice prints this for an echo of a variable that does not exist, and still
# exits with 0.
test sim-read-empty-value {a figure with no value fails} -body {
    sim::read_figures "threads = \nlevel = 1\n"
} -returnCodes error -match glob -result {*figure threads * '', not a number}

test sim-read-not-finite {nan and inf are not figures} -body {
    list [catch {sim::read_figures "ratio = -nan\n"}] [catch {sim::read_figures "ratio = inf\n"}]
} -result {1 1}

test sim-read-twice {a figure printed twice fails} -body {
    sim::read_figures "level = 1\nlevel = 2\n"
} -returnCodes error -match glob -result {*figure level is printed twice*}

test sim-figures-missing-name {an expected figure that is not there fails} -body {
    sim::figures {folder /nowhere code 0 figures {level 0.5}} {level current}
} -returnCodes error -match glob -result {*no figure current in /nowhere/run.out}

test sim-figures-empty {a run with no figures fails where figures are expected} -body {
    sim::figures {folder /nowhere code 0 figures {}}
} -returnCodes error -match glob -result {*no figures in /nowhere/run.out}

# HEADER

test sim-header-lines {the header follows the title and names what it was given} -body {
    set netlist [file join $root cells shd_tbuf_leg.spice]
    lrange [split [sim::deck [divider 1k] ff -40 [list $netlist] 1.1] \n] 0 6
} -result [list divider {.lib cornerMOSlv.lib mos_ff} {.lib cornerRES.lib res_typ} {.param vdd=1.1} \
    {.temp -40} {.option seed=1} \
    ".include [file join $root cells shd_tbuf_leg.spice]"]

test sim-header-corner {a corner outside tt ss ff sf fs fails} -body {
    list [catch {sim::deck [divider 1k] tf 27}] [catch {sim::deck [divider 1k] TT 27}]
} -result {1 1}

test sim-header-temperature {a temperature that is not a number fails} -body {
    sim::deck [divider 1k] tt 12O
} -returnCodes error -match glob -result {*temperature '12O' is not a number}

test sim-header-supply {a supply of zero or less fails} -body {
    list [catch {sim::deck [divider 1k] tt 27 {} 0}] [catch {sim::deck [divider 1k] tt 27 {} -1.2}] \
        [catch {sim::deck [divider 1k] tt 27 {} 0.001}]
} -result {1 1 0}

test sim-header-missing-netlist {an include that is not there fails} -body {
    sim::deck [divider 1k] tt 27 [list [file join $root cells no_such_cell.spice]]
} -returnCodes error -match glob -result {*no netlist *no_such_cell.spice}

test sim-deck-own-corner {a deck with its own corner or temperature line fails} -body {
    set text [divider 1k]
    list [catch {sim::deck [string map {RTOP ".lib cornerMOSlv.lib mos_tt\nRTOP"} $text] ss 27}] \
        [catch {sim::deck [string map {RTOP ".temp 27\nRTOP"} $text] tt 125}] \
        [catch {sim::deck [string map {RTOP ".param vdd=1.2\nRTOP"} $text] tt 27}]
} -result {1 1 1}

test sim-deck-threads {a deck that does not keep one thread fails} -body {
    list [catch {sim::prepare [run_folder threads] [string map {num_threads=1 num_threads=2} [divider 1k]]}] \
        [catch {sim::prepare [run_folder threads] [string map {{set num_threads=1} {}} [divider 1k]]}]
} -result {1 1}

# MISMATCH SAMPLES

test sim-header-sample {a sample asks for the mismatch section and its own seed} -body {
    list [lrange [split [sim::header tt 27 {} 1.2 7] \n] 0 4] \
        [lindex [split [sim::header ss -40 {} 1.2 1] \n] 0]
} -result {{{.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.param vdd=1.2} {.temp 27} {.option seed=7}} {.lib cornerMOSlv.lib mos_ss_mismatch}}

test sim-header-no-sample {without a sample the header is the plain section and seed 1} -body {
    expr {[sim::header tt 27 {} 1.2 {}] eq [sim::header tt 27] &&
        [lindex [split [sim::header tt 27] \n] 0] eq {.lib cornerMOSlv.lib mos_tt} &&
        [lindex [split [sim::header tt 27] \n] 4] eq {.option seed=1}}
} -result 1

test sim-header-sample-refused {a sample below 1 or not a whole number fails, 1 is taken} -body {
    list [catch {sim::header tt 27 {} 1.2 0}] [catch {sim::header tt 27 {} 1.2 -1}] \
        [catch {sim::header tt 27 {} 1.2 1.5}] [catch {sim::header tt 27 {} 1.2 x}] \
        [catch {sim::header tt 27 {} 1.2 01}] [catch {sim::header tt 27 {} 1.2 1}]
} -result {1 1 1 1 1 0}

test sim-header-resistors {another resistor section reaches the header, with its mismatch section for a sample} -body {
    set sim::resistors res_bcs
    list [lindex [split [sim::header tt 27] \n] 1] [lindex [split [sim::header tt 27 {} 1.2 2] \n] 1]
} -cleanup {
    set sim::resistors res_typ
} -result {{.lib cornerRES.lib res_bcs} {.lib cornerRES.lib res_bcs_mismatch}}

test sim-header-resistors-refused {a resistor section that cornerRES does not hold fails} -body {
    set sim::resistors res_slow
    sim::header tt 27
} -cleanup {
    set sim::resistors res_typ
} -returnCodes error -result {sim: resistor section 'res_slow' is not one of res_typ res_bcs res_wcs}

test sim-deck-sample {a deck passes its sample to the header} -body {
    lrange [split [sim::deck [divider 1k] fs 125 {} 1.2 3] \n] 0 5
} -result {divider {.lib cornerMOSlv.lib mos_fs_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.param vdd=1.2} {.temp 125} {.option seed=3}}

# Two equal diode-connected NMOS at 1 uA. ngspice draws each device's
# mismatch apart, the same for the same seed and anew for another seed.
set diode_pair {diode pair
VDD vdd 0 {vdd}
IA vdd a 1u
IB vdd b 1u
XMA a a 0 0 sg13_lv_nmos w=1u l=1u ng=1
XMB b b 0 0 sg13_lv_nmos w=1u l=1u ng=1
.control
set num_threads=1
op
let level_a = v(a)
let level_b = v(b)
echo "level_a = $&level_a"
echo "level_b = $&level_b"
.endc
.end}

proc diode_levels {samples} {
    set runs {}
    foreach sample $samples {
        set folder [run_folder diode_pair]
        sim::prepare $folder [sim::deck $::diode_pair tt 27 {} 1.2 $sample]
        dict set runs [llength $runs] $folder
    }
    set results [sim::run_all $runs 2]
    return [lmap name [dict keys $runs] {
        set figures [sim::figures [dict get $results $name] {level_a level_b}]
        list [dict get $figures level_a] [dict get $figures level_b]
    }]
}

test sim-sample-seeds {one seed draws the same mismatch twice, another seed draws anew} -body {
    lassign [diode_levels {1 1 2 {}}] first again other plain
    list [expr {$first eq $again}] [expr {$first ne $other}] \
        [expr {[lindex $first 0] != [lindex $first 1]}] \
        [expr {[lindex $plain 0] == [lindex $plain 1]}]
} -result {1 1 1 1}

# KIT AND TOOLS

test sim-no-pdk-root {a missing PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    sim::prepare [run_folder no_root] [sim::deck [divider 1k] tt 27]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {sim: PDK_ROOT is not set}

test sim-no-pdk-root-at-run {PDK_ROOT gone between writing and running fails} -setup {
    set saved $env(PDK_ROOT)
    set folder [run_folder no_root_at_run]
    sim::prepare $folder [sim::deck [divider 1k] tt 27]
    unset env(PDK_ROOT)
} -body {
    sim::run $folder
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {sim: PDK_ROOT is not set}

test sim-no-spiceinit {a kit without .spiceinit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [run_folder empty_kit]
} -body {
    sim::prepare [run_folder no_init] [sim::deck [divider 1k] tt 27]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {sim: no .spiceinit at *empty_kit*}

test sim-no-ngspice {ngspice missing from PATH fails} -setup {
    set saved $env(PATH)
    set folder [run_folder no_ngspice]
    sim::prepare $folder [sim::deck [divider 1k] tt 27]
    set env(PATH) [run_folder empty_path]
} -body {
    sim::run $folder
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {sim: ngspice is not on PATH}

test sim-spiceinit-copy {the run folder holds the kit's .spiceinit unchanged} -body {
    set folder [sim::prepare [run_folder init] [sim::deck [divider 1k] tt 27]]
    set kit [open [sim::spiceinit] r]
    set copy [open [file join $folder .spiceinit] r]
    set same [expr {[read $kit] eq [read $copy]}]
    close $kit
    close $copy
    set same
} -result 1

# RUN FOLDERS AND JOB COUNT

test sim-folder-in-use {a folder is written and run once} -body {
    set folder [run_folder once]
    sim::prepare $folder [sim::deck [divider 1k] tt 27]
    set again [catch {sim::prepare $folder [sim::deck [divider 1k] tt 27]} message]
    sim::run $folder
    list $again [string match {*is not empty} $message] [catch {sim::run $folder} message] \
        [string match {*has been run already} $message]
} -result {1 1 1 1}

test sim-folder-shared {two runs in one folder fail} -body {
    set folder [run_folder shared]
    sim::prepare $folder [sim::deck [divider 1k] tt 27]
    sim::run_all [dict create first $folder second $folder] 2
} -returnCodes error -match glob -result {*two runs share the folder*}

test sim-job-count {a job count is a whole number of one or more} -body {
    set folder [run_folder jobs]
    sim::prepare $folder [sim::deck [divider 1k] tt 27]
    set runs [dict create only $folder]
    list [catch {sim::run_all $runs 0}] [catch {sim::run_all $runs 1.5}] [catch {sim::run_all $runs 10s}] \
        [dict get [sim::run_all $runs 1] only code]
} -result {1 1 1 0}

test sim-jobs-ignore-threads {the job count is read without the one-thread setting} -setup {
    set saved [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
} -body {
    expr {[sim::jobs] == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -cleanup {
    unset env(OMP_NUM_THREADS)
    array set env $saved
} -result 1

# RUNS

test sim-run-environment {ngspice runs with the kit name and one thread} -body {
    set folder [run_folder environment]
    set text [string map {"op\n" "op\nshell printenv PDK OMP_NUM_THREADS\n"} [divider 1k]]
    sim::prepare $folder [sim::deck $text tt 27]
    sim::run $folder
    set handle [open [file join $folder run.out] r]
    set lines [split [read $handle] \n]
    close $handle
    list [expr {"ihp-sg13g2" in $lines}] [lindex $lines [expr {[lsearch -exact $lines ihp-sg13g2] + 1}]]
} -result {1 1}

test sim-run-figures {a run gives its figures} -body {
    set result [sim::simulate [run_folder figures] [divider 3k] tt 27]
    list [dict get $result code] [format %.3f [dict get [sim::figures $result level] level]]
} -result {0 0.900}

# A deck that echoes one name twice, as a measuring loop does, cannot be read
# as figures, so with read 0 the runner leaves the log to its caller.
test sim-run-unread {read 0 gives the code and no figures, and each run its seconds} -body {
    set text [string map [list "echo \"level = \$&level\"" "echo \"level = \$&level\"\necho \"level = \$&level\""] [divider 3k]]
    set folders {}
    foreach name {first second} {
        set folder [run_folder unread_$name]
        sim::prepare $folder [sim::deck $text tt 27]
        dict set folders $name $folder
    }
    set read [catch {sim::run_all [dict create only [dict get $folders first]] 1} message]
    set results [sim::run_all [dict create only [dict get $folders second]] 1 0]
    set result [dict get $results only]
    list $read [string match {*figure level is printed twice*} $message] \
        [dict get $result code] [dict exists $result figures] \
        [dict keys $sim::seconds] [expr {[dict get $sim::seconds only] > 0}]
} -result {1 1 0 0 only 1}

# Three dividers at 0.6, 0.9 and 1.0 V, and a reader that refuses a level over
# 0.8 V. Both refused runs are named in the one error.
test sim-read-all {each run is read, and every run that fails is named before the error} -body {
    proc prepared_divider {name bottom} {
        set folder [run_folder $name]
        sim::prepare $folder [sim::deck [divider $bottom] tt 27]
        return $folder
    }
    set runs {}
    foreach {name bottom} {low 1k high 3k higher 5k} {
        dict set runs $name [prepared_divider read_all_$name $bottom]
    }
    proc level_under_point_8 {result} {
        set level [dict get [sim::figures $result level] level]
        if {$level > 0.8} {
            error "level [format %.3f $level] is over 0.8"
        }
        return [format %.3f $level]
    }
    list [catch {sim::read_all $runs level_under_point_8} message] \
        [expr {$message eq "2 of 3 runs failed\nlevel 0.900 is over 0.8\nlevel 1.000 is over 0.8"}] \
        [sim::read_all [dict create again [prepared_divider read_all_again 1k]] {apply {{result} {return read}}}]
} -result {1 1 {again read}}

test sim-run-supply {the supply reaches the deck as vdd} -body {
    set result [sim::simulate [run_folder supply] [divider 1k] tt 27 {} 1.0]
    format %.3f [dict get [sim::figures $result level] level]
} -result 0.500

test sim-run-empty-output {a run that prints no figures fails where figures are expected} -body {
    set text [string map {{echo "level = $&level"} {}} [divider 1k]]
    set result [sim::simulate [run_folder empty] $text tt 27]
    list [dict get $result code] [dict get $result figures] [catch {sim::figures $result} message] \
        [string match {*no figures in*run.out} $message]
} -result {0 {} 1 1}

test sim-run-missing-figure {a figure the run did not print fails} -body {
    set result [sim::simulate [run_folder missing] [divider 1k] tt 27]
    sim::figures $result {level current}
} -returnCodes error -match glob -result {*no figure current in*}

test sim-run-garbled {a garbled line in ngspice output fails the reading} -body {
    set text [string map {{echo "level = $&level"} {echo "level = 1.2.3"}} [divider 1k]]
    sim::simulate [run_folder garbled] $text tt 27
} -returnCodes error -match glob -result {*figure level in *run.out is '1.2.3', not a number}

test sim-run-quit {a deck that stops with a non-zero exit is failed, without figures} -body {
    set folder [run_folder quit]
    set text [string map {".endc" "quit 1\n.endc"} [divider 1k]]
    set result [sim::simulate $folder $text tt 27]
    list [dict get $result code] [dict exists $result figures] [catch {sim::figures $result} message] \
        [string match "*failed with 1 in $folder*" $message]
} -result {1 0 1 1}

test sim-run-broken-netlist {a deck ngspice cannot read is failed} -body {
    set text [string map {"RTOP vdd mid 1k" "XTOP vdd mid no_such_cell"} [divider 1k]]
    set result [sim::simulate [run_folder broken] $text tt 27]
    list [expr {[dict get $result code] ne "0"}] [dict exists $result figures]
} -result {1 0}

# PARALLEL RUNS
# The 3k divider also runs a long transient, so in one of the two orders the
# runs finish in the reverse of their start order.
proc divider_pair {order} {
    set runs {}
    foreach name $order {
        set folder [run_folder $name]
        set text [expr {$name eq "high" ? [divider 3k 20000] : [divider 333.333333]}]
        sim::prepare $folder [sim::deck $text tt 27]
        dict set runs $name $folder
    }
    set results [sim::run_all $runs 2]
    return [lmap name {high low} {
        format %.3f [dict get [sim::figures [dict get $results $name] level] level]
    }]
}

test sim-parallel-high-first {two runs come back under their own names} -body {
    divider_pair {high low}
} -result {0.900 0.300}

test sim-parallel-low-first {two runs come back under their own names, the other order} -body {
    divider_pair {low high}
} -result {0.900 0.300}

test sim-parallel-one-fails {one failed run among good ones is failed alone} -body {
    set good [run_folder good]
    set bad [run_folder bad]
    sim::prepare $good [sim::deck [divider 1k] tt 27]
    sim::prepare $bad [sim::deck [string map {".endc" "quit 1\n.endc"} [divider 3k]] tt 27]
    set results [sim::run_all [dict create bad $bad good $good] 2]
    list [dict get $results bad code] [dict exists $results bad figures] \
        [format %.3f [dict get $results good figures level]]
} -result {1 0 0.600}

# CORNERS AND TEMPERATURES

test sim-corner-and-temperature {ss at 125 C is slower than ff at -40 C} -body {
    lassign [inverter_delays {ss 125 ff -40}] slow fast
    expr {$slow > $fast}
} -result 1

test sim-corner-alone {ss is slower than ff at one temperature} -body {
    lassign [inverter_delays {ff 27 ss 27}] fast slow
    expr {$slow > $fast}
} -result 1

test sim-temperature-alone {tt at 125 C is slower than at -40 C} -body {
    lassign [inverter_delays {tt -40 tt 125}] cold hot
    expr {$hot > $cold}
} -result 1

# COMMAND BENCHES
test sim-bench-place {a bench takes signoff's netlist and folder, or its own with an emptied build folder} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set missing [catch {sim::bench_place demo {} {} [temporaryDirectory]} message]
    set ::env(SIGNOFF_NETLIST) /signoff/cells.spice
    set ::env(SIGNOFF_DIR) /signoff/run
    set signoff [sim::bench_place demo {} {} [temporaryDirectory]]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set root [makeDirectory place_root]
    file mkdir [file join $root build demo stale]
    set own [sim::bench_place demo cells.spice {} $root]
    set lone [catch {sim::bench_place demo {} [file join $root elsewhere] $root} lone_message]
    list $missing $message $signoff [lindex $own 0] [expr {[lindex $own 1] eq [file join $root build demo]}] \
        [file exists [file join $root build demo]] $lone $lone_message
} -result {1 {no netlist given and SIGNOFF_NETLIST is not set} {/signoff/cells.spice /signoff/run} cells.spice 1 0 1 {--folder goes with a netlist; under signoff the folder is SIGNOFF_DIR}}

cleanupTests
