package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen template_check.tcl]
set template [template::load [file join $root tech template.tcl]]

set scratch [file join [tcltest::temporaryDirectory] template_gds]
file delete -force $scratch
file mkdir $scratch

# CASE LANGUAGE
# The case file calls layer, leaf, clean, violation and broken. Each case is
# the clean leaf with edits applied, written to GDS at test time.

namespace eval case {
    variable layers [dict create]
    variable leaf {}
    variable cases {}
}

proc case::layer {name layer datatype} {
    variable layers
    dict set layers $name [list $layer $datatype]
}

proc case::leaf {name shapes} {
    variable leaf
    set leaf [list $name [lmap text $shapes {case::shape $text}]]
}

proc case::clean {name edits} {
    variable cases
    lappend cases [list clean $name $edits {}]
}

proc case::violation {name edits expected} {
    variable cases
    lappend cases [list violation $name $edits $expected]
}

proc case::broken {name edits expected} {
    variable cases
    lappend cases [list broken $name $edits $expected]
}

proc case::nm {value} {
    if {![string is double -strict $value]} {
        error "case coordinate $value is not a number"
    }
    return [expr {round($value * 1000.0)}]
}

# Shape text: {Layer x0 y0 x1 y1}, {Layer polygon x y ...},
# {Layer path width x y ...} or {Layer text STRING x y}, in micrometres.
proc case::shape {text} {
    variable layers
    set rest [lassign $text name]
    if {![dict exists $layers $name]} {
        error "case layer $name is not defined"
    }
    lassign [dict get $layers $name] layer datatype

    switch -- [lindex $rest 0] {
        polygon {
            set coords [lmap value [lrange $rest 1 end] {case::nm $value}]
            lappend coords {*}[lrange $coords 0 1]
            return [list $layer $datatype boundary $coords {}]
        }
        path {
            set coords [lmap value [lrange $rest 2 end] {case::nm $value}]
            set attributes [dict create width [case::nm [lindex $rest 1]] pathtype 0]
            return [list $layer $datatype path $coords $attributes]
        }
        text {
            lassign $rest - string x y
            return [list $layer $datatype text [list [case::nm $x] [case::nm $y]] [dict create string $string]]
        }
    }

    if {[llength $rest] != 4} {
        error "case shape {$text} is not a box"
    }
    lassign [lmap value $rest {case::nm $value}] x0 y0 x1 y1
    return [list $layer $datatype boundary [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {}]
}

proc case::find {shapes text} {
    set index [lsearch -exact $shapes [case::shape $text]]
    if {$index < 0} {
        error "case edit names {$text}, which the leaf does not hold"
    }
    return $index
}

# Nanometre coordinates to database units of the given size in metres.
proc case::to_units {shapes metres} {
    set step [expr {$metres * 1e9}]
    if {$step >= 1} {
        set divisor [expr {round($step)}]
        set multiplier 1
    } else {
        set divisor 1
        set multiplier [expr {round(1.0 / $step)}]
    }
    set convert {{value} {
        upvar 1 divisor divisor multiplier multiplier
        if {$value % $divisor} {
            error "case coordinate $value nm is not a whole database unit"
        }
        return [expr {$value * $multiplier / $divisor}]
    }}
    set result {}
    foreach shape $shapes {
        lassign $shape layer datatype kind coords attributes
        set coords [lmap value $coords {apply $convert $value}]
        if {[dict exists $attributes width]} {
            dict set attributes width [apply $convert [dict get $attributes width]]
        }
        lappend result [list $layer $datatype $kind $coords $attributes]
    }
    return $result
}

proc case::write {name edits} {
    variable leaf
    lassign $leaf cell shapes
    set others [dict create]
    set metres 1e-9
    set byte_edits {}
    set missing 0
    set blank [case::shape {Metal1 0 0 0.20 0.20}]

    # Edits to the drawing
    set words $edits
    while {[llength $words]} {
        set words [lassign $words verb]
        switch -- $verb {
            remove {
                set words [lassign $words old]
                set index [case::find $shapes $old]
                set shapes [lreplace $shapes $index $index]
            }
            add {
                set words [lassign $words new]
                lappend shapes [case::shape $new]
            }
            replace {
                set words [lassign $words old new]
                lset shapes [case::find $shapes $old] [case::shape $new]
            }
            units {
                set words [lassign $words metres]
            }
            place {
                set words [lassign $words child]
                dict set others $child [list $blank]
                lappend shapes [list {} {} sref {0 0} [dict create name $child]]
            }
            second_cell {
                set words [lassign $words other]
                dict set others $other [list $blank]
            }
            empty {
                set cell {}
            }
            cut - keep - append {
                set words [lassign $words count]
                lappend byte_edits [list $verb $count]
            }
            poke {
                set words [lassign $words offset bytes]
                lappend byte_edits [list poke $offset $bytes]
            }
            missing {
                set missing 1
            }
            default {
                error "case $name: unknown edit $verb"
            }
        }
    }

    # Stream out
    set path [file join $::scratch $name.gds]
    file delete $path
    if {$missing} {
        return $path
    }
    set cells [dict create]
    if {$cell ne {}} {
        dict set cells $cell [case::to_units $shapes $metres]
    }
    dict for {other content} $others {
        dict set cells $other [case::to_units $content $metres]
    }
    gds::write $path $cells $metres

    # Edits to the bytes
    if {[llength $byte_edits]} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        foreach edit $byte_edits {
            switch -- [lindex $edit 0] {
                cut    { set data [string range $data 0 end-[lindex $edit 1]] }
                keep   { set data [string range $data 0 [lindex $edit 1]-1] }
                append { append data [binary format c* [lindex $edit 1]] }
                poke {
                    lassign $edit - offset bytes
                    set patch [binary format c* $bytes]
                    set data [string replace $data $offset [expr {$offset + [string length $patch] - 1}] $patch]
                }
            }
        }
        set channel [open $path wb]
        puts -nonewline $channel $data
        close $channel
    }
    return $path
}

# Every expected pattern is reported and nothing else is.
proc case::compare {violations expected} {
    set problems {}
    foreach pattern $expected {
        if {![llength [lmap violation $violations {
            if {![string match $pattern $violation]} continue
            set violation
        }]]} {
            lappend problems "not reported: $pattern"
        }
    }
    foreach violation $violations {
        if {![llength [lmap pattern $expected {
            if {![string match $pattern $violation]} continue
            set pattern
        }]]} {
            lappend problems "unexpected: $violation"
        }
    }
    return $problems
}

namespace eval case {
    source [file join $::root tests cases template.tcl]
}

# GDS READER AND WRITER

tcltest::test gds-round-trip {shapes written and read back are unchanged} -body {
    lassign $case::leaf cell shapes
    set path [file join $scratch round_trip.gds]
    gds::write $path [dict create $cell $shapes]
    expr {[gds::read $path] eq [dict create $cell $shapes]}
} -result 1

tcltest::test gds-units-5nm {a 5 nm database unit reads back in nanometres} -body {
    lassign $case::leaf cell shapes
    set path [file join $scratch units_5nm.gds]
    gds::write $path [dict create $cell [case::to_units $shapes 5e-9]] 5e-9
    expr {[gds::read $path] eq [dict create $cell $shapes]}
} -result 1

tcltest::test gds-units-half-nm {a 0.5 nm database unit reads back in nanometres} -body {
    set path [file join $scratch units_half_nm.gds]
    gds::write $path [dict create cell {{8 0 boundary {0 0 10 0 10 20 0 20 0 0} {}}}] 5e-10
    gds::read $path
} -result {cell {{8 0 boundary {0 0 5 0 5 10 0 10 0 0} {}}}}

tcltest::test gds-units-off-grid {a coordinate finer than 1 nm is an error} -body {
    set path [file join $scratch units_off_grid.gds]
    gds::write $path [dict create cell {{8 0 boundary {0 0 11 0 11 20 0 20 0 0} {}}}] 5e-10
    gds::read $path
} -returnCodes error -match glob -result {*coordinate 11 at byte * is off the 1 nm grid}

tcltest::test gds-real-from-magic {the UNITS reals Magic writes decode exactly} -body {
    list [expr {[gds::decode_real [binary format H* 3e4189374bc6a7f0]] == 1e-3}] \
        [expr {[gds::decode_real [binary format H* 3944b82fa09b5a54]] == 1e-9}]
} -result {1 1}

tcltest::test gds-real-round-trip {reals of both signs and scales survive encoding} -body {
    lmap value {1e-9 0.001 -3.25 0.5 1024.0} {
        expr {[gds::decode_real [gds::encode_real $value]] == $value}
    }
} -result {1 1 1 1 1}

tcltest::test gds-rectangles-l-shape {an L-shaped boundary tiles into two rectangles} -body {
    gds::rectangles {8 0 boundary {0 0 100 0 100 50 50 50 50 100 0 100 0 0} {}}
} -result {{0 0 100 50} {0 50 50 100}}

tcltest::test gds-rectangles-l-shape-reversed {the same L drawn the other way round tiles alike} -body {
    gds::rectangles {8 0 boundary {0 0 0 100 50 100 50 50 100 50 100 0 0 0} {}}
} -result {{0 0 100 50} {0 50 50 100}}

tcltest::test gds-rectangles-path-corner {a bent flush path fills its corner} -body {
    gds::rectangles {10 0 path {0 0 0 100 100 100} {width 20 pathtype 0 begin_extension 0 end_extension 0}}
} -result {{-10 0 10 110} {-10 90 100 110}}

tcltest::test gds-rectangles-diagonal {a diagonal edge is an error} -body {
    gds::rectangles {8 0 boundary {0 0 100 100 0 100 0 0} {}}
} -returnCodes error -match glob -result {non-Manhattan edge*}

# TEMPLATE CASES

foreach entry $case::cases {
    lassign $entry kind name edits expected
    switch -- $kind {
        clean {
            tcltest::test template-clean-$name "clean leaf variant $name passes" -body {
                template::check [case::write $name $edits] $template
            } -result {}
        }
        violation {
            tcltest::test template-$name "$name is reported" -body {
                case::compare [template::check [case::write $name $edits] $template] $expected
            } -result {}
        }
        broken {
            tcltest::test template-broken-$name "$name fails with an error" -body {
                template::check [case::write $name $edits] $template
            } -returnCodes error -match glob -result $expected
        }
    }
}

tcltest::test template-missing-key {a template without the NWell figures is an error} -body {
    template::check [case::write missing_key {}] [dict remove $template nwell]
} -returnCodes error -result {template has no nwell.y0}

# COMMAND LINE

proc run_check {args} {
    set command [list [info nameofexecutable] [file join $::root gen template_check.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

set template_file [file join $root tech template.tcl]

tcltest::test cli-clean {a clean leaf prints one line and exits 0} -body {
    run_check $template_file [case::write cli_clean {}]
} -result {0 {case_endcap: clean}}

tcltest::test cli-violation {a violation prints with the cell name and exits 1} -body {
    run_check $template_file [case::write cli_violation {
        replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.565 0.96 4.00}
    }]
} -result {1 {case_endcap: VDD rail spans y 3.565..4.000, template 3.560..4.000}}

tcltest::test cli-violation-and-clean {a clean leaf after a failing one still prints, and the exit is 1} -body {
    run_check $template_file [case::write cli_violation {
        replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.565 0.96 4.00}
    }] [case::write cli_clean {}]
} -result {1 {case_endcap: VDD rail spans y 3.565..4.000, template 3.560..4.000
case_endcap: clean}}

tcltest::test cli-missing-gds {a missing GDS exits 2} -body {
    lindex [run_check $template_file [case::write cli_missing missing] [case::write cli_clean {}]] 0
} -result 2

tcltest::test cli-garbled-gds {a truncated GDS exits 2 and says why} -body {
    run_check $template_file [case::write cli_truncated {cut 10}]
} -match glob -result {2 {*cli_truncated.gds: cannot check: truncated*}}

tcltest::test cli-missing-template {a missing template file exits 2} -body {
    lindex [run_check [file join $scratch no_template.tcl] [case::write cli_clean {}]] 0
} -result 2

tcltest::test cli-incomplete-template {a template without its figures exits 2} -body {
    set path [file join $scratch incomplete_template.tcl]
    set channel [open $path w]
    puts $channel {set template [dict create site_width 0.48]}
    close $channel
    run_check $path [case::write cli_clean {}]
} -match glob -result {2 {*cannot check: template has no height}}

tcltest::test cli-no-gds {no GDS argument exits 2} -body {
    lindex [run_check $template_file] 0
} -result 2

# BUILT LEAVES
# A leaf the build has not written fails here rather than being skipped.

foreach cell {shd_endcap shd_tbuf_leg shd_tbuf3} {
    tcltest::test leaf-$cell "built $cell holds to the template" -body {
        set path [file join $root build gds $cell.gds]
        if {![file exists $path]} {
            error "build/gds/$cell.gds does not exist; the leaves must be built first"
        }
        lassign [template::read_leaf $path] name shapes
        list $name [template::check_cell $shapes $template]
    } -result [list $cell {}]
}

file delete -force $scratch
tcltest::cleanupTests
