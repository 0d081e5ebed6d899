source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval template {

    # KIT LAYERS
    # GDS layer and datatype pairs read for each template item.
    variable layers {
        prBoundary {{189 4}}
        Activ      {{1 0}}
        Cont       {{6 0}}
        Metal1     {{8 0}}
        Metal2     {{10 0} {10 2}}
        pSD        {{14 0}}
        NWell      {{31 0}}
    }
}

# INPUTS

# The template file is plain Tcl that sets one dict; it runs in a safe
# interpreter so that it can set variables and nothing else.
proc template::load {path} {
    set channel [open $path r]
    set script [read $channel]
    close $channel

    set child [interp create -safe]
    try {
        $child eval $script
        if {![$child eval {info exists template}]} {
            error "$path sets no template dict"
        }
        return [$child eval {set template}]
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $child
    }
}

proc template::read_leaf {path} {
    set cells [gds::read $path]
    if {[dict size $cells] != 1} {
        error "$path: [dict size $cells] cells ([join [dict keys $cells] {, }]), a leaf holds one"
    }
    return [list [lindex [dict keys $cells] 0] [lindex [dict values $cells] 0]]
}

proc template::check {gdsfile template} {
    lassign [template::read_leaf $gdsfile] cell shapes
    return [template::check_cell $shapes $template]
}

# Template lengths in integer nanometres.
proc template::length {template args} {
    if {![dict exists $template {*}$args]} {
        error "template has no [join $args .]"
    }
    set value [dict get $template {*}$args]
    if {![string is double -strict $value]} {
        error "template [join $args .] is not a number: $value"
    }
    set nanometres [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nanometres) > 1e-6} {
        error "template [join $args .] = $value is off the 1 nm grid"
    }
    return $nanometres
}

# THE CHECK

proc template::check_cell {shapes template} {
    set violations {}

    # Template figures
    set site [template::length $template site_width]
    set height [template::length $template height]
    set rail [template::length $template rail_width]
    set vss_y [template::length $template vss_y]
    set vdd_y [template::length $template vdd_y]
    foreach item {nwell psd_upper psd_lower} {
        foreach key {y0 y1 overhang} {
            set figure($item.$key) [template::length $template $item $key]
        }
    }
    foreach item {ptap ntap} {
        foreach key {y0 y1} {
            set figure($item.$key) [template::length $template $item $key]
        }
    }
    foreach key {size pitch offset} {
        set figure(cont.$key) [template::length $template tap_cont $key]
    }
    foreach key {pitch offset width} {
        set figure(track.$key) [template::length $template metal2_track $key]
    }

    # Boundary
    set outlines [template::layer_rectangles $shapes prBoundary violations]
    if {[llength $outlines] == 0} {
        lappend violations "no cell boundary on GDS layer 189/4"
        return $violations
    }
    if {[llength $outlines] > 1 || [llength [lindex $outlines 0]] != 1} {
        lappend violations "cell boundary is not a single rectangle"
        return $violations
    }
    lassign [lindex $outlines 0 0] left bottom right top
    if {$left != 0 || $bottom != 0} {
        lappend violations "cell boundary starts at ([template::um $left], [template::um $bottom]), not at the origin"
        return $violations
    }
    set width $right
    if {$top != $height} {
        lappend violations "height [template::um $top], template [template::um $height]"
    }
    if {$width % $site != 0} {
        lappend violations "width [template::um $width] is not a whole number of [template::um $site] sites"
    }

    # Rails
    set metal1 [concat {*}[template::layer_rectangles $shapes Metal1 violations]]
    foreach {net centre} [list VSS $vss_y VDD $vdd_y] {
        template::band_check violations "$net rail" $metal1 $width \
            [expr {$centre - $rail / 2}] [expr {$centre + $rail / 2}]
    }

    # NWell
    set overhang $figure(nwell.overhang)
    set box [list [expr {-$overhang}] $figure(nwell.y0) [expr {$width + $overhang}] $figure(nwell.y1)]
    set nwell [concat {*}[template::layer_rectangles $shapes NWell violations]]
    template::exact_check violations NWell $nwell [list $box]

    # pSD
    set boxes {}
    foreach item {psd_upper psd_lower} {
        set overhang $figure($item.overhang)
        lappend boxes [list [expr {-$overhang}] $figure($item.y0) [expr {$width + $overhang}] $figure($item.y1)]
    }
    set psd [concat {*}[template::layer_rectangles $shapes pSD violations]]
    template::exact_check violations pSD $psd $boxes

    # Tap strips and contacts
    set tracks {}
    for {set x $figure(cont.offset)} {$x < $width} {incr x $figure(cont.pitch)} {
        lappend tracks $x
    }
    set activ [concat {*}[template::layer_rectangles $shapes Activ violations]]
    set cont [concat {*}[template::layer_rectangles $shapes Cont violations]]
    set half [expr {$figure(cont.size) / 2}]
    foreach item {ptap ntap} {
        set y0 $figure($item.y0)
        set y1 $figure($item.y1)
        template::band_check violations "$item strip" $activ $width $y0 $y1

        set centre [expr {($y0 + $y1) / 2}]
        set missing {}
        foreach x $tracks {
            set square [list [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] [expr {$centre + $half}]]
            if {$square ni $cont} {
                lappend missing [template::um $x]
            }
        }
        if {[llength $missing] > 8} {
            set missing [list {*}[lrange $missing 0 7] "and [expr {[llength $missing] - 8}] more"]
        }
        if {[llength $missing]} {
            lappend violations "$item Cont missing at x [join $missing {, }] y [template::um $centre]"
        }
    }

    # Metal2 tracks
    set tracks {}
    for {set x $figure(track.offset)} {$x < $width} {incr x $figure(track.pitch)} {
        lappend tracks $x
    }
    set reach [expr {$figure(track.width) / 2}]
    foreach pieces [template::layer_rectangles $shapes Metal2 violations] {
        lassign [gds::bounds $pieces] x0 y0 x1 y1
        set on_track 0
        foreach x $tracks {
            if {$x0 >= $x - $reach && $x1 <= $x + $reach} {
                set on_track 1
                break
            }
        }
        if {!$on_track} {
            lappend violations "Metal2 at [template::area [list $x0 $y0 $x1 $y1]] is off every track"
        }
    }

    return $violations
}

# GEOMETRY

# One list of rectangles per shape on the named layer. A shape this check
# cannot tile, such as a diagonal edge, becomes a violation, because a shape
# left out could hide a break of the template.
proc template::layer_rectangles {shapes name violations_name} {
    variable layers
    upvar 1 $violations_name violations
    set result {}
    foreach shape $shapes {
        lassign $shape layer datatype kind coords
        if {$kind eq "text" || [list $layer $datatype] ni [dict get $layers $name]} {
            continue
        }
        if {[catch {gds::rectangles $shape} pieces]} {
            lappend violations "$name shape at ([template::um [lindex $coords 0]], [template::um [lindex $coords 1]]) cannot be checked: $pieces"
            continue
        }
        if {[llength $pieces]} {
            lappend result $pieces
        }
    }
    return $result
}

# Merge sorted, touching or overlapping intervals.
proc template::merge {intervals} {
    set result {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            lset result end 1 [expr {max([lindex $result end 1], $high)}]
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Horizontal slabs between every distinct y edge inside bottom..top, each
# with the merged x spans of the rectangles that cross it, clipped to left..right.
proc template::slabs {rectangles left bottom right top} {
    set levels [list $bottom $top]
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        foreach y [list $y0 $y1] {
            if {$y > $bottom && $y < $top} {
                lappend levels $y
            }
        }
    }
    set levels [lsort -integer -unique $levels]

    set result {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set spans {}
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            if {$y0 <= $low && $y1 >= $high && $x1 > $left && $x0 < $right} {
                lappend spans [list [expr {max($x0, $left)}] [expr {min($x1, $right)}]]
            }
        }
        lappend result [list $low $high [template::merge $spans]]
    }
    return $result
}

# The y extent of the band that covers x 0..width without a break and holds
# the given y (inclusive), or an empty list.
proc template::full_band {rectangles width y} {
    if {[llength $rectangles] == 0} {
        return {}
    }
    lassign [gds::bounds $rectangles] x0 bottom x1 top
    set full {}
    foreach slab [template::slabs $rectangles 0 $bottom $width $top] {
        lassign $slab low high spans
        if {[llength $spans] == 1 && [lindex $spans 0] eq [list 0 $width]} {
            lappend full [list $low $high]
        }
    }
    foreach band [template::merge $full] {
        lassign $band low high
        if {$low <= $y && $y <= $high} {
            return $band
        }
    }
    return {}
}

proc template::band_check {violations_name label rectangles width y0 y1} {
    upvar 1 $violations_name violations
    set centre [expr {($y0 + $y1) / 2}]
    set band [template::full_band $rectangles $width $centre]
    if {$band eq {}} {
        lappend violations "$label does not span x 0.000..[template::um $width] at y [template::um $centre]"
        return
    }
    lassign $band low high
    if {$low != $y0 || $high != $y1} {
        lappend violations "$label spans y [template::um $low]..[template::um $high], template [template::um $y0]..[template::um $y1]"
    }
}

# The layer must fill each box and stay inside their union. The boxes do not
# touch, so a rectangle inside the union lies inside one box.
proc template::exact_check {violations_name label rectangles boxes} {
    upvar 1 $violations_name violations

    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        set inside 0
        foreach box $boxes {
            lassign $box left bottom right top
            if {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            lappend violations "$label at [template::area $rectangle] lies outside the template"
        }
    }

    foreach box $boxes {
        foreach gap [template::gaps $rectangles $box] {
            lappend violations "$label leaves [template::area $gap] of its template box uncovered"
        }
    }
}

# Uncovered parts of a box, with gaps of equal x in adjacent slabs joined.
proc template::gaps {rectangles box} {
    lassign $box left bottom right top
    set result {}
    foreach slab [template::slabs $rectangles $left $bottom $right $top] {
        lassign $slab low high spans
        set x $left
        set holes {}
        foreach span $spans {
            lassign $span x0 x1
            if {$x0 > $x} {
                lappend holes [list $x $x0]
            }
            set x [expr {max($x, $x1)}]
        }
        if {$x < $right} {
            lappend holes [list $x $right]
        }
        foreach hole $holes {
            lassign $hole x0 x1
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] gx0 gy0 gx1 gy1
                if {$gx0 == $x0 && $gx1 == $x1 && $gy1 == $low} {
                    lset result $i 3 $high
                    set joined 1
                    break
                }
            }
            if {!$joined} {
                lappend result [list $x0 $low $x1 $high]
            }
        }
    }
    return $result
}

# REPORTING

proc template::um {nanometres} {
    set sign [expr {$nanometres < 0 ? "-" : ""}]
    set magnitude [expr {abs($nanometres)}]
    return [format %s%d.%03d $sign [expr {$magnitude / 1000}] [expr {$magnitude % 1000}]]
}

proc template::area {rectangle} {
    lassign $rectangle x0 y0 x1 y1
    return "x [template::um $x0]..[template::um $x1] y [template::um $y0]..[template::um $y1]"
}

# COMMAND LINE

proc template::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh gen/template_check.tcl TEMPLATE GDS ?GDS ...?"
        return 2
    }
    set files [lassign $arguments template_file]
    if {[catch {template::load $template_file} template]} {
        puts stderr $template
        return 2
    }

    set status 0
    foreach path $files {
        if {[catch {
            lassign [template::read_leaf $path] cell shapes
            set violations [template::check_cell $shapes $template]
        } message]} {
            if {[string first "$path: " $message] == 0} {
                set message [string range $message [string length "$path: "] end]
            }
            puts stderr "$path: cannot check: $message"
            set status 2
            continue
        }
        if {[llength $violations] == 0} {
            puts "$cell: clean"
            continue
        }
        foreach violation $violations {
            puts "$cell: $violation"
        }
        if {$status == 0} {
            set status 1
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [template::main $::argv]
}
