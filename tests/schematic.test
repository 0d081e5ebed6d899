package require tcltest
namespace import ::tcltest::*

namespace eval schematic_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root gen schematic.tcl]
    variable cases [file join $root tests cases]
    variable folders {}
}

# The writer's procs are tried directly too. Sourced, the script runs nothing.
source $schematic_test::script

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
    foreach view [glob -directory $schematic_test::default cells/*.spice cdl/*.cdl] {
        lappend firsts [lindex [split [schematic_test::read_text $view] \n] 0]
    }
    join [lsort -unique $firsts] \n
} -result {* Generated by gen/schematic.tcl from gen/cells/shd_endcap.tcl; do not edit.
* Generated by gen/schematic.tcl from gen/cells/shd_mux2.tcl; do not edit.
* Generated by gen/schematic.tcl from gen/cells/shd_sens.tcl and tests/cases/config_good.tcl; do not edit.
* Generated by gen/schematic.tcl from gen/cells/shd_skinv.tcl and tests/cases/config_good.tcl; do not edit.
* Generated by gen/schematic.tcl from gen/cells/shd_tbuf.tcl and tests/cases/config_good.tcl; do not edit.
* Generated by gen/schematic.tcl from gen/cells/shd_tbuf_leg.tcl and tests/cases/config_good.tcl; do not edit.}

test schematic-3.4 {the end cap has supply ports and no devices} -body {
    set path [file join $schematic_test::default cells shd_endcap.spice]
    list [schematic_test::subckt_line $path] [llength [schematic_test::devices $path]] \
        [llength [schematic_test::devices [file join $schematic_test::default cdl shd_endcap.cdl]]]
} -result {{.subckt shd_endcap VDD VSS} 0 0}

test schematic-3.5 {a generator run writes a schematic and a CDL view of each of the ten cells} -body {
    set outdir $schematic_test::default
    join [lsort [concat [glob -tails -directory $outdir cells/*] [glob -tails -directory $outdir cdl/*]]] \n
} -result {cdl/shd_endcap.cdl
cdl/shd_mux2.cdl
cdl/shd_nsens_f.cdl
cdl/shd_nsens_s.cdl
cdl/shd_psens_f.cdl
cdl/shd_psens_s.cdl
cdl/shd_skinv_hi.cdl
cdl/shd_skinv_lo.cdl
cdl/shd_tbuf3.cdl
cdl/shd_tbuf_leg.cdl
cells/shd_endcap.spice
cells/shd_mux2.spice
cells/shd_nsens_f.spice
cells/shd_nsens_s.spice
cells/shd_psens_f.spice
cells/shd_psens_s.spice
cells/shd_skinv_hi.spice
cells/shd_skinv_lo.spice
cells/shd_tbuf3.spice
cells/shd_tbuf_leg.spice}

# SKEW INVERTERS AND SENSORS
# The case file holds the netlist of the first schematic, line for line.
test schematic-5.1 {shd_psens_f is written line for line as the case file} -body {
    set written [split [schematic_test::read_text [file join $schematic_test::default cells shd_psens_f.spice]] \n]
    set expected [split [schematic_test::read_text [file join $schematic_test::cases sensor_psens_f.spice]] \n]
    set differ {}
    foreach line $written wanted $expected {
        if {$line ne $wanted} {
            lappend differ [list $line $wanted]
        }
    }
    list [llength $written] $differ
} -result {20 {}}

test schematic-5.2 {a skew inverter takes its sizes and lengths from the parameter file in both views} -body {
    set outdir [schematic_test::build config_sensor_at_limits.tcl]
    list [lrange [split [schematic_test::read_text [file join $outdir cells shd_skinv_hi.spice]] \n] 2 end-1] \
        [lrange [split [schematic_test::read_text [file join $outdir cdl shd_skinv_hi.cdl]] \n] 2 end-1]
} -result {{{.subckt shd_skinv_hi A ZN VDD VSS} {XMN ZN A VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1} {XMP ZN A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=3} {.ends shd_skinv_hi}} {{.SUBCKT shd_skinv_hi A ZN VDD VSS} {*.PININFO A:I ZN:O VDD:B VSS:B} {MN ZN A VSS VSS sg13_lv_nmos m=1 w=150.00n l=10.000u ng=1} {MP ZN A VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=3} .ENDS}}

# NMOS sensors set the node with an NMOS diode from TOP, and slow flags read it through hi, hi, lo.
test schematic-5.3 {an NMOS slow sensor with a diode-connected sink, in both views} -body {
    set outdir [schematic_test::build config_sensor_at_limits.tcl]
    set result {}
    foreach {view pattern} {cells/shd_nsens_s.spice {^X(MDIODE|MSINK|STAGE)} cdl/shd_nsens_s.cdl {^(MDIODE|MSINK|XSTAGE)}} {
        set text [schematic_test::read_text [file join $outdir $view]]
        lappend result {*}[lsearch -all -inline -regexp [split $text \n] $pattern]
    }
    join $result \n
} -result {XMDIODE TOP TOP NODE VSS sg13_lv_nmos w=10u l=1u ng=8
XMSINK NODE NODE VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1
XSTAGE1 NODE STAGE1 VDD VSS shd_skinv_hi
XSTAGE2 STAGE1 STAGE2 VDD VSS shd_skinv_hi
XSTAGE3 STAGE2 NS VDD VSS shd_skinv_lo
MDIODE TOP TOP NODE VSS sg13_lv_nmos m=1 w=10.000u l=1.000u ng=8
MSINK NODE NODE VSS VSS sg13_lv_nmos m=1 w=1.1u l=8.000u ng=1
XSTAGE1 NODE STAGE1 VDD VSS / shd_skinv_hi
XSTAGE2 STAGE1 STAGE2 VDD VSS / shd_skinv_hi
XSTAGE3 STAGE2 NS VDD VSS / shd_skinv_lo}

test schematic-5.4 {each sensor reads its node through its own chain to its own flag} -body {
    set result {}
    foreach cell {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
        set text [schematic_test::read_text [file join $schematic_test::default cells $cell.spice]]
        lappend result $cell [regexp -all -inline -line {^XSTAGE\d (\S+) (\S+) VDD VSS (\S+)$} $text]
    }
    set chains {}
    foreach {cell matches} $result {
        lappend chains $cell [lmap {line input output stage} $matches {list $input $output $stage}]
    }
    join $chains \n
} -result {shd_psens_f
{NODE STAGE1 shd_skinv_hi} {STAGE1 STAGE2 shd_skinv_lo} {STAGE2 PF shd_skinv_lo}
shd_psens_s
{NODE STAGE1 shd_skinv_hi} {STAGE1 STAGE2 shd_skinv_hi} {STAGE2 PS shd_skinv_lo}
shd_nsens_f
{NODE STAGE1 shd_skinv_hi} {STAGE1 STAGE2 shd_skinv_lo} {STAGE2 NF shd_skinv_lo}
shd_nsens_s
{NODE STAGE1 shd_skinv_hi} {STAGE1 STAGE2 shd_skinv_hi} {STAGE2 NS shd_skinv_lo}}

# DEVICE LINES
test schematic-6.1 {an instance is written with its cell last in SPICE and after a slash in CDL} -body {
    set instance {STAGE9 instance shd_skinv_lo {IN OUT VDD VSS}}
    list [schematic::spice_device $instance] [schematic::cdl_device $instance]
} -result {{XSTAGE9 IN OUT VDD VSS shd_skinv_lo} {XSTAGE9 IN OUT VDD VSS / shd_skinv_lo}}

test schematic-6.2 {each transistor is written with its own length in both views} -body {
    set result {}
    foreach length {0.13 0.5 2 8.25} {
        set device [list MX nmos D G S B 1 $length 1]
        lappend result [lindex [schematic::spice_device $device] end-1] \
            [lindex [schematic::cdl_device $device] end-1]
    }
    set result
} -result {l=0.13u l=130.00n l=0.5u l=500.00n l=2u l=2.000u l=8.25u l=8.25u}

test schematic-6.3 {a transistor without its length, in the old eight-field form, is refused} -body {
    schematic::spice_device {MX nmos D G S B 1 1}
} -returnCodes error -result {device 'MX nmos D G S B 1 1' is not {name nmos|pmos drain gate source bulk width length fingers}}

test schematic-6.4 {an instance without nets is refused} -body {
    schematic::cdl_device {STAGE1 instance shd_skinv_hi {}}
} -returnCodes error -result {device 'STAGE1 instance shd_skinv_hi {}' is not {name instance cell nets}}

test schematic-6.5 {an instance of a cell that the build does not have is refused} -body {
    schematic::check_instances shd_trial {CHAIN {{STAGE1 instance shd_skinv_mid {A Z VDD VSS}}}} \
        [registry::cells [config::load [file join $schematic_test::cases config_good.tcl]]]
} -returnCodes error -result {shd_trial: instance XSTAGE1 is of shd_skinv_mid, which is no cell of this build}

test schematic-6.6 {an instance with one net too few or too many is refused} -body {
    set cells [registry::cells [config::load [file join $schematic_test::cases config_good.tcl]]]
    set result {}
    foreach nets {{A Z VDD} {A Z VDD VSS X}} {
        catch {schematic::check_instances shd_trial [list CHAIN [list [list STAGE1 instance shd_skinv_hi $nets]]] $cells} message
        lappend result $message
    }
    lappend result [schematic::check_instances shd_trial {CHAIN {{STAGE1 instance shd_skinv_hi {A Z VDD VSS}}}} $cells]
} -result {{shd_trial: instance XSTAGE1 gives 3 nets for the 4 ports of shd_skinv_hi} {shd_trial: instance XSTAGE1 gives 5 nets for the 4 ports of shd_skinv_hi} {}}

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
    list $status [string match "*leg_weights: weight '0' is not a positive integer*" $output] \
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

# An rppd sink is written with its switch, in SPICE as the kit's subcircuit and
# in CDL with its value, 260 ohm a square over 200 squares.
test schematic-5.9 {an rppd sink and its switch are written in both views} -body {
    set outdir [schematic_test::build config_sensor_rppd_at_limits.tcl]
    set lines {}
    foreach view {cells/shd_psens_f.spice cdl/shd_psens_f.cdl} {
        foreach line [split [schematic_test::read_text [file join $outdir $view]] \n] {
            if {[string match *SINK* $line] && [string index $line 0] ne "*"} {
                lappend lines $line
            }
        }
    }
    set lines
} -result {{XRSINK NODE SINKX VSS rppd w=0.5u l=100u b=0 m=1} {XMSINKSWITCH SINKX RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2} {RRSINK NODE SINKX 52000 $SUB=VSS $[res_rppd] m=1 l=100.000u w=500.00n} {MSINKSWITCH SINKX RST VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=2}}

test schematic-5.10 {a resistor of a body with no sheet resistance is refused} -body {
    schematic::spice_device {RSINK resistor rhigh NODE SINKX VSS 0.5 10}
} -returnCodes error -match glob -result {device * is not {name resistor rppd plus minus body width length}}

# A mixed sink is the rppd sink and its switch with an NMOS on RST from NODE
# to VSS beside them, written last in the section.
test schematic-5.11 {a mixed sink writes its rppd, its switch and its NMOS in both views} -body {
    set outdir [schematic_test::build config_sensor_mixed_at_limits.tcl]
    set lines {}
    foreach view {cells/shd_psens_f.spice cdl/shd_psens_f.cdl} {
        foreach line [split [schematic_test::read_text [file join $outdir $view]] \n] {
            if {[string match *SINK* $line] && [string index $line 0] ne "*"} {
                lappend lines $line
            }
        }
    }
    join $lines \n
} -result {XRSINK NODE SINKX VSS rppd w=0.5u l=100u b=0 m=1
XMSINKSWITCH SINKX RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMSINKMOS NODE RST VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=3
RRSINK NODE SINKX 52000 $SUB=VSS $[res_rppd] m=1 l=100.000u w=500.00n
MSINKSWITCH SINKX RST VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=2
MSINKMOS NODE RST VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=3}

test schematic-5.12 {an NMOS sensor's mixed sink takes its own NMOS sizes, and rst and rppd sinks write no MSINKMOS} -body {
    set outdir [schematic_test::build config_sensor_mixed_at_limits.tcl]
    set result {}
    foreach view {cells/shd_nsens_s.spice cdl/shd_nsens_s.cdl cells/shd_nsens_f.spice} {
        set text [schematic_test::read_text [file join $outdir $view]]
        lappend result [lsearch -all -inline -regexp [split $text \n] {^[XR]?(RSINK|MSINKMOS|MSINK )}]
    }
    set text [schematic_test::read_text [file join [schematic_test::build config_sensor_rppd_at_limits.tcl] cells shd_psens_f.spice]]
    lappend result [regexp -all {MSINKMOS} $text]
    join $result \n
} -result {{XRSINK NODE SINKX VSS rppd w=0.5u l=0.5u b=0 m=1} {XMSINKMOS NODE RST VSS VSS sg13_lv_nmos w=20u l=10u ng=2}
{RRSINK NODE SINKX 260 $SUB=VSS $[res_rppd] m=1 l=500.00n w=500.00n} {MSINKMOS NODE RST VSS VSS sg13_lv_nmos m=1 w=20.000u l=10.000u ng=2}
{XMSINK NODE RST VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1}
0}

# CLEANUP
foreach folder $schematic_test::folders {
    file delete -force $folder
}

cleanupTests
