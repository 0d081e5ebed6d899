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
# Cells that do not depend on the parameter file come out the same from any of them.
test shard-independent-cells {another parameter file leaves shd_endcap, shd_tbuf_leg and shd_mux2 as they are} -body {
    set default [makeDirectory build_default]
    set other [makeDirectory build_two_legs]
    exec tclsh [file join $root bin shard] build [file join $root configs default.tcl] $default
    exec tclsh [file join $root bin shard] build [file join $root configs two_legs.tcl] $other
    set differ {}
    foreach cell {shd_endcap shd_tbuf_leg shd_mux2} {
        foreach view [list mag/$cell.mag cells/$cell.spice cells/$cell.v cdl/$cell.cdl lef/$cell.lef] {
            if {[read_file [file join $default $view]] ne [read_file [file join $other $view]]} {
                lappend differ $view
            }
        }
    }
    list $differ [lsort [glob -tails -directory [file join $other mag] *.mag]]
} -result {{} {shd_endcap.mag shd_mux2.mag shd_psens_f.mag shd_skinv_hi.mag shd_skinv_lo.mag shd_tbuf2_w13.mag shd_tbuf_leg.mag}}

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
