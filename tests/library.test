package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char char.tcl]
set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# REUSED TABLES
# A build folder and a reference folder, each with the trial cell's netlist and
# LEF, and the reference with a Liberty file at the corners given.
proc build_folder {name netlist lef} {
    set folder [makeDirectory $name]
    foreach {view file suffix} [list extracted $netlist spice lef $lef lef] {
        file mkdir [file join $folder $view]
        if {$file ne {}} {
            file copy -force [file join $::cases $file] [file join $folder $view shd_trial.$suffix]
        }
    }
    return $folder
}

proc reference_folder {name netlist lef library {corners {}}} {
    if {$corners eq {}} {
        set corners $::corners
    }
    set folder [build_folder $name $netlist $lef]
    file mkdir [file join $folder lib]
    foreach corner $corners {
        file copy -force [file join $::cases $library] [file join $folder lib shd_$corner.lib]
    }
    return $folder
}

proc reused {build reference} {
    return [char::reused shd_trial [file join $build extracted] [file join $build lef] $reference]
}

test library-reuse-same {a cell whose netlist and LEF equal the reference's takes its group at every corner} -body {
    set reference [reference_folder same_reference char_reuse_netlist.spice char_lef.lef char_reuse_library.lib]
    set build [build_folder same_build char_reuse_netlist.spice char_lef.lef]
    set groups [reused $build $reference]
    set lines [dict get $groups shd_trial typ_1p20V_25C]
    list [dict keys $groups] [dict keys [dict get $groups shd_trial]] \
        [join [list [lindex $lines 0] [lindex $lines 1] [lindex $lines end]] |] \
        [llength $lines] [string match *shd_trial_other* $lines]
} -result {shd_trial {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {  cell (shd_trial) {|    area : 10.886;|  }} 17 0}

test library-reuse-one-device-more {a netlist with one device more than the reference's is characterised} -body {
    set reference [reference_folder more_reference char_reuse_netlist.spice char_lef.lef char_reuse_library.lib]
    set build [build_folder more_build char_reuse_netlist_one_device.spice char_lef.lef]
    reused $build $reference
} -result {}

test library-reuse-one-device-less {a netlist with one device less than the reference's is characterised} -body {
    set reference [reference_folder less_reference char_reuse_netlist_one_device.spice char_lef.lef char_reuse_library.lib]
    set build [build_folder less_build char_reuse_netlist.spice char_lef.lef]
    reused $build $reference
} -result {}

test library-reuse-wider-lef {the same netlist in a wider LEF is characterised} -body {
    set reference [reference_folder wider_reference char_reuse_netlist.spice char_lef.lef char_reuse_library.lib]
    set build [build_folder wider_build char_reuse_netlist.spice char_reuse_wider.lef]
    reused $build $reference
} -result {}

test library-reuse-no-netlist {a cell with no extracted netlist takes nothing} -body {
    set reference [reference_folder no_netlist_reference char_reuse_netlist.spice char_lef.lef char_reuse_library.lib]
    set build [build_folder no_netlist_build {} char_lef.lef]
    reused $build $reference
} -result {}

test library-reuse-corner-missing {a reference with no Liberty at the slow corner gives nothing} -body {
    set reference [reference_folder corner_reference char_reuse_netlist.spice char_lef.lef char_reuse_library.lib \
        {typ_1p20V_25C fast_1p32V_m40C}]
    set build [build_folder corner_build char_reuse_netlist.spice char_lef.lef]
    reused $build $reference
} -result {}

test library-reuse-no-reference {no reference folder, or one that does not exist, gives nothing} -body {
    set build [build_folder absent_build char_reuse_netlist.spice char_lef.lef]
    list [reused $build {}] [reused $build [file join [temporaryDirectory] no_such_build]]
} -result {{} {}}

test library-reuse-group-missing {a reference Liberty without the cell that its netlist names fails} -body {
    set reference [reference_folder without_reference char_reuse_netlist.spice char_lef.lef char_reuse_library_without.lib]
    set build [build_folder without_build char_reuse_netlist.spice char_lef.lef]
    list [catch {reused $build $reference} message] [string match "*holds no cell shd_trial,*" $message]
} -result {1 1}

test library-reuse-group-open {a reference Liberty whose cell group does not close fails} -body {
    set reference [reference_folder open_reference char_reuse_netlist.spice char_lef.lef char_reuse_library_open.lib]
    set build [build_folder open_build char_reuse_netlist.spice char_lef.lef]
    list [catch {reused $build $reference} message] [string match "*the cell group of shd_trial does not close" $message]
} -result {1 1}

# REFUSED LIBRARY BUILDS
# make library is refused before it writes anything: the committed folders and
# build/ stay as they were, and a new BUILD folder is not made.
proc tree_state {folder} {
    if {![file exists $folder]} {
        return absent
    }
    set state {}
    foreach path [lsort [glob -nocomplain -directory $folder * .*]] {
        set name [file tail $path]
        if {$name in {. .. tests}} {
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

proc committed_state {} {
    set state {}
    foreach folder {cells cdl mag lef lib verilog doc/datasheets build} {
        lappend state [tree_state [file join $::root $folder]]
    }
    lappend state [glob -nocomplain -directory $::root stage.*]
    return $state
}

proc refused_library {config build} {
    set before [committed_state]
    set code [catch {exec make --no-print-directory -C $::root library CONFIG=$config BUILD=$build STEP_TIMES= 2>@1} output]
    list $code [expr {[committed_state] eq $before}] $output
}

test library-refuses-root {a BUILD of . is refused as the folder of the committed views} -body {
    lassign [refused_library configs/default.tcl .] code same output
    list $code $same [string match "*shard: . is the repository's root, which holds the committed views*" $output]
} -result {1 1 1}

test library-refuses-missing-config {a parameter file that does not exist is refused} -body {
    set build [file join [temporaryDirectory] missing_config_build]
    lassign [refused_library [file join $cases no_such_parameters.tcl] $build] code same output
    list $code $same [file exists $build] [string match "*no_such_parameters.tcl: no such parameter file*" $output]
} -result {1 1 0 1}

test library-refuses-garbled-config {a garbled parameter file is refused} -body {
    set build [file join [temporaryDirectory] garbled_config_build]
    lassign [refused_library [file join $cases config_garbled_brace.tcl] $build] code same output
    list $code $same [file exists $build] [string match "*shard: *config_garbled_brace.tcl*" $output]
} -result {1 1 0 1}

# SIGNOFF VARIABLES
test library-vars-two-legs {the two-leg file points signoff at its driver and folder} -body {
    exec tclsh [file join $root bin shard] vars [file join $root configs two_legs.tcl] [file join $root build two_legs]
} -result {-D variant=two_legs -D driver=shd_tbuf2_w13 -D views=build/two_legs -D build=build/two_legs}

test library-vars-root {signoff is not pointed at the repository's root} -body {
    list [catch {exec tclsh [file join $root bin shard] vars [file join $root configs default.tcl] $root} output] \
        [string match "*is the repository's root*" $output]
} -result {1 1}

test library-vars-missing-config {a missing parameter file gives no variables} -body {
    list [catch {exec tclsh [file join $root bin shard] vars [file join $cases no_such_parameters.tcl] build} output] \
        [string match "*no such parameter file*" $output]
} -result {1 1}

# SECOND BUILD
# make check builds configs/two_legs.tcl into build/two_legs through make
# library before the tests run.
set second [file join $root build two_legs]

test library-second-liberty {the two-leg Liberty names shd_tbuf2_w13 and not shd_tbuf3 at every corner} -body {
    set found {}
    foreach corner $corners {
        set text [read_file [file join $second lib shd_$corner.lib]]
        lappend found [regexp -line {^  cell \(shd_tbuf2_w13\) \{$} $text] [regexp {cell \(shd_tbuf3\)} $text]
    }
    set found
} -result {1 0 1 0 1 0}

test library-second-views {the two-leg Verilog and datasheets name shd_tbuf2_w13 and not shd_tbuf3} -body {
    set verilog [read_file [file join $second verilog shd_cells.v]]
    list [regexp {module shd_tbuf2_w13\M} $verilog] [regexp {shd_tbuf3\M} $verilog] \
        [file isfile [file join $second datasheets shd_tbuf2_w13.md]] [file exists [file join $second datasheets shd_tbuf3.md]]
} -result {1 0 1 0}

# The cells that both files draw alike are taken from the default build, so
# their groups are the same text. The driver is characterised for its own build.
test library-second-reused {the second build's shared cells carry the default build's groups, and its driver its own} -body {
    set same {}
    foreach corner $corners {
        set ours [read_file [file join $second lib shd_$corner.lib]]
        set default [read_file [file join $root build lib shd_$corner.lib]]
        foreach cell {shd_tbuf_leg shd_mux2 shd_skinv_hi shd_psens_f} {
            lappend same [expr {[char::cell_group $ours $cell second] eq [char::cell_group $default $cell default]}]
        }
        lappend same [regexp {cell \(shd_tbuf2_w13\)} $default]
    }
    set same
} -result {1 1 1 1 0 1 1 1 1 0 1 1 1 1 0}

cleanupTests
