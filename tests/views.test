package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root gen lefview.tcl]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# LEF CLEAN-UP
test lef-drops-poly {GatPoly leaves pins and OBS, Metal1 stays} -body {
    set text [lefview::drop_layer [read_case lef_with_poly.lef] GatPoly]
    list [regexp GatPoly $text] [regexp -all {LAYER Metal1} $text] [regexp -all {\mRECT\M} $text]
} -result {0 2 2}

test lef-keeps-other-layers {dropping a layer that is absent changes nothing} -body {
    set text [read_case lef_with_poly.lef]
    expr {[lefview::drop_layer $text Metal3] eq [string trimright $text \n] || [lefview::drop_layer $text Metal3] eq $text}
} -result 1

test lef-garbled {a broken record under the dropped layer is an error} -body {
    lefview::drop_layer [read_case lef_garbled.lef] GatPoly
} -returnCodes error -match glob -result {LEF line under LAYER GatPoly cannot be read*}

test lef-no-macro {text with no MACRO is an error} -body {
    lefview::drop_layer "VERSION 5.7 ;\nEND LIBRARY\n" GatPoly
} -returnCodes error -result {LEF text has no MACRO}

test lef-missing-file {a missing LEF is an error} -body {
    lefview::clean_file [file join $cases no_such.lef]
} -returnCodes error -match glob -result {couldn't open*}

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
    config_unknown_key.tcl colour
} {
    test shard-refuses-$name "bin/shard refuses $name by its key" -body {
        set before [view_state]
        set code [catch {exec tclsh [file join $root bin shard] build [file join $cases $name]} output]
        list $code [string match "*$key*" $output] [expr {[view_state] eq $before}] \
            [llength [glob -nocomplain -directory [file join $root build] stage.*]]
    } -result {1 1 1 0}
}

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

cleanupTests
