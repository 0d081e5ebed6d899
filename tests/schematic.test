package require tcltest
namespace import ::tcltest::*

namespace eval schematic_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root gen schematic.tcl]
    variable cases [file join $root tests cases]
    variable folders {}
}

# HELPERS
proc schematic_test::scratch {} {
    variable folders
    close [file tempfile path shard_schematic]
    file delete $path
    file mkdir $path
    lappend folders $path
    return $path
}

# Run the generator and return its exit status followed by its output.
proc schematic_test::generate {config outdir} {
    variable script
    set status [catch {exec [info nameofexecutable] $script $config $outdir 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "generator did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc schematic_test::build {config} {
    variable cases
    set outdir [file join [scratch] views]
    lassign [generate [file join $cases $config] $outdir] status output
    if {$status != 0} {
        error "generator failed: $output"
    }
    return $outdir
}

proc schematic_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Names in a folder, hidden ones included, without . and .. entries.
proc schematic_test::entries {folder} {
    set names [glob -nocomplain -tails -directory $folder * .*]
    return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
}

proc schematic_test::micrometres {value} {
    if {![regexp {^([0-9]+(?:\.[0-9]+)?)(u|n)$} $value -> number unit]} {
        error "cannot read width '$value'"
    }
    return [expr {$unit eq "u" ? $number : $number / 1000.0}]
}

# Devices of a netlist as dicts of name, type, drain, gate, source, bulk, width
# in micrometres and fingers, from .spice (X instances) or .cdl (M instances).
proc schematic_test::devices {path} {
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^[XM]} $line]} {
            continue
        }
        set fields [split $line " "]
        lassign $fields name drain gate source bulk model
        set parameters {}
        foreach field [lrange $fields 6 end] {
            lassign [split $field =] key value
            dict set parameters $key $value
        }
        if {![regexp {^sg13_lv_(nmos|pmos)$} $model -> type]} {
            error "unknown device model '$model' in $line"
        }
        lappend devices [dict create name $name type $type drain $drain gate $gate \
            source $source bulk $bulk width [micrometres [dict get $parameters w]] \
            fingers [dict get $parameters ng]]
    }
    return $devices
}

# Total width and fingers of each device type with drain or source on net.
proc schematic_test::on_net {devices net} {
    set totals {nmos {0.0 0} pmos {0.0 0}}
    foreach device $devices {
        if {[dict get $device drain] ne $net && [dict get $device source] ne $net} {
            continue
        }
        set type [dict get $device type]
        lassign [dict get $totals $type] width fingers
        dict set totals $type [list [expr {$width + [dict get $device width]}] \
            [expr {$fingers + [dict get $device fingers]}]]
    }
    return $totals
}

proc schematic_test::near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

proc schematic_test::subckt_line {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt } $line]} {
            return $line
        }
    }
    error "no .subckt line in $path"
}

set schematic_test::default [schematic_test::build config_good.tcl]

# UNIT LEG
test schematic-1.1 {the unit leg has twelve devices in both views} -body {
    set outdir $schematic_test::default
    list [llength [schematic_test::devices [file join $outdir cells shd_tbuf_leg.spice]]] \
        [llength [schematic_test::devices [file join $outdir cdl shd_tbuf_leg.cdl]]]
} -result {12 12}

test schematic-1.2 {the unit leg drives Z with 0.74 um of NMOS and 1.5 um of PMOS} -body {
    set result {}
    foreach view {cells/shd_tbuf_leg.spice cdl/shd_tbuf_leg.cdl} {
        set totals [schematic_test::on_net \
            [schematic_test::devices [file join $schematic_test::default $view]] Z]
        lassign [dict get $totals nmos] n_width n_fingers
        lassign [dict get $totals pmos] p_width p_fingers
        lappend result [schematic_test::near $n_width 0.74] $n_fingers \
            [schematic_test::near $p_width 1.5] $p_fingers
    }
    set result
} -result {1 1 1 2 1 1 1 2}

test schematic-1.3 {the leg ports are A EN Z VDD VSS in both views} -body {
    list [schematic_test::subckt_line [file join $schematic_test::default cells shd_tbuf_leg.spice]] \
        [schematic_test::subckt_line [file join $schematic_test::default cdl shd_tbuf_leg.cdl]]
} -result {{.subckt shd_tbuf_leg A EN Z VDD VSS} {.SUBCKT shd_tbuf_leg A EN Z VDD VSS}}

test schematic-1.4 {every device is at L = 0.13 um} -body {
    set lengths {}
    foreach view {cells/shd_tbuf_leg.spice cdl/shd_tbuf_leg.cdl} {
        set text [schematic_test::read_text [file join $schematic_test::default $view]]
        lappend lengths {*}[lsort -unique [regexp -all -inline {l=[^ \n]+} $text]]
    }
    set lengths
} -result {l=0.13u l=130.00n}

# SEGMENTED DRIVER
test schematic-2.1 {weights 1 2 4 give Z seven units of NMOS and PMOS} -body {
    set totals [schematic_test::on_net \
        [schematic_test::devices [file join $schematic_test::default cells shd_tbuf3.spice]] Z]
    lassign [dict get $totals nmos] n_width n_fingers
    lassign [dict get $totals pmos] p_width p_fingers
    list [schematic_test::near $n_width [expr {7 * 0.74}]] $n_fingers \
        [schematic_test::near $p_width [expr {7 * 1.5}]] $p_fingers
} -result {1 7 1 14}

test schematic-2.2 {the CDL view of the segmented driver has the same output widths} -body {
    set totals [schematic_test::on_net \
        [schematic_test::devices [file join $schematic_test::default cdl shd_tbuf3.cdl]] Z]
    list [schematic_test::near [lindex [dict get $totals nmos] 0] [expr {7 * 0.74}]] \
        [schematic_test::near [lindex [dict get $totals pmos] 0] [expr {7 * 1.5}]]
} -result {1 1}

test schematic-2.3 {the segmented driver ports are A EN[0] EN[1] EN[2] Z VDD VSS} -body {
    schematic_test::subckt_line [file join $schematic_test::default cells shd_tbuf3.spice]
} -result {.subckt shd_tbuf3 A EN[0] EN[1] EN[2] Z VDD VSS}

test schematic-2.4 {the segmented driver has twelve devices a leg} -body {
    llength [schematic_test::devices [file join $schematic_test::default cells shd_tbuf3.spice]]
} -result 36

# Weights {4 2 1} put the widest leg on EN[0], so a swap of indices shows.
test schematic-2.5 {leg i takes weight i and EN[i] in both orders of weights} -body {
    set result {}
    foreach {config cell weights} {config_good.tcl shd_tbuf3 {1 2 4} config_reversed.tcl shd_tbuf3_w421 {4 2 1}} {
        set outdir [schematic_test::build $config]
        set devices [schematic_test::devices [file join $outdir cells $cell.spice]]
        foreach index {0 1 2} weight $weights {
            set n_width 0.0
            set strays 0
            foreach device $devices {
                if {[dict get $device gate] eq "L${index}_NG" && [dict get $device drain] eq "Z"} {
                    set n_width [expr {$n_width + [dict get $device width]}]
                }
                if {[dict get $device gate] eq "EN\[$index\]"} {
                    foreach net [list [dict get $device drain] [dict get $device source]] {
                        if {$net ni {VDD VSS} && ![string match L${index}_* $net]} {
                            incr strays
                        }
                    }
                }
            }
            lappend result [schematic_test::near $n_width [expr {0.74 * $weight}]] $strays
        }
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

test schematic-2.6 {the output devices of each leg have one finger a unit of NMOS and two of PMOS} -body {
    set devices [schematic_test::devices [file join $schematic_test::default cells shd_tbuf3.spice]]
    set fingers {}
    foreach device $devices {
        if {[dict get $device drain] eq "Z"} {
            lappend fingers [dict get $device gate] [dict get $device fingers]
        }
    }
    set fingers
} -result {L0_NG 1 L0_PG 2 L1_NG 2 L1_PG 4 L2_NG 4 L2_PG 8}

# VIEW FORM
test schematic-3.1 {CDL device lines take the kit's form} -body {
    set bad {}
    foreach cell {shd_tbuf_leg shd_tbuf3} {
        set text [schematic_test::read_text [file join $schematic_test::default cdl $cell.cdl]]
        foreach line [split $text \n] {
            if {[string match M* $line] && ![regexp \
                    {^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos m=1 w=([0-9]+\.[0-9]{2}n|[0-9]+\.[0-9]+u) l=130\.00n ng=[0-9]+$} \
                    $line]} {
                lappend bad $line
            }
        }
    }
    set bad
} -result {}

test schematic-3.2 {CDL views carry a PININFO line after the subckt line} -body {
    set lines [split [schematic_test::read_text [file join $schematic_test::default cdl shd_tbuf3.cdl]] \n]
    set at [lsearch -regexp $lines {^\.SUBCKT }]
    lindex $lines $at+1
} -result {*.PININFO A:I EN[0]:I EN[1]:I EN[2]:I Z:O VDD:B VSS:B}

test schematic-3.3 {each view opens with a notice that names the parameter file only where the cell depends on it} -body {
    set firsts {}
    foreach view {cells/shd_tbuf_leg.spice cells/shd_tbuf3.spice cells/shd_endcap.spice
                  cdl/shd_tbuf_leg.cdl cdl/shd_tbuf3.cdl cdl/shd_endcap.cdl} {
        lappend firsts [lindex [split [schematic_test::read_text \
            [file join $schematic_test::default $view]] \n] 0]
    }
    lsort -unique $firsts
} -result {{* Generated by gen/schematic.tcl from gen/cells/shd_endcap.tcl; do not edit.} {* Generated by gen/schematic.tcl from gen/cells/shd_tbuf.tcl and tests/cases/config_good.tcl; do not edit.} {* Generated by gen/schematic.tcl from gen/cells/shd_tbuf_leg.tcl; do not edit.}}

test schematic-3.4 {the end cap has supply ports and no devices} -body {
    set path [file join $schematic_test::default cells shd_endcap.spice]
    list [schematic_test::subckt_line $path] [llength [schematic_test::devices $path]] \
        [llength [schematic_test::devices [file join $schematic_test::default cdl shd_endcap.cdl]]]
} -result {{.subckt shd_endcap VDD VSS} 0 0}

test schematic-3.5 {a generator run writes exactly six views} -body {
    set outdir $schematic_test::default
    lsort [concat [glob -tails -directory $outdir cells/*] [glob -tails -directory $outdir cdl/*]]
} -result {cdl/shd_endcap.cdl cdl/shd_tbuf3.cdl cdl/shd_tbuf_leg.cdl cells/shd_endcap.spice cells/shd_tbuf3.spice cells/shd_tbuf_leg.spice}

# REFUSALS
test schematic-4.1 {a bad config leaves an existing OUTDIR untouched} -body {
    set parent [schematic_test::scratch]
    set outdir [file join $parent views]
    file mkdir [file join $outdir cells]
    set channel [open [file join $outdir cells shd_tbuf_leg.spice] w]
    puts -nonewline $channel "earlier"
    close $channel
    lassign [schematic_test::generate [file join $schematic_test::cases config_weight_zero.tcl] $outdir] \
        status output
    list $status [string match "*leg_weights: weight 0 is not a positive integer*" $output] \
        [schematic_test::entries $parent] \
        [glob -tails -directory $outdir */*] \
        [schematic_test::read_text [file join $outdir cells shd_tbuf_leg.spice]]
} -result {1 1 views cells/shd_tbuf_leg.spice earlier}

test schematic-4.2 {a bad config does not create OUTDIR} -body {
    set parent [schematic_test::scratch]
    lassign [schematic_test::generate [file join $schematic_test::cases config_unknown_key.tcl] \
        [file join $parent views]] status output
    list $status [string match "*unknown key 'colour'*" $output] \
        [schematic_test::entries $parent]
} -result {1 1 {}}

test schematic-4.3 {a missing config fails} -body {
    set parent [schematic_test::scratch]
    lassign [schematic_test::generate [file join $schematic_test::cases config_absent.tcl] \
        [file join $parent views]] status output
    list $status [string match "*config_absent.tcl: no such parameter file*" $output] \
        [file exists [file join $parent views]]
} -result {1 1 0}

test schematic-4.4 {a wrong argument count fails with usage} -body {
    set status [catch {exec [info nameofexecutable] $schematic_test::script only_one 2>@1} output]
    list $status [string match usage:* $output]
} -result {1 1}

test schematic-4.5 {a run into an existing OUTDIR replaces the views and keeps other files} -body {
    set parent [schematic_test::scratch]
    set outdir [file join $parent views]
    file mkdir [file join $outdir cells]
    foreach name {shd_tbuf_leg.spice shd_tbuf_leg.v} {
        set channel [open [file join $outdir cells $name] w]
        puts -nonewline $channel "earlier"
        close $channel
    }
    lassign [schematic_test::generate [file join $schematic_test::cases config_good.tcl] $outdir] status
    list $status \
        [schematic_test::read_text [file join $outdir cells shd_tbuf_leg.v]] \
        [llength [schematic_test::devices [file join $outdir cells shd_tbuf_leg.spice]]] \
        [schematic_test::entries $parent]
} -result {0 earlier 12 views}

# CLEANUP
foreach folder $schematic_test::folders {
    file delete -force $folder
}

cleanupTests
