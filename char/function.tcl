namespace eval function {}

# The registry states each function and three-state enable as a Verilog
# expression. The characteriser reads it into a tree, so that one source gives
# the levels it simulates and the Liberty function it writes.

proc function::fail {message} {
    return -code error -level 2 -errorcode {SHARD FUNCTION} $message
}

# TOKENS
proc function::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne {}} {
        if {[regexp {^([A-Za-z_]\w*)(\s*\[\s*(\d+)\s*\])?} $rest match name bit index]} {
            if {$bit ne {}} {
                lappend tokens [list name "$name\[$index\]"]
            } else {
                lappend tokens [list name $name]
            }
        } elseif {[regexp {^1'b([01])} $rest match value]} {
            lappend tokens [list constant $value]
        } elseif {[regexp {^[!~&|^?:()]} $rest match]} {
            lappend tokens [list $match $match]
        } else {
            fail "cannot read '$rest' in the expression '$text'"
        }
        set rest [string trimleft [string range $rest [string length $match] end]]
    }
    return $tokens
}

# TREE
# A node is {name NAME}, {constant 0|1}, {not NODE}, {and A B}, {or A B},
# {xor A B} or {choose CONDITION WHEN_TRUE WHEN_FALSE}. A reduction of a bus,
# |EN or &EN, is widened to its bits from the widths given.
proc function::parse {text widths} {
    variable tokens [tokens $text]
    variable at 0
    variable bus_widths $widths
    variable source $text
    if {[llength $tokens] == 0} {
        fail "the expression is empty"
    }
    set tree [choice]
    if {$at != [llength $tokens]} {
        fail "'[lindex $tokens $at 1]' is left over in the expression '$text'"
    }
    return $tree
}

proc function::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at 0]
}

proc function::take {kind} {
    variable tokens
    variable at
    variable source
    if {[peek] ne $kind} {
        set found [lindex $tokens $at 1]
        if {$found eq {}} {
            set found "the end"
        }
        fail "expected '$kind' and found '$found' in the expression '$source'"
    }
    set value [lindex $tokens $at 1]
    incr at
    return $value
}

proc function::choice {} {
    set condition [either]
    if {[peek] ne "?"} {
        return $condition
    }
    take ?
    set high [choice]
    take :
    set low [choice]
    return [list choose $condition $high $low]
}

proc function::either {} {
    set left [exclusive]
    while {[peek] eq "|"} {
        take |
        set left [list or $left [exclusive]]
    }
    return $left
}

proc function::exclusive {} {
    set left [both]
    while {[peek] eq "^"} {
        take ^
        set left [list xor $left [both]]
    }
    return $left
}

proc function::both {} {
    set left [unary]
    while {[peek] eq "&"} {
        take &
        set left [list and $left [unary]]
    }
    return $left
}

proc function::unary {} {
    variable bus_widths
    switch -- [peek] {
        ! - ~ {
            take [peek]
            return [list not [unary]]
        }
        | - & {
            set operator [take [peek]]
            set bus [take name]
            if {![dict exists $bus_widths $bus]} {
                fail "'$operator$bus' reduces $bus, which is not a bus of the cell"
            }
            set node [list name "$bus\[0\]"]
            for {set bit 1} {$bit < [dict get $bus_widths $bus]} {incr bit} {
                set node [list [dict get {| or & and} $operator] $node [list name "$bus\[$bit\]"]]
            }
            return $node
        }
        ( {
            take (
            set node [choice]
            take )
            return $node
        }
        constant {
            return [list constant [take constant]]
        }
        default {
            return [list name [take name]]
        }
    }
}

# LEVELS
proc function::names {tree} {
    switch -- [lindex $tree 0] {
        name {
            return [list [lindex $tree 1]]
        }
        constant {
            return {}
        }
        default {
            set found {}
            foreach node [lrange $tree 1 end] {
                lappend found {*}[names $node]
            }
            return [lsort -unique $found]
        }
    }
}

proc function::value {tree levels} {
    switch -- [lindex $tree 0] {
        name {
            set name [lindex $tree 1]
            if {![dict exists $levels $name]} {
                fail "no level is given for $name"
            }
            return [dict get $levels $name]
        }
        constant {
            return [lindex $tree 1]
        }
        not {
            return [expr {![value [lindex $tree 1] $levels]}]
        }
        and {
            return [expr {[value [lindex $tree 1] $levels] && [value [lindex $tree 2] $levels]}]
        }
        or {
            return [expr {[value [lindex $tree 1] $levels] || [value [lindex $tree 2] $levels]}]
        }
        xor {
            return [expr {[value [lindex $tree 1] $levels] != [value [lindex $tree 2] $levels]}]
        }
        choose {
            if {[value [lindex $tree 1] $levels]} {
                return [value [lindex $tree 2] $levels]
            }
            return [value [lindex $tree 3] $levels]
        }
    }
    fail "unknown node '[lindex $tree 0]'"
}

# LIBERTY
# Liberty has no choice operator, so S ? A1 : A0 is written (S&A1)|(!S&A0).
proc function::liberty {tree} {
    switch -- [lindex $tree 0] {
        name {
            return [lindex $tree 1]
        }
        constant {
            return [lindex $tree 1]
        }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] in {name constant}} {
                return "![liberty $inner]"
            }
            return "!([liberty $inner])"
        }
        and - or - xor {
            set operator [dict get {and & or | xor ^} [lindex $tree 0]]
            set parts {}
            foreach node [lrange $tree 1 end] {
                set text [liberty $node]
                if {[lindex $node 0] ni {name constant not} && [lindex $node 0] ne [lindex $tree 0]} {
                    set text "($text)"
                }
                lappend parts $text
            }
            return [join $parts $operator]
        }
        choose {
            lassign [lrange $tree 1 end] condition high low
            set when [liberty $condition]
            if {[lindex $condition 0] ni {name constant not}} {
                set when "($when)"
            }
            set high_text [liberty $high]
            set low_text [liberty $low]
            if {[lindex $high 0] ni {name constant not and}} {
                set high_text "($high_text)"
            }
            if {[lindex $low 0] ni {name constant not and}} {
                set low_text "($low_text)"
            }
            if {[lindex $condition 0] eq "not"} {
                set opposite [liberty [lindex $condition 1]]
                if {[lindex $condition 1 0] ni {name constant}} {
                    set opposite "($opposite)"
                }
            } else {
                set opposite "!$when"
            }
            return "($when&$high_text)|($opposite&$low_text)"
        }
    }
    fail "unknown node '[lindex $tree 0]'"
}

# A side state as a Liberty condition, such as EN[0]&!EN[1].
proc function::condition {levels} {
    set parts {}
    dict for {name level} $levels {
        lappend parts [expr {$level ? $name : "!$name"}]
    }
    return [join $parts &]
}
