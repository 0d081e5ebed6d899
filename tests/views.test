package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# REFUSED PARAMETER FILES
# A refused file must stop the build before anything in build/ changes.
proc view_state {} {
    set state {}
    foreach folder {cells cdl mag gds lef} {
        foreach file [lsort [glob -nocomplain -directory [file join $::root build $folder] *]] {
            lappend state $file [file mtime $file] [file size $file]
        }
    }
    return $state
}

foreach {name key} {
    config_weight_zero.tcl leg_weights
    config_weight_negative.tcl leg_weights
    config_weight_fraction.tcl leg_weights
    config_weight_past_limit.tcl leg_weights
    config_legs_past_limit.tcl legs
    config_slices_huge.tcl slices
    config_unknown_key.tcl colour
    config_sensor_length_short.tcl n_length
    config_sensor_garbled_odd.tcl nsens_f
    config_driver_missing_mux_width.tcl mux_width
    config_sensor_own_length_short.tcl diode_length
} {
    test shard-refuses-$name "bin/shard refuses $name by its key" -body {
        set before [view_state]
        set code [catch {exec tclsh [file join $root bin shard] build [file join $cases $name]} output]
        list $code [string match "*$key*" $output] [expr {[view_state] eq $before}] \
            [llength [glob -nocomplain -directory [file join $root build] stage.*]]
    } -result {1 1 1 0}
}

test shard-refuses-folder {a folder given as the parameter file is named as a folder} -body {
    set before [view_state]
    set code [catch {exec tclsh [file join $root bin shard] build $cases} output]
    list $code [string match "*is a folder, not a parameter file*" $output] [expr {[view_state] eq $before}]
} -result {1 1 1}

test shard-usage {a missing argument is refused} -body {
    catch {exec tclsh [file join $root bin shard] build} output
} -result 1

# FAILED BUILD
# With tclsh on the path and Magic missing, the build stops after the schematic
# step. Its stage folder goes and the views already in build/ stay as they were.
test shard-failed-build {a failed build leaves build/ as it was} -body {
    set bin [makeDirectory path_without_magic]
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    set before [view_state]
    set code [catch {exec env PATH=$bin [info nameofexecutable] [file join $root bin shard] \
        build [file join $root configs default.tcl]} output]
    list $code [string match "*magic*" $output] [expr {[view_state] eq $before}] \
        [llength [glob -nocomplain -directory [file join $root build] stage.*]]
} -result {1 1 1 0}

# REFUSALS WITH THEIR REASONS
# Each refusal prints its reason, exits with 1 and leaves FOLDER and build/ as
# they were. FOLDER is tried holding an earlier build's files and not existing
# yet. build/tests is left out of build/, since tcltest keeps its scratch there.
proc tree_state {folder {leave_out {}}} {
    if {![file exists $folder]} {
        return absent
    }
    set state {}
    foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
        set name [file tail $path]
        if {$name in [list . .. {*}$leave_out]} {
            continue
        }
        file lstat $path info
        lappend state $name $info(type) $info(size) $info(mtime)
        if {$info(type) eq "directory"} {
            lappend state [tree_state $path]
        }
    }
    return $state
}

proc build_state {} {
    return [tree_state [file join $::root build] tests]
}

# A folder as an earlier build leaves it, with a view and a log.
proc earlier_build {name} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder mag]
    makeFile "magic\n" shd_endcap.mag [file join $folder mag]
    makeFile "an earlier build\n" shard.log $folder
    return $folder
}

# Runs bin/shard build on PATH into FOLDER and returns its exit code, its output
# with FOLDER and the case folder written as names, and whether FOLDER and build/
# are unchanged.
proc refused_build {path folder args} {
    set before [list [tree_state $folder] [build_state]]
    set code [catch {exec env {*}$args [info nameofexecutable] [file join $::root bin shard] \
        build $path $folder} output]
    set after [list [tree_state $folder] [build_state]]
    set output [string map [list [file dirname $path] CASES [file dirname $folder] FOLDERS] $output]
    list $code $output [expr {[lindex $before 0] eq [lindex $after 0]}] \
        [expr {[lindex $before 1] eq [lindex $after 1]}]
}

set refusals {
    shard_skinv_finger_wide.tcl
        {shard: CASES/shard_skinv_finger_wide.tcl: shd_skinv_hi cannot be drawn: skinv_hi: PMOS finger, p_width 9 over p_fingers 1, is 9 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers}
    shard_psens_f_rst_sink.tcl
        {shard: CASES/shard_psens_f_rst_sink.tcl: shd_psens_f cannot be drawn: psens_f: only an rppd sink is drawn, not rst}
    config_sensor_fingers_huge.tcl
        {shard: CASES/config_sensor_fingers_huge.tcl: nsens_s: diode_fingers 100000 is more than 64 fingers}
    config_weight_braced.tcl
        {shard: CASES/config_weight_braced.tcl: leg_weights: weight '1 2' is not a positive integer}
}
foreach {name message} $refusals {
    test shard-refusal-$name "bin/shard prints why it refuses $name and leaves both folders as they were" -body {
        set path [file join $cases $name]
        set earlier [earlier_build earlier_$name]
        set absent [file join [makeDirectory parent_$name] build]
        list [refused_build $path $earlier] [refused_build $path $absent]
    } -result [list [list 1 $message 1 1] [list 1 $message 1 1]]
}

# The case file is a plain two-leg build, copied to a name no repository keeps.
test shard-refusal-name-newline {a parameter file name with newlines is refused before anything is written} -body {
    set names [makeDirectory names]
    set path [file join $names "nl\n.param injected=1\n.tcl"]
    file copy -force [file join $cases shard_name_newline.tcl] $path
    set earlier [earlier_build earlier_name_newline]
    set absent [file join [makeDirectory parent_name_newline] build]
    list [refused_build $path $earlier] [refused_build $path $absent]
} -cleanup {
    file delete $path
} -result [list \
    {1 {shard: 'CASES/nl\x0a.param injected=1\x0a.tcl': the parameter file's name holds a control character} 1 1} \
    {1 {shard: 'CASES/nl\x0a.param injected=1\x0a.tcl': the parameter file's name holds a control character} 1 1}]

# LATE FAILURE
# A stand-in for PYTHON_EXE fails the template check after Magic has drawn every
# cell. Its reason reaches the message, the stage goes, and the log is kept
# under TMPDIR.
test shard-late-failure {a step that fails after Magic prints its reason and leaves both folders as they were} -body {
    set path [file join $root configs default.tcl]
    set python [file join $cases shard_template_refuses.sh]
    set temporary [makeDirectory late_failure_tmp]
    set earlier [earlier_build earlier_late_failure]
    set absent [file join [makeDirectory parent_late_failure] build]
    set results {}
    foreach folder [list $earlier $absent] {
        lassign [refused_build $path $folder PYTHON_EXE=$python TMPDIR=$temporary] code output same_folder same_build
        set lines [split $output \n]
        set kept [lindex [regexp -inline {^shard: the build's log is .*/late_failure_tmp/(shard\.\d+\.log)$} \
            [lindex $lines end]] 1]
        set kept [file join $temporary $kept]
        set channel [open $kept r]
        set log [read $channel]
        close $channel
        lappend results $code [lindex $lines 0] $same_folder $same_build [file dirname $kept] \
            [string match "*template check: refused by the test's stand-in*" $log] \
            [string match "*views: shd_psens_f*" $log]
    }
    set results
} -result [list \
    1 {shard: shard_template_refuses.sh failed: template check: refused by the test's stand-in for PYTHON_EXE} 1 1 [file join [temporaryDirectory] late_failure_tmp] 1 1 \
    1 {shard: shard_template_refuses.sh failed: template check: refused by the test's stand-in for PYTHON_EXE} 1 1 [file join [temporaryDirectory] late_failure_tmp] 1 1]

# MAGIC EXIT STATUS
# The draw script refuses in Magic with a non-zero status, so a refusal that
# reaches Magic still stops the build.
test shard-leaves-status {the draw script's refusal ends Magic with status 1 and its reason on stderr} -body {
    set folder [makeDirectory leaves_status]
    set code [catch {exec env SHARD_CONFIG=[file join $cases shard_skinv_finger_wide.tcl] \
        SHARD_MAG=[file join $folder mag] magic -dnull -noconsole -rcfile [file join $root tech magicrc] \
        [file join $root gen leaves.tcl] > [file join $folder magic.out] 2> [file join $folder magic.err]}]
    set channel [open [file join $folder magic.err] r]
    set reason [string trim [read $channel]]
    close $channel
    list $code $reason
} -result {1 {leaves: skinv_hi: PMOS finger, p_width 9 over p_fingers 1, is 9 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers}}

# STOPPED BUILD
# The stage folder is named by the build's process, so the test waits for it to
# appear before it stops the build.
test shard-stopped-build {a build stopped by SIGTERM removes its stage folder} -body {
    set folder [makeDirectory stopped_build]
    set command [list [info nameofexecutable] [file join $root bin shard] build \
        [file join $root configs default.tcl] $folder]
    set channel [open |[concat $command [list 2>@1]] r]
    set shard [pid $channel]
    set stage [file join $folder stage.$shard]
    for {set poll 0} {$poll < 1000 && ![file isdirectory $stage]} {incr poll} {
        after 5
    }
    set seen [file isdirectory $stage]
    exec kill -TERM $shard
    set output [read $channel]
    set code [catch {close $channel}]
    list $seen $code [glob -nocomplain -directory $folder stage.*] \
        [string match "*stopped by SIGTERM*" $output] [file exists [file join $folder mag]]
} -result {1 1 {} 1 0}

# OTHER PARAMETER FILES
# Cells that do not depend on the parameter file come out the same from any of
# them. The unit leg takes its topology from the file, so its views name the
# file, and two files of the same topology give it the same views but for that
# notice line.
proc views_without_notice {text} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] {Generated by }] \n]
}

test shard-independent-cells {another parameter file leaves shd_endcap and shd_mux2 as they are, and shd_tbuf_leg but for its notice} -body {
    set default [makeDirectory build_default]
    set other [makeDirectory build_two_legs]
    exec tclsh [file join $root bin shard] build [file join $root configs default.tcl] $default
    exec tclsh [file join $root bin shard] build [file join $root configs two_legs.tcl] $other
    set differ {}
    foreach cell {shd_endcap shd_mux2} {
        foreach view [list mag/$cell.mag cells/$cell.spice cells/$cell.v cdl/$cell.cdl lef/$cell.lef] {
            if {[read_file [file join $default $view]] ne [read_file [file join $other $view]]} {
                lappend differ $view
            }
        }
    }
    set leg {}
    foreach view {mag/shd_tbuf_leg.mag cells/shd_tbuf_leg.spice cells/shd_tbuf_leg.v cdl/shd_tbuf_leg.cdl lef/shd_tbuf_leg.lef} {
        set ours [read_file [file join $default $view]]
        set theirs [read_file [file join $other $view]]
        lappend leg [expr {$ours eq $theirs ? "same" : ([views_without_notice $ours] eq [views_without_notice $theirs] ? "notice" : "differs")}]
    }
    list $differ $leg [lsort [glob -tails -directory [file join $other mag] *.mag]]
} -result {{} {notice notice notice notice same} {shd_endcap.mag shd_mux2.mag shd_psens_f.mag shd_skinv_hi.mag shd_skinv_lo.mag shd_tbuf2_w13.mag shd_tbuf_leg.mag}}

# SCHEMATIC-ONLY CELLS
# The sensors get a schematic, a CDL view and a Verilog model, and no layout
# view, and the build says so.
test shard-schematic-only {schematic-only cells get no layout views and are listed as such} -body {
    set folder [makeDirectory build_schematic_only]
    set output [exec tclsh [file join $root bin shard] build [file join $root configs default.tcl] $folder]
    set cells {shd_psens_s shd_nsens_f shd_nsens_s}
    set present {}
    set absent {}
    foreach cell $cells {
        foreach view [list cells/$cell.spice cells/$cell.v cdl/$cell.cdl] {
            lappend present [file isfile [file join $folder $view]]
        }
        foreach view [list mag/$cell.mag gds/$cell.gds lef/$cell.lef] {
            if {[file exists [file join $folder $view]]} {
                lappend absent $view
            }
        }
    }
    list [lsort -unique $present] $absent [lindex [split $output \n] end] \
        [lsort [glob -tails -directory [file join $folder gds] *.gds]]
} -result {1 {} {shard: schematic only, no layout yet: shd_psens_s, shd_nsens_f, shd_nsens_s} {shd_endcap.gds shd_mux2.gds shd_psens_f.gds shd_skinv_hi.gds shd_skinv_lo.gds shd_tbuf3.gds shd_tbuf_leg.gds}}

cleanupTests
