set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen verilog.tcl]
source [file join $root char liberty.tcl]

namespace eval specify {
    # Every specify delay is the typical Liberty table's entry at this slew and
    # load index, 0.1 ns and 0.02 pF in both grids. A disable table has the
    # slew index alone.
    variable slew_index 1
    variable load_index 1
}

proc specify::fail {message} {
    return -code error -level 2 -errorcode {SHARD SPECIFY} $message
}

# The entry of a table at the chosen point, as Liberty writes it.
proc specify::entry {table} {
    variable slew_index
    variable load_index
    set rows [liberty::rows $table]

    # A table over slew alone is one row.
    if {[llength $rows] == 1} {
        set value [lindex $rows 0 $slew_index]
        if {$value eq {}} {
            fail "[dict get $table kind] has no slew entry $slew_index"
        }
        return $value
    }
    set row [lindex $rows $slew_index]
    if {$row eq {}} {
        fail "[dict get $table kind] has no slew row $slew_index"
    }
    set value [lindex $row $load_index]
    if {$value eq {}} {
        fail "[dict get $table kind] has no load column $load_index"
    }
    return $value
}

# A Liberty condition as a Verilog one. Both write !, & and | alike.
proc specify::condition {when} {
    if {![regexp {^[A-Za-z0-9_\[\]!&|()]*$} $when]} {
        fail "cannot write the condition '$when' in Verilog"
    }
    return [string map {& " & " | " | "} $when]
}

proc specify::table {timing kind} {
    foreach child [dict get $timing groups] {
        if {[dict get $child kind] eq $kind} {
            return $child
        }
    }
    fail "a timing group of [liberty::attribute $timing related_pin] has no $kind"
}

# PATHS
# One path per timing group of an output, or for three-state arcs one per
# enable pin and condition with six delays: 0-1 and 1-0 take the enable's rise
# and fall, 0-Z and 1-Z the disable's, Z-1 and Z-0 the enable's again.
proc specify::paths {cell} {
    set lines {}
    foreach pin [liberty::pins $cell] {
        if {[liberty::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex [dict get $pin names] 0]
        set three_state {}
        foreach timing [liberty::children $pin timing] {
            set related [liberty::attribute $timing related_pin]
            set kind [liberty::attribute $timing timing_type combinational]
            set when [liberty::attribute $timing when 1]
            set rise [entry [table $timing cell_rise]]
            set fall [entry [table $timing cell_fall]]
            if {$kind eq "combinational"} {
                lappend lines [path $when $related $output [list $rise $fall]]
                continue
            }
            dict set three_state [list $related $when] $kind [list $rise $fall]
        }
        dict for {key delays} $three_state {
            lassign $key related when
            foreach kind {three_state_enable three_state_disable} {
                if {![dict exists $delays $kind]} {
                    fail "$output has no $kind from $related when $when"
                }
            }
            lassign [dict get $delays three_state_enable] zero_one one_zero
            lassign [dict get $delays three_state_disable] zero_z one_z
            lappend lines [path $when $related $output [list $zero_one $one_zero $zero_z $zero_one $one_z $one_zero]]
        }
    }
    return $lines
}

proc specify::path {when related output delays} {
    set text "($related => $output) = ([join $delays {, }]);"
    if {$when ne "1"} {
        set text "if ([condition $when]) $text"
    }
    return "        $text"
}

# MODELS
# Each cell's functional model from the registry, with the specify block of
# its typical Liberty cell where the library has one.
proc specify::models {config_path library_path} {
    set config [config::load $config_path]
    set config_name [config::name $config_path $registry::root]
    set library [liberty::read_file $library_path]
    set named {}
    foreach cell [liberty::children $library cell] {
        dict set named [lindex [dict get $cell names] 0] $cell
    }
    set text {}
    foreach cell [registry::cells $config] {
        set name [dict get $cell name]
        set notice [registry::notice char/verilog.tcl [linsert [registry::sources $cell $config_name] 0 gen/registry.tcl]]
        set notice [config::printable "$notice Specify delays are from [file tail $library_path]."]
        set model [verilog::model $cell $notice]
        if {[dict exists $named $name]} {
            set lines [paths [dict get $named $name]]
            if {[llength $lines] > 0} {
                set block "\n    specify\n[join $lines \n]\n    endspecify\n"
                set model [string replace $model [string last "endmodule" $model] end "${block}endmodule\n"]
            }
        }
        append text $model \n
    }
    return $text
}

proc specify::main {config_path library_path output} {
    set text [models $config_path $library_path]
    file mkdir [file dirname $output]
    set channel [open $output w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl CONFIG LIBERTY OUTPUT"
        exit 2
    }
    if {[catch {specify::main {*}$::argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
