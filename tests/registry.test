package require tcltest
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root gen config.tcl]
source [file join $root gen registry.tcl]
source [file join $root gen verilog.tcl]

proc case {name} {
    return [config::load [file join $::cases config_$name.tcl]]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Python's tomllib reads the signoff configuration.
proc read_toml {path} {
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    return [json::json2dict [exec python3 -c $script $path]]
}

# Records are tried in their own namespace, so that the project's records stay as they are.
proc try_record {fields} {
    set saved $registry::records
    set registry::records {}
    try {
        registry::record shd_trial $fields
    } finally {
        set registry::records $saved
    }
}

set good_fields {
    about "A trial cell."
    file shd_trial
    layout drawn
    ports {A input signal Z output signal VDD inout power VSS inout ground}
    function {Z A}
    enable {}
    parameters no
}

# RECORDS
test registry-1.1 {the default parameter file gives the ten cells in build order} -body {
    registry::names [config::load [file join $root configs default.tcl]]
} -result {shd_endcap shd_tbuf_leg shd_tbuf3 shd_mux2 shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}

test registry-1.2 {a record without a function is refused} -body {
    try_record [dict remove $good_fields function]
} -returnCodes error -result {registry record shd_trial has no function}

test registry-1.3 {an unknown key is refused} -body {
    try_record [dict merge $good_fields {colour red}]
} -returnCodes error -result {registry record shd_trial has an unknown key colour}

test registry-1.4 {an unknown port direction is refused} -body {
    try_record [dict replace $good_fields ports {A sideways signal}]
} -returnCodes error -result {registry record shd_trial: port A has direction 'sideways'}

test registry-1.5 {an unknown port use is refused} -body {
    try_record [dict replace $good_fields ports {VDD inout supply}]
} -returnCodes error -result {registry record shd_trial: port VDD has use 'supply'}

test registry-1.6 {a cell given twice is refused} -body {
    registry::record shd_tbuf_leg $good_fields
} -returnCodes error -result {registry record shd_tbuf_leg is given twice}

test registry-1.7 {parameters other than yes or no are refused} -body {
    try_record [dict replace $good_fields parameters maybe]
} -returnCodes error -result {registry record shd_trial: parameters is yes or no}

test registry-1.8 {a function of a port that is no output is refused} -body {
    try_record [dict replace $good_fields function {A Z}]
} -returnCodes error -result {registry record shd_trial: function of A, which is not an output port}

test registry-1.9 {a three-state port without an enable is refused} -body {
    try_record [dict replace $good_fields ports {A input signal Z tristate signal}]
} -returnCodes error -result {registry record shd_trial: three-state port Z has no enable}

test registry-1.10 {an enable of an input is refused} -body {
    try_record [dict replace $good_fields enable {A Z}]
} -returnCodes error -result {registry record shd_trial: enable of A, which is not an output port}

test registry-1.11 {a record without a layout key is refused} -body {
    try_record [dict remove $good_fields layout]
} -returnCodes error -result {registry record shd_trial has no layout}

test registry-1.12 {a layout other than drawn or none is refused} -body {
    try_record [dict replace $good_fields layout later]
} -returnCodes error -result {registry record shd_trial: layout is drawn or none}

# The procs are looked for in namespace shd_trial, which the test makes and removes.
test registry-1.13 {a drawn cell without a draw proc is refused} -setup {
    namespace eval ::shd_trial {proc devices {config} {return {}}}
} -body {
    registry::check_procs shd_trial $good_fields
} -cleanup {
    namespace delete ::shd_trial
} -returnCodes error -result {registry record shd_trial: layout drawn, but gen/cells/shd_trial.tcl has no proc shd_trial::draw}

test registry-1.14 {a cell without a devices proc is refused, drawn or not} -setup {
    namespace eval ::shd_trial {proc draw {config} {return 0}}
} -body {
    list [catch {registry::check_procs shd_trial $good_fields} message] $message \
        [catch {registry::check_procs shd_trial [dict replace $good_fields layout none]} message] $message
} -cleanup {
    namespace delete ::shd_trial
} -result {1 {registry record shd_trial: gen/cells/shd_trial.tcl has no proc shd_trial::devices} 1 {registry record shd_trial: gen/cells/shd_trial.tcl has no proc shd_trial::devices}}

test registry-1.15 {a schematic-only cell needs no draw proc} -setup {
    namespace eval ::shd_trial {proc devices {config} {return {}}}
} -body {
    registry::check_procs shd_trial [dict replace $good_fields layout none]
} -cleanup {
    namespace delete ::shd_trial
} -result {}

test registry-1.16 {the skew inverters and sensors have their ports in order} -body {
    set result {}
    foreach cell [lrange [registry::cells [case good]] 4 end] {
        lappend result [dict get $cell name] \
            [join [lmap port [dict get $cell ports] {list [dict get $port name] [dict get $port direction]}]]
    }
    join $result \n
} -result {shd_skinv_hi
A input ZN output VDD inout VSS inout
shd_skinv_lo
A input ZN output VDD inout VSS inout
shd_psens_f
RST input PF output VDD inout VSS inout
shd_psens_s
RST input PS output VDD inout VSS inout
shd_nsens_f
RST input NF output VDD inout VSS inout
shd_nsens_s
RST input NS output VDD inout VSS inout}

test registry-1.17 {the skew inverters invert and the sensors have no function} -body {
    lmap cell [lrange [registry::cells [case good]] 4 end] {dict get $cell function}
} -result {{ZN {!A}} {ZN {!A}} {} {} {} {}}

# DRAWN CELLS
test registry-1.18 {the end cap, the drivers, shd_mux2, the skew inverters and shd_psens_f are drawn} -body {
    list [registry::drawn [case good]] [registry::drawn [case good_mux2]]
} -result {{shd_endcap shd_tbuf_leg shd_tbuf3 shd_mux2 shd_skinv_hi shd_skinv_lo shd_psens_f} {shd_endcap shd_tbuf_leg shd_tbuf2_w13 shd_mux2 shd_skinv_hi shd_skinv_lo shd_psens_f}}

test registry-1.21 {shd_mux2 has A0, A1, S and X in order and selects A1 while S is high} -body {
    set cell [lindex [registry::cells [case good]] 3]
    list [dict get $cell name] [lmap port [dict get $cell ports] {dict get $port name}] \
        [dict get $cell function] [dict get $cell parameters]
} -result {shd_mux2 {A0 A1 S X VDD VSS} {X {S ? A1 : A0}} no}

test registry-1.19 {the other three sensors are schematic only} -body {
    registry::schematic_only [case good]
} -result {shd_psens_s shd_nsens_f shd_nsens_s}

test registry-1.20 {drawn and schematic-only cells together are every cell} -body {
    set config [case good]
    expr {[lsort [concat [registry::drawn $config] [registry::schematic_only $config]]] eq [lsort [registry::names $config]]}
} -result 1

# RESOLVED CELLS
test registry-2.1 {EN is as wide as the parameter file's legs} -body {
    set result {}
    foreach name {good two_binary} {
        set cell [lindex [registry::cells [case $name]] 2]
        lappend result [join [lmap port [dict get $cell ports] {dict get $port name}]]
    }
    set result
} -result {{A EN[0] EN[1] EN[2] Z VDD VSS} {A EN[0] EN[1] Z VDD VSS}}

# Weights {1 2 4} and {4 2 1} differ only in order, so a name that ignored the
# order would show here.
test registry-2.2 {the driver's name tells its weights apart} -body {
    lmap name {good reversed weights_equal two_binary good_mux2 weights_at_limit} {
        lindex [registry::names [case $name]] 2
    }
} -result {shd_tbuf3 shd_tbuf3_w421 shd_tbuf3_w111 shd_tbuf2 shd_tbuf2_w13 shd_tbuf3_w555}

test registry-2.3 {only the cells that depend on the parameter file name it} -body {
    join [lmap cell [registry::cells [case good]] {registry::sources $cell configs/trial.tcl}] \n
} -result {gen/cells/shd_endcap.tcl
gen/cells/shd_tbuf_leg.tcl configs/trial.tcl
gen/cells/shd_tbuf.tcl configs/trial.tcl
gen/cells/shd_mux2.tcl
gen/cells/shd_skinv.tcl configs/trial.tcl
gen/cells/shd_skinv.tcl configs/trial.tcl
gen/cells/shd_sens.tcl configs/trial.tcl
gen/cells/shd_sens.tcl configs/trial.tcl
gen/cells/shd_sens.tcl configs/trial.tcl
gen/cells/shd_sens.tcl configs/trial.tcl}

test registry-2.4 {notices join their sources in plain English} -body {
    list [registry::notice gen/x.tcl {}] [registry::notice gen/x.tcl {a}] \
        [registry::notice gen/x.tcl {a b}] [registry::notice gen/x.tcl {a b c}]
} -result {{Generated by gen/x.tcl; do not edit.} {Generated by gen/x.tcl from a; do not edit.} {Generated by gen/x.tcl from a and b; do not edit.} {Generated by gen/x.tcl from a, b and c; do not edit.}}

# A name that reached a notice with a line end would end the comment line of a
# SPICE, CDL or Verilog view, so every notice is written printable.
test registry-2.5 {a notice holds a file name with line ends and a backslash on one line} -body {
    set notice [registry::notice gen/x.tcl [list "nl\n.param injected=1\n.tcl" "a\\"]]
    list [llength [split $notice \n]] $notice
} -result {1 {Generated by gen/x.tcl from nl\x0a.param injected=1\x0a.tcl and a\x5c; do not edit.}}

# SIGNOFF CONFIGURATION
# The cell list names the driver through the variable driver, whose default is
# the default build's and whose value for another build bin/shard vars gives.
test registry-3.1 {signoff's cell list is the registry's drawn cells for the default build} -body {
    set toml [read_toml [file join $root signoff shd.toml]]
    set driver [dict get $toml vars driver]
    set cells [lmap cell [dict get $toml library cells] {string map [list {$driver} $driver] $cell}]
    expr {$cells eq [registry::drawn [config::load [file join $root configs default.tcl]]]}
} -result 1

# A schematic-only cell has no layout and no LEF. A sensor names the bench that
# stands in for the logic check, with its reason.
# An entry with no layout key gives a drawn cell its own values. The others are
# the schematic-only cells, with an empty layout and no LEF.
test registry-3.4 {signoff's extra cells are the registry's schematic-only cells, without layout or LEF} -body {
    set toml [read_toml [file join $root signoff shd.toml]]
    set result {}
    set unlaid {}
    foreach cell [dict get $toml cell] {
        set layout [expr {[dict exists $cell layout] ? [dict get $cell layout] : "-"}]
        set lef [expr {[dict exists $cell lef] ? [dict get $cell lef] : "-"}]
        lappend result [dict get $cell name] $layout $lef \
            [expr {[dict exists $cell bench] ? [dict get $cell bench] : "-"}] \
            [expr {[dict exists $cell reason] && [dict get $cell reason] ne ""}]
        if {$layout eq ""} {
            lappend unlaid [dict get $cell name]
        }
    }
    list [expr {$unlaid eq [registry::schematic_only [config::load [file join $root configs default.tcl]]]}] $result
} -result {1 {shd_psens_f - - sensor_table 1 shd_psens_s {} {} sensor_table 1 shd_nsens_f {} {} sensor_table 1 shd_nsens_s {} {} sensor_table 1}}

# The Makefile names the second build's parameter file, and bin/shard vars
# gives signoff that file's driver from the registry.
test registry-3.2 {signoff's driver for the Makefile's second build is the registry's} -body {
    regexp -line {^TWO_LEGS_CONFIG = (\S+)$} [read_file [file join $root Makefile]] -> config
    regexp -line {^TWO_LEGS_BUILD = (\S+)$} [read_file [file join $root Makefile]] -> folder
    set vars [exec tclsh [file join $root bin shard] vars [file join $root $config] [file join $root $folder]]
    regexp {driver=(\S+)} $vars -> driver
    list $driver [lindex [registry::names [config::load [file join $root $config]]] 2]
} -result {shd_tbuf2_w13 shd_tbuf2_w13}

test registry-3.3 {a garbled signoff configuration fails to read} -body {
    read_toml [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*TOML*}

# VERILOG MODELS
test registry-4.1 {the driver's model declares EN as a vector of its legs} -body {
    set result {}
    foreach name {good two_binary} {
        set cell [lindex [registry::cells [case $name]] 2]
        set text [verilog::model $cell notice]
        lappend result [regexp -inline -line {^ *input \[.*$} $text] \
            [regexp -inline -line {^module .*$} $text]
    }
    set result
} -result {{{    input [2:0] EN;}} {{module shd_tbuf3 (A, EN, Z, VDD, VSS);}} {{    input [1:0] EN;}} {{module shd_tbuf2 (A, EN, Z, VDD, VSS);}}}

test registry-4.2 {a three-state output is an output that floats when its enable is low} -body {
    set text [verilog::model [lindex [registry::cells [case good]] 1] notice]
    list [regexp -inline -line {^ *output .*$} $text] [regexp -inline -line {^ *assign .*$} $text]
} -result {{{    output Z;}} {{    assign Z = (EN) ? A : 1'bz;}}}

test registry-4.3 {the end cap's model has supplies and no assignment} -body {
    set text [verilog::model [lindex [registry::cells [case good]] 0] notice]
    list [regexp -all -line {^ *inout } $text] [regexp -all {assign} $text]
} -result {2 0}

test registry-4.5 {a skew inverter's model assigns the inverse of A} -body {
    set text [verilog::model [lindex [registry::cells [case good]] 4] notice]
    list [regexp -inline -line {^module .*$} $text] [regexp -inline -line {^ *assign .*$} $text]
} -result {{{module shd_skinv_hi (A, ZN, VDD, VSS);}} {{    assign ZN = !A;}}}

test registry-4.6 {a sensor's model declares its ports, assigns nothing and says why in one line} -body {
    set result {}
    foreach cell [lrange [registry::cells [case good]] 6 end] {
        set text [verilog::model $cell notice]
        lappend result [regexp -all {assign} $text] [regexp -all -line {^ *output } $text] \
            [regexp -all -inline -line {^ +//.*$} $text]
    }
    set result
} -result {0 1 {{    // PF has no logic function of the inputs, so this model only declares the ports.}} 0 1 {{    // PS has no logic function of the inputs, so this model only declares the ports.}} 0 1 {{    // NF has no logic function of the inputs, so this model only declares the ports.}} 0 1 {{    // NS has no logic function of the inputs, so this model only declares the ports.}}}

test registry-4.7 {an output without a function beside one with a function is named as undriven} -body {
    set cell [dict create about trial name shd_trial enable {} function {Z A} ports [list \
        [dict create name A direction input use signal] [dict create name Z direction output use signal] \
        [dict create name Y direction output use signal]]]
    set text [verilog::model $cell notice]
    list [regexp -all -inline -line {^ +//.*$} $text] [regexp -all -inline -line {^ *assign .*$} $text]
} -result {{{    // Y has no logic function of the inputs, so this model leaves it undriven.}} {{    assign Z = A;}}}

test registry-4.4 {the committed models equal the ones the writer makes from the default file} -body {
    set folder [makeDirectory verilog_default]
    verilog::main [file join $root configs default.tcl] $folder
    set differ {}
    foreach cell [registry::names [config::load [file join $root configs default.tcl]]] {
        if {[read_file [file join $folder $cell.v]] ne [read_file [file join $root cells $cell.v]]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

cleanupTests
