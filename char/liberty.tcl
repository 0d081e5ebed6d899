namespace eval liberty {}

# A group is a dict of kind, names, attributes and groups. A simple attribute
# (key : value) holds its value, and a complex one (key (a, b)) the list of its
# values. A complex attribute given more than once, such as voltage_map, holds
# a list of such lists under the key with a + in front.

proc liberty::fail {message} {
    return -code error -level 2 -errorcode {SHARD LIBERTY} $message
}

# READER
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set tokens {}
    foreach {match} [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text] {
        lappend tokens $match
    }
    return $tokens
}

proc liberty::parse {text {source Liberty}} {
    variable tokens [tokens $text]
    variable at 0
    variable from $source
    set groups [statements 1]
    if {[llength $groups] != 1} {
        fail "$source holds [llength $groups] top groups, not one"
    }
    return [lindex $groups 0]
}

proc liberty::read_file {path} {
    if {![file isfile $path]} {
        fail "no Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

proc liberty::next {} {
    variable tokens
    variable at
    variable from
    if {$at >= [llength $tokens]} {
        fail "$from ends inside a group or statement"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc liberty::expect {wanted} {
    variable from
    set token [next]
    if {$token ne $wanted} {
        fail "$from: expected '$wanted' and found '$token'"
    }
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements up to a closing brace, or to the end at the top. Returns the
# groups, and sets the attributes of the caller's group through upvar.
proc liberty::statements {top {attributes_name {}}} {
    variable tokens
    variable at
    variable from
    if {$attributes_name ne {}} {
        upvar 1 $attributes_name attributes
    }
    set groups {}
    while 1 {
        if {$at >= [llength $tokens]} {
            if {$top} {
                return $groups
            }
            fail "$from ends inside a group"
        }
        set token [next]
        if {$token eq "\}" && !$top} {
            return $groups
        }
        if {[regexp {^[{}();:,]$} $token]} {
            fail "$from: a statement starts with '$token'"
        }
        set key $token
        set mark [next]
        if {$mark eq ":"} {
            set words {}
            while {[set word [next]] ne ";"} {
                if {$word in {\{ \}}} {
                    fail "$from: the value of $key runs into '$word'"
                }
                lappend words [unquote $word]
            }
            dict set attributes $key [join $words " "]
            continue
        }
        if {$mark ne "("} {
            fail "$from: '$key' is followed by '$mark'"
        }
        set values {}
        set word {}
        while {[set token [next]] ne ")"} {
            if {$token eq ","} {
                lappend values $word
                set word {}
            } elseif {$token in {\{ \} ; :}} {
                fail "$from: the arguments of $key run into '$token'"
            } else {
                set word [string trim "$word [unquote $token]"]
            }
        }
        if {$word ne {} || [llength $values] > 0} {
            lappend values $word
        }
        set after [next]
        if {$after eq ";"} {
            if {[dict exists $attributes $key]} {
                dict lappend attributes +$key $values
            } else {
                dict set attributes $key $values
                dict lappend attributes +$key $values
            }
            continue
        }
        if {$after ne "\{"} {
            fail "$from: $key ($values) is followed by '$after'"
        }
        set inner {}
        set children [statements 0 inner]
        lappend groups [dict create kind $key names $values attributes $inner groups $children]
    }
}

# LOOK-UP
proc liberty::children {group kind {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && [string match $name [lindex [dict get $child names] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group key {default {}}} {
    if {[dict exists $group attributes $key]} {
        return [dict get $group attributes $key]
    }
    if {$default ne {}} {
        return $default
    }
    fail "[dict get $group kind] ([join [dict get $group names] {, }]) has no $key"
}

proc liberty::cell {library name} {
    set found [children $library cell $name]
    if {[llength $found] != 1} {
        fail "the library holds [llength $found] cells named $name"
    }
    return [lindex $found 0]
}

# Every pin of a cell, the bits of a bus among them.
proc liberty::pins {cell} {
    set found [children $cell pin]
    foreach bus [children $cell bus] {
        lappend found {*}[children $bus pin]
    }
    return $found
}

proc liberty::pin {cell name} {
    foreach pin [pins $cell] {
        if {[lindex [dict get $pin names] 0] eq $name} {
            return $pin
        }
    }
    fail "cell [lindex [dict get $cell names] 0] has no pin $name"
}

# A table's values as rows of numbers.
proc liberty::rows {table} {
    set rows {}
    foreach row [attribute $table values] {
        lappend rows [regexp -all -inline {[^\s,]+} $row]
    }
    return $rows
}

proc liberty::index {table at {library {}}} {
    if {[dict exists $table attributes index_$at]} {
        return [regexp -all -inline {[^\s,]+} [lindex [dict get $table attributes index_$at] 0]]
    }
    if {$library ne {}} {
        set template [lindex [dict get $table names] 0]
        foreach kind {lu_table_template power_lut_template} {
            foreach found [children $library $kind $template] {
                return [index $found $at]
            }
        }
    }
    fail "table [dict get $table kind] has no index_$at"
}

# WRITER
# Values carry five significant digits.
proc liberty::figure {value} {
    return [format %.5g $value]
}

proc liberty::quoted {words} {
    return "\"[join [lmap word $words {figure $word}] {, }]\""
}

proc liberty::table_lines {kind template indexes rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    set at 1
    foreach index $indexes {
        lappend lines "$pad  index_$at ([quoted $index]);"
        incr at
    }
    set texts [lmap row $rows {quoted $row}]
    lappend lines "$pad  values ( \\" "$pad    [join $texts ", \\\n$pad    "] \\" "$pad  );" "$pad\}"
    return $lines
}
