source [file join [file dirname [file normalize [info script]]] registry.tcl]

namespace eval verilog {}

# PORT DECLARATIONS
# Bus bits are gathered into one vector, declared where the first bit stands.
proc verilog::declarations {cell} {
    set names {}
    set lines {}
    foreach port [dict get $cell ports] {
        set keyword [dict get {input input output output tristate output inout inout} \
            [dict get $port direction]]
        if {[dict exists $port bus]} {
            if {[dict get $port bit] != 0} {
                continue
            }
            set name [dict get $port bus]
            lappend lines "    $keyword \[[expr {[dict get $port width] - 1}]:0\] $name;"
        } else {
            set name [dict get $port name]
            lappend lines "    $keyword $name;"
        }
        lappend names $name
    }
    return [list $names $lines]
}

proc verilog::model {cell notice} {
    set name [dict get $cell name]
    lassign [declarations $cell] names lines
    set text "// [dict get $cell about]\n// $notice\n`timescale 1ns/1ps\n\n"
    append text "module $name ([join $names {, }]);\n"
    append text [join $lines \n]\n

    # FUNCTION
    # An output with no function, such as a sensor flag, which follows the
    # process corner, is declared and left undriven.
    set enables [dict get $cell enable]
    set undriven {}
    foreach port [dict get $cell ports] {
        set port_name [dict get $port name]
        if {[dict exists $port bus]} {
            set port_name [dict get $port bus]
        }
        if {[dict get $port direction] in {output tristate} && $port_name ni $undriven
                && ![dict exists [dict get $cell function] $port_name]} {
            lappend undriven $port_name
        }
    }
    if {[llength $undriven] > 0} {
        set verb [expr {[llength $undriven] == 1 ? "has" : "have"}]
        if {[dict size [dict get $cell function]] == 0} {
            set consequence "so this model only declares the ports"
        } else {
            set consequence "so this model leaves [expr {[llength $undriven] == 1 ? "it" : "them"}] undriven"
        }
        append text "\n    // [join $undriven { and }] $verb no logic function of the inputs, $consequence.\n"
    }
    foreach {output expression} [dict get $cell function] {
        if {[dict exists $enables $output]} {
            set enable [dict get $enables $output]
            append text "\n    assign $output = ($enable) ? $expression : 1'bz;\n"
        } else {
            append text "\n    assign $output = $expression;\n"
        }
    }
    append text "endmodule\n"
    return $text
}

# WRITE
proc verilog::main {config_path outdir} {
    set config [config::load $config_path]
    set config_name [config::name $config_path $registry::root]
    file mkdir $outdir
    foreach cell [registry::cells $config] {
        set notice [registry::notice gen/verilog.tcl \
            [linsert [registry::sources $cell $config_name] 0 gen/registry.tcl]]
        set channel [open [file join $outdir [dict get $cell name].v] w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel [model $cell $notice]
        close $channel
    }
}

# COMMAND LINE
registry::writer [info script] verilog verilog::main
