source [file join [file dirname [file normalize [info script]]] function.tcl]

namespace eval plan {}

# What is characterised in each cell follows from its registry record alone.
# Every input vector is tried, and each input's move from each side state is
# sorted by what it does to each output: a combinational edge, a three-state
# enable or disable, or nothing, which makes it a quiet state of that input.

proc plan::fail {message} {
    return -code error -level 2 -errorcode {SHARD PLAN} $message
}

# PINS
proc plan::pins {cell} {
    set inputs {}
    set outputs {}
    set tristate {}
    set widths {}
    foreach port [dict get $cell ports] {
        if {[dict get $port use] ne "signal"} {
            continue
        }
        if {[dict exists $port bus]} {
            dict set widths [dict get $port bus] [dict get $port width]
        }
        switch -- [dict get $port direction] {
            input {
                lappend inputs [dict get $port name]
            }
            output - tristate {
                lappend outputs [dict get $port name]
                dict set tristate [dict get $port name] [expr {[dict get $port direction] eq "tristate"}]
            }
            default {
                fail "[dict get $cell name]: port [dict get $port name] is a signal inout, which is not characterised"
            }
        }
    }
    return [list $inputs $outputs $tristate $widths]
}

# Every combination of levels of the names, the first name the most significant.
proc plan::vectors {names} {
    set found {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set at 0} {$at < $count} {incr at} {
            dict set levels [lindex $names $at] [expr {($code >> ($count - 1 - $at)) & 1}]
        }
        lappend found $levels
    }
    return $found
}

# An output's level: 0, 1 or z.
proc plan::level {output levels} {
    if {[dict exists $output enable] && ![function::value [dict get $output enable] $levels]} {
        return z
    }
    if {![dict exists $output function]} {
        return x
    }
    return [function::value [dict get $output function] $levels]
}

# CELL PLAN
# A cell with a three-state output is a driver, and its loads reach 0.6 pF.
proc plan::cell {cell} {
    set name [dict get $cell name]
    lassign [pins $cell] inputs outputs tristate widths
    set functions [dict get $cell function]
    set enables [dict get $cell enable]

    set plan [dict create name $name inputs $inputs driver 0 outputs {} arcs {} quiet {} states [vectors $inputs]]
    foreach pin $outputs {
        set output [dict create name $pin tristate [dict get $tristate $pin]]
        if {[dict exists $functions $pin]} {
            dict set output function [function::parse [dict get $functions $pin] $widths]
        }
        if {[dict exists $enables $pin]} {
            dict set output enable [function::parse [dict get $enables $pin] $widths]
            dict set plan driver 1
        }
        foreach key {function enable} {
            if {[dict exists $output $key]} {
                foreach used [function::names [dict get $output $key]] {
                    if {$used ni $inputs} {
                        fail "$name: the $key of $pin names $used, which is not an input"
                    }
                }
            }
        }
        dict lappend plan outputs $output
    }

    foreach output [dict get $plan outputs] {
        if {![dict exists $output function]} {
            continue
        }
        dict set plan arcs [concat [dict get $plan arcs] [arcs $output $inputs]]
    }
    dict set plan quiet [quiet [dict get $plan outputs] $inputs]
    return $plan
}

# ARCS
# A combinational arc has one side state, all the other inputs, and its when
# names them all. A three-state arc's when names only the other inputs of the
# enable, and its rise and fall come from the side states where the function
# is 1 and 0. Where several side states give one edge, all of them are cases,
# and the table takes the slowest.
proc plan::arcs {output inputs} {
    set pin_name [dict get $output name]
    set arcs {}
    set enable_names {}
    if {[dict exists $output enable]} {
        set enable_names [function::names [dict get $output enable]]
    }
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set groups {}
        foreach side [vectors $others] {
            set low [level $output [dict merge $side [dict create $pin 0]]]
            set high [level $output [dict merge $side [dict create $pin 1]]]
            if {$low eq $high} {
                continue
            }
            if {$low ne "z" && $high ne "z"} {
                set sense [expr {$high == 1 ? "positive_unate" : "negative_unate"}]
                set when [function::condition $side]
                set start [dict merge $side [dict create $pin 0]]
                set rising [expr {$high == 1 ? "rise" : "fall"}]
                set key [list combinational $sense $when]
                dict set groups $key [dict create kind combinational sense $sense when $when \
                    cases [list [dict create start $start edge $rising]]]
                continue
            }

            # Three-state: the pin's level that drives the output enables it.
            set driving [expr {$low eq "z" ? 1 : 0}]
            set level [expr {$driving ? $high : $low}]
            set condition {}
            foreach other $others {
                if {$other in $enable_names} {
                    dict set condition $other [dict get $side $other]
                }
            }
            set when [function::condition $condition]
            set edge [expr {$level == 1 ? "rise" : "fall"}]
            set start [dict merge $side [dict create $pin [expr {1 - $driving}]]]
            foreach kind {three_state_enable three_state_disable} {
                if {$kind eq "three_state_enable"} {
                    set sense [expr {$driving ? "positive_unate" : "negative_unate"}]
                    set case [dict create start $start edge $edge]
                } else {
                    # Liberty's disable rise is 0 to Z and its fall 1 to Z.
                    set sense [expr {$driving ? "negative_unate" : "positive_unate"}]
                    set case [dict create start [dict merge $side [dict create $pin $driving]] \
                        edge [expr {$level == 1 ? "fall" : "rise"}]]
                }
                set key [list $kind $sense $when]
                if {![dict exists $groups $key]} {
                    dict set groups $key [dict create kind $kind sense $sense when $when cases {}]
                }
                set group [dict get $groups $key]
                dict lappend group cases $case
                dict set groups $key $group
            }
        }
        foreach key [lsort [dict keys $groups]] {
            set arc [dict merge [dict get $groups $key] [dict create output $pin_name pin $pin]]
            lappend arcs $arc
        }
    }
    return $arcs
}

# QUIET STATES
# An input moves without moving any output, so what the supplies give is the
# input's own internal energy.
proc plan::quiet {outputs inputs} {
    set quiet {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [vectors $others] {
            set still 1
            foreach output $outputs {
                set low [level $output [dict merge $side [dict create $pin 0]]]
                set high [level $output [dict merge $side [dict create $pin 1]]]
                if {$low ne $high || $low eq "x"} {
                    set still 0
                }
            }
            if {$still} {
                dict lappend quiet $pin [dict merge $side [dict create $pin 0]]
            }
        }
    }
    return $quiet
}
