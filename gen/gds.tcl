namespace eval gds {
    # RECORD TYPES
    # Each known record: code, name and the data type it must carry
    # (0 none, 1 bit array, 2 int2, 3 int4, 5 real8, 6 string).
    variable records {
        0x00 HEADER 2      0x01 BGNLIB 2      0x02 LIBNAME 6     0x03 UNITS 5
        0x04 ENDLIB 0      0x05 BGNSTR 2      0x06 STRNAME 6     0x07 ENDSTR 0
        0x08 BOUNDARY 0    0x09 PATH 0        0x0A SREF 0        0x0B AREF 0
        0x0C TEXT 0        0x0D LAYER 2       0x0E DATATYPE 2    0x0F WIDTH 3
        0x10 XY 3          0x11 ENDEL 0       0x12 SNAME 6       0x13 COLROW 2
        0x14 TEXTNODE 0    0x15 NODE 0        0x16 TEXTTYPE 2    0x17 PRESENTATION 1
        0x19 STRING 6      0x1A STRANS 1      0x1B MAG 5         0x1C ANGLE 5
        0x1F REFLIBS 6     0x20 FONTS 6       0x21 PATHTYPE 2    0x22 GENERATIONS 2
        0x23 ATTRTABLE 6   0x26 ELFLAGS 1     0x2A NODETYPE 2    0x2B PROPATTR 2
        0x2C PROPVALUE 6   0x2D BOX 0         0x2E BOXTYPE 2     0x2F PLEX 3
        0x30 BGNEXTN 3     0x31 ENDEXTN 3     0x36 FORMAT 2      0x37 MASK 6
        0x38 ENDMASKS 0
    }

    variable record_name
    variable record_type
    variable record_code
    foreach {code name type} $records {
        set record_name([expr {$code}]) $name
        set record_type($name) $type
        set record_code($name) [expr {$code}]
    }
    unset code name type

    # Bytes per value of each data type; a string is padded to an even length.
    variable value_size {0 0 1 2 2 2 3 4 5 8 6 1}

    # Records that may sit between BGNLIB and UNITS.
    variable library_head {LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS}

    # Records that may sit inside an element.
    variable element_body {
        ELFLAGS PLEX LAYER DATATYPE TEXTTYPE WIDTH PATHTYPE BGNEXTN ENDEXTN
        XY PRESENTATION STRANS MAG ANGLE STRING PROPATTR PROPVALUE
    }
}

# READING

proc gds::read {path} {
    variable record_name
    variable record_type
    variable value_size
    variable library_head
    variable element_body

    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set state start
    set scale {}
    set cells [dict create]

    while {$position < $size} {

        # Record header
        if {$position + 4 > $size} {
            error "$path: truncated, [expr {$size - $position}] bytes left at byte $position where a record header needs 4"
        }
        binary scan $data @${position}Sucucu length code type
        if {$length < 4 || $length % 2} {
            error "$path: bad record length $length at byte $position"
        }
        if {![info exists record_name($code)]} {
            error "$path: unknown record type [format 0x%02X $code] at byte $position"
        }
        set name $record_name($code)
        if {$position + $length > $size} {
            error "$path: truncated, record $name at byte $position needs $length bytes and [expr {$size - $position}] remain"
        }
        if {$type != $record_type($name)} {
            error "$path: record $name at byte $position carries data type $type, expected $record_type($name)"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set unit [dict get $value_size $type]
        if {$unit == 0 ? [string length $body] != 0 : [string length $body] % $unit != 0} {
            error "$path: bad record length $length for $name at byte $position"
        }
        set at $position
        incr position $length

        # Grammar
        switch -- $name {
            HEADER {
                gds::expect $path $name $at $state start
                set state header
            }
            BGNLIB {
                gds::expect $path $name $at $state header
                set state library_head
            }
            UNITS {
                gds::expect $path $name $at $state library_head
                set scale [gds::scale $path $body $at]
                set state library
            }
            BGNSTR {
                gds::expect $path $name $at $state library
                set cell {}
                set shapes {}
                set state structure
            }
            STRNAME {
                gds::expect $path $name $at $state structure
                if {$cell ne {}} {
                    error "$path: second STRNAME at byte $at in cell $cell"
                }
                set cell [gds::text_value $body]
                if {$cell eq {}} {
                    error "$path: empty cell name at byte $at"
                }
                if {[dict exists $cells $cell]} {
                    error "$path: cell $cell defined twice"
                }
            }
            BOUNDARY - PATH - TEXT {
                gds::expect $path $name $at $state structure
                if {$cell eq {}} {
                    error "$path: $name at byte $at before the cell name"
                }
                set element [dict create kind [string tolower $name] at $at]
                set state element
            }
            SREF - AREF {
                error "$path: cell $cell places another cell ($name at byte $at), and a leaf must be flat"
            }
            ENDEL {
                gds::expect $path $name $at $state element
                lappend shapes [gds::shape $path $element $scale]
                set state structure
            }
            ENDSTR {
                gds::expect $path $name $at $state structure
                if {$cell eq {}} {
                    error "$path: cell without a name ends at byte $at"
                }
                dict set cells $cell $shapes
                set state library
            }
            ENDLIB {
                gds::expect $path $name $at $state library
                set state done
                break
            }
            default {
                if {$state eq "library_head" && $name in $library_head} {
                    continue
                }
                if {$state eq "element" && $name in $element_body} {
                    dict set element $name [gds::values $type $body]
                    continue
                }
                error "$path: record $name out of place at byte $at"
            }
        }
    }

    if {$state ne "done"} {
        error "$path: ends at byte $size without ENDLIB"
    }

    # Zero padding after ENDLIB is common; anything else is not.
    if {[string trimright [string range $data $position end] \x00] ne {}} {
        error "$path: data after ENDLIB at byte $position"
    }

    if {[dict size $cells] == 0} {
        error "$path: no top cell"
    }
    return $cells
}

proc gds::expect {path name at state wanted} {
    if {$state ne $wanted} {
        error "$path: record $name out of place at byte $at"
    }
}

proc gds::values {type body} {
    switch -- $type {
        0 { return {} }
        1 { binary scan $body Su values }
        2 { binary scan $body S* values }
        3 { binary scan $body I* values }
        5 {
            set values {}
            for {set offset 0} {$offset < [string length $body]} {incr offset 8} {
                lappend values [gds::decode_real [string range $body $offset $offset+7]]
            }
        }
        6 { set values [gds::text_value $body] }
    }
    return $values
}

proc gds::text_value {body} {
    return [string trimright $body \x00]
}

# Eight-byte excess-64 real: sign bit, base-16 exponent, 56-bit fraction.
proc gds::decode_real {bytes} {
    binary scan $bytes cu first
    binary scan $bytes @1cu7 fraction_bytes
    set fraction 0
    foreach byte $fraction_bytes {
        set fraction [expr {$fraction * 256 + $byte}]
    }
    set value [expr {double($fraction) / 2.0**56 * 16.0**(($first & 0x7F) - 64)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# UNITS TO NANOMETRES
# The scale is returned as {multiplier divisor} so that coordinates stay integer.
# A database unit of 1 nm or a whole multiple gives {n 1}; a fraction of a
# nanometre such as 0.5 nm gives {1 2}, and then every coordinate must be a
# whole number of nanometres.
proc gds::scale {path body at} {
    lassign [gds::values 5 $body] user_per_unit metres_per_unit
    if {$metres_per_unit <= 0} {
        error "$path: UNITS at byte $at gives a database unit of $metres_per_unit m"
    }
    set nanometres [expr {$metres_per_unit * 1e9}]
    set whole [expr {round($nanometres)}]
    if {$whole >= 1 && abs($nanometres - $whole) <= 1e-6 * $whole} {
        return [list $whole 1]
    }
    set parts [expr {round(1.0 / $nanometres)}]
    if {$parts >= 1 && abs(1.0 / $nanometres - $parts) <= 1e-6 * $parts} {
        return [list 1 $parts]
    }
    error "$path: UNITS at byte $at gives a database unit of $nanometres nm, not a whole number or fraction of a nanometre"
}

proc gds::to_nanometres {path scale values at} {
    lassign $scale multiplier divisor
    set result {}
    foreach value $values {
        if {$value % $divisor} {
            error "$path: coordinate $value at byte $at is off the 1 nm grid"
        }
        lappend result [expr {$value * $multiplier / $divisor}]
    }
    return $result
}

# ELEMENTS
# A shape is {layer datatype kind coords attributes}, with coords in nm as a
# flat x y list and attributes a dict (path width, path type and extensions,
# or the text string).
proc gds::shape {path element scale} {
    set kind [dict get $element kind]
    set at [dict get $element at]
    set label [string toupper $kind]

    if {$scale eq {}} {
        error "$path: $label at byte $at comes before UNITS"
    }
    if {![dict exists $element LAYER]} {
        error "$path: $label at byte $at has no LAYER"
    }
    if {![dict exists $element XY]} {
        error "$path: $label at byte $at has no XY"
    }
    set layer [dict get $element LAYER]
    set coords [gds::to_nanometres $path $scale [dict get $element XY] $at]
    set points [expr {[llength $coords] / 2}]
    set attributes [dict create]

    switch -- $kind {
        boundary {
            if {![dict exists $element DATATYPE]} {
                error "$path: BOUNDARY at byte $at has no DATATYPE"
            }
            set datatype [dict get $element DATATYPE]
            if {$points < 4} {
                error "$path: BOUNDARY at byte $at has $points points, at least 4 needed"
            }
            if {[lrange $coords 0 1] ne [lrange $coords end-1 end]} {
                error "$path: BOUNDARY at byte $at is not closed"
            }
        }
        path {
            if {![dict exists $element DATATYPE]} {
                error "$path: PATH at byte $at has no DATATYPE"
            }
            set datatype [dict get $element DATATYPE]
            if {$points < 2} {
                error "$path: PATH at byte $at has $points point"
            }
            set width 0
            if {[dict exists $element WIDTH]} {
                set width [lindex [gds::to_nanometres $path $scale [dict get $element WIDTH] $at] 0]
            }
            if {$width < 0} {
                error "$path: PATH at byte $at has an absolute width, which a leaf does not use"
            }
            set pathtype 0
            if {[dict exists $element PATHTYPE]} {
                set pathtype [dict get $element PATHTYPE]
            }
            if {$pathtype ni {0 2 4}} {
                error "$path: PATH at byte $at has path type $pathtype, only 0, 2 and 4 are read"
            }
            set begin 0
            set end 0
            if {$pathtype == 2} {
                set begin [expr {$width / 2}]
                set end $begin
            }
            if {$pathtype == 4} {
                if {[dict exists $element BGNEXTN]} {
                    set begin [lindex [gds::to_nanometres $path $scale [dict get $element BGNEXTN] $at] 0]
                }
                if {[dict exists $element ENDEXTN]} {
                    set end [lindex [gds::to_nanometres $path $scale [dict get $element ENDEXTN] $at] 0]
                }
            }
            dict set attributes width $width
            dict set attributes pathtype $pathtype
            dict set attributes begin_extension $begin
            dict set attributes end_extension $end
        }
        text {
            if {![dict exists $element TEXTTYPE]} {
                error "$path: TEXT at byte $at has no TEXTTYPE"
            }
            set datatype [dict get $element TEXTTYPE]
            if {$points != 1} {
                error "$path: TEXT at byte $at has $points points, expected 1"
            }
            if {![dict exists $element STRING]} {
                error "$path: TEXT at byte $at has no STRING"
            }
            dict set attributes string [dict get $element STRING]
        }
    }
    return [list $layer $datatype $kind $coords $attributes]
}

# GEOMETRY
# Rectangles {x0 y0 x1 y1} that tile a Manhattan boundary or path; a text
# gives none. A diagonal edge raises an error naming the first vertex.

proc gds::rectangles {shape} {
    lassign $shape layer datatype kind coords attributes
    switch -- $kind {
        boundary { return [gds::boundary_rectangles $coords] }
        path     { return [gds::path_rectangles $coords $attributes] }
        text     { return {} }
    }
    error "shape kind $kind has no rectangles"
}

proc gds::boundary_rectangles {coords} {
    set count [expr {[llength $coords] / 2 - 1}]
    set edges {}
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $coords [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan edge from ($x0, $y0) to ($x1, $y1) nm"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend levels $y0
    }
    set levels [lsort -integer -unique $levels]

    # Sweep each band between vertex levels; crossings pair up by even-odd.
    set result {}
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend crossings $x
            }
        }
        foreach {left right} [lsort -integer $crossings] {
            if {$left < $right} {
                lappend result [list $left $bottom $right $top]
            }
        }
    }
    return $result
}

# Inner joints are extended by half the width so that Manhattan corners fill
# as a mitred GDS path does.
proc gds::path_rectangles {coords attributes} {
    set half [expr {[dict get $attributes width] / 2}]
    if {[dict get $attributes width] % 2} {
        error "path width [dict get $attributes width] nm is odd and its edges fall off the 1 nm grid"
    }
    set last [expr {[llength $coords] / 2 - 2}]
    set result {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $coords [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan path segment from ($x0, $y0) to ($x1, $y1) nm"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        set start [expr {$i == 0 ? [dict get $attributes begin_extension] : $half}]
        set stop [expr {$i == $last ? [dict get $attributes end_extension] : $half}]
        if {$y0 == $y1} {
            if {$x0 < $x1} {
                lappend result [list [expr {$x0 - $start}] [expr {$y0 - $half}] [expr {$x1 + $stop}] [expr {$y0 + $half}]]
            } else {
                lappend result [list [expr {$x1 - $stop}] [expr {$y0 - $half}] [expr {$x0 + $start}] [expr {$y0 + $half}]]
            }
        } else {
            if {$y0 < $y1} {
                lappend result [list [expr {$x0 - $half}] [expr {$y0 - $start}] [expr {$x0 + $half}] [expr {$y1 + $stop}]]
            } else {
                lappend result [list [expr {$x0 - $half}] [expr {$y1 - $stop}] [expr {$x0 + $half}] [expr {$y0 + $start}]]
            }
        }
    }
    return $result
}

proc gds::bounds {rectangles} {
    if {[llength $rectangles] == 0} {
        return {}
    }
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# WRITING
# Cells is a dict of cell name to shapes in the reader's form, with coords in
# database units. An sref shape is {{} {} sref {x y} {name CELL}}.

proc gds::write {path cells {metres_per_unit 1e-9}} {
    set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set data [gds::record HEADER [binary format S 600]]
    append data [gds::record BGNLIB $stamp]
    append data [gds::record LIBNAME [gds::pad shard]]
    append data [gds::record UNITS [gds::encode_real [expr {$metres_per_unit / 1e-6}]][gds::encode_real $metres_per_unit]]

    dict for {cell shapes} $cells {
        append data [gds::record BGNSTR $stamp]
        append data [gds::record STRNAME [gds::pad $cell]]
        foreach shape $shapes {
            append data [gds::element $shape]
        }
        append data [gds::record ENDSTR]
    }
    append data [gds::record ENDLIB]

    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc gds::element {shape} {
    lassign $shape layer datatype kind coords attributes
    switch -- $kind {
        boundary {
            set data [gds::record BOUNDARY]
            append data [gds::record LAYER [binary format S $layer]]
            append data [gds::record DATATYPE [binary format S $datatype]]
        }
        path {
            set data [gds::record PATH]
            append data [gds::record LAYER [binary format S $layer]]
            append data [gds::record DATATYPE [binary format S $datatype]]
            set pathtype 0
            if {[dict exists $attributes pathtype]} {
                set pathtype [dict get $attributes pathtype]
            }
            append data [gds::record PATHTYPE [binary format S $pathtype]]
            append data [gds::record WIDTH [binary format I [dict get $attributes width]]]
        }
        text {
            set data [gds::record TEXT]
            append data [gds::record LAYER [binary format S $layer]]
            append data [gds::record TEXTTYPE [binary format S $datatype]]
        }
        sref {
            set data [gds::record SREF]
            append data [gds::record SNAME [gds::pad [dict get $attributes name]]]
        }
        default {
            error "cannot write shape kind $kind"
        }
    }
    append data [gds::record XY [binary format I* $coords]]
    if {$kind eq "text"} {
        append data [gds::record STRING [gds::pad [dict get $attributes string]]]
    }
    append data [gds::record ENDEL]
    return $data
}

proc gds::record {name {payload {}}} {
    variable record_code
    variable record_type
    set length [expr {[string length $payload] + 4}]
    if {$length > 65534} {
        error "record $name of $length bytes is too long for one GDS record"
    }
    return [binary format Succ $length $record_code($name) $record_type($name)]$payload
}

proc gds::pad {text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return $text
}

proc gds::encode_real {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set fraction [expr {abs(double($value))}]
    set exponent 64
    while {$fraction >= 1.0} {
        set fraction [expr {$fraction / 16.0}]
        incr exponent
    }
    while {$fraction < 1.0 / 16.0} {
        set fraction [expr {$fraction * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($fraction * 2.0**56))}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa >> 4}]
        incr exponent
    }
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xFF}]
    }
    return [binary format c8 $bytes]
}
