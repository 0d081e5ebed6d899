namespace eval row {
    variable template {}
    variable record {}
    variable hints {}
}

# UNITS
# Lengths are integer nanometres, and Magic takes them in microns.
proc row::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc row::nm {um} {
    return [expr {round($um * 1000)}]
}

proc row::t {args} {
    variable template
    return [nm [dict get $template {*}$args]]
}

proc row::rule {name} {
    return [rules::get $name]
}

# SHAPES
proc row::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    set grid [t grid]
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % $grid != 0} {
            error "$layer rectangle $x0 $y0 $x1 $y1 is off the $grid nm grid"
        }
    }
    ::magic::box [um $x0] [um $y0] [um $x1] [um $y1]
    ::magic::paint $layer
}

# Square of the given size centred on (x, y).
proc row::square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc row::cut {layer x y} {
    square $layer $x $y [rule contact]
}

proc row::mid {track} {
    return [expr {([lindex $track 0] + [lindex $track 1]) / 2}]
}

proc row::hline {track x0 x1} {
    lassign $track y0 y1
    rect metal1 $x0 $y0 $x1 $y1
}

# DEVICES
proc row::gate {x y0 y1} {
    set half [rule gate_half]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Diffusion contact, ndc or pdc, centred on (x, y).
proc row::diffusion_contact {layer x y} {
    cut $layer $x $y
}

# Poly contact on a horizontal track, with its pad of Metal1.
proc row::poly_contact {x track} {
    set y [mid $track]
    square poly $x $y [expr {2 * [rule poly_past_contact]}]
    cut pc $x $y
    set half [rule metal_past_contact]
    lassign $track y0 y1
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metal1 of contact width, from a contact to a rail or up to a track.
proc row::stub {x y0 y1} {
    set half [rule metal_half_width]
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# VIA1 AND METAL2
# Via1 with its Metal1 landing, centred on (x, y). On a track the landing runs
# along the track. A lone landing on a contact holds the area of M1.d.
proc row::via {x y shape} {
    square via1 $x $y [rule via]
    switch -- $shape {
        track {
            set half_x [rule via_landing_end]
            set half_y [rule via_landing_side]
        }
        lone {
            set half_x [rule lone_landing_half_width]
            set half_y [rule lone_landing_half_height]
        }
        default {
            error "unknown via landing '$shape'"
        }
    }
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Vertical Metal2 on a template track, from via to via.
proc row::strap {x y0 y1} {
    set half [expr {[t metal2_track width] / 2}]
    set end [rule strap_past_via]
    rect metal2 [expr {$x - $half}] [expr {min($y0, $y1) - $end}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $end}]
}

proc row::track_at_or_after {x} {
    set pitch [t metal2_track pitch]
    set offset [t metal2_track offset]
    set k [expr {int(ceil(double($x - $offset) / $pitch))}]
    return [expr {$offset + $k * $pitch}]
}

proc row::nearest_track {x} {
    return [track_at_or_after [expr {$x - [t metal2_track pitch] / 2}]]
}

# DEVICE ROWS
# The lowest edge of an NMOS and the highest edge of a PMOS that a row cell may
# draw. Below, the gate stays pSD.j from the lower pSD band and the diffusion and
# its end cap clear the ptap strip. Above, the gate stays pSD.i inside pSD and the
# diffusion and its end cap clear the ntap strip.
proc row::nmos_floor {} {
    return [expr {max([t psd_lower y1] + [rules::rule pSD.j], \
        [t ptap y1] + [rules::rule Act.b], \
        [t ptap y1] + [rules::rule Gat.d] + [rules::rule Gat.c])}]
}

proc row::pmos_ceiling {} {
    return [expr {min([t psd_upper y1] - [rules::rule pSD.i], \
        [t ntap y0] - [rules::rule Act.b], \
        [t ntap y0] - [rules::rule Gat.d] - [rules::rule Gat.c])}]
}

# ROW FRAME
# Rails, tap strips with their contacts, NWell, and the cell boundary.
proc row::frame {width} {
    set half_rail [expr {[t rail_width] / 2}]
    set vdd [t vdd_y]
    set vss [t vss_y]

    rect metal1 0 [expr {$vss - $half_rail}] $width [expr {$vss + $half_rail}]
    rect metal1 0 [expr {$vdd - $half_rail}] $width [expr {$vdd + $half_rail}]

    rect psd 0 [t ptap y0] $width [t ptap y1]
    rect nsd 0 [t ntap y0] $width [t ntap y1]
    set pitch [t tap_cont pitch]
    set size [t tap_cont size]
    set ptap_y [expr {([t ptap y0] + [t ptap y1]) / 2}]
    set ntap_y [expr {([t ntap y0] + [t ntap y1]) / 2}]
    for {set x [t tap_cont offset]} {$x < $width} {incr x $pitch} {
        square psc $x $ptap_y $size
        square nsc $x $ntap_y $size
    }

    set overhang [t nwell overhang]
    rect nwell [expr {-$overhang}] [t nwell y0] [expr {$width + $overhang}] [t nwell y1]
}

# PINS
# A pin takes its index, class and use from the cell's record, so the port order
# of the layout is the registry's.
proc row::pin {name layer x0 y0 x1 y1} {
    variable record
    set index 1
    foreach port [dict get $record ports] {
        if {[dict get $port name] eq $name} {
            ::magic::box [um $x0] [um $y0] [um $x1] [um $y1]
            ::magic::label $name c $layer
            ::magic::port make $index
            ::magic::port $name class [dict get $port direction]
            ::magic::port $name use [dict get $port use]
            return
        }
        incr index
    }
    error "[dict get $record name] has no port $name in the registry"
}

# Pin on a horizontal track, of Metal1 width, centred on x.
proc row::track_pin {name track x} {
    set half [rule metal_half_width]
    lassign $track y0 y1
    pin $name metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc row::rail_pins {width} {
    set half_rail [expr {[t rail_width] / 2}]
    pin VDD metal1 0 [expr {[t vdd_y] - $half_rail}] $width [expr {[t vdd_y] + $half_rail}]
    pin VSS metal1 0 [expr {[t vss_y] - $half_rail}] $width [expr {[t vss_y] + $half_rail}]
}

# MASK HINTS
# Rectangles of a GDS layer that Magic has no paint for, kept as MASKHINTS_LAYER
# in the saved layout.
proc row::hint {layer x0 y0 x1 y1} {
    variable hints
    dict lappend hints $layer [list $x0 $y0 $x1 $y1]
}

proc row::properties {width} {
    set height [t height]
    property FIXED_BBOX "0 0 [expr {$width / 1000.0}] [expr {$height / 1000.0}]"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

# SAVED LAYOUT
# Magic 8.3.629 saves MASKHINTS_PSD empty when it is set with the property command,
# so the hint line goes into the saved .mag text, in the file's own units. The
# timestamp is set to zero so that a rebuilt .mag equals the committed one. On
# loading the line Magic warns that the values are not divisible by four, yet it
# keeps all eight, and the template test reads the GDS to hold it to that.
proc row::psd_hint_line {width scale} {
    set rows {}
    foreach key {psd_upper psd_lower} {
        set overhang [t $key overhang]
        lappend rows [expr {-$overhang}] [t $key y0] [expr {$width + $overhang}] [t $key y1]
    }
    set values {}
    foreach v $rows {
        if {$v % $scale != 0} {
            error "pSD hint $v nm is not a whole number of $scale nm units"
        }
        lappend values [expr {$v / $scale}]
    }
    return "string MASKHINTS_PSD [join $values { }]"
}

# Hint lines of the rectangles that the draw proc gave, one line per layer.
proc row::hint_lines {scale} {
    variable hints
    set lines {}
    dict for {layer rectangles} $hints {
        set values {}
        foreach v [concat {*}$rectangles] {
            if {$v % $scale != 0} {
                error "$layer hint $v nm is not a whole number of $scale nm units"
            }
            lappend values [expr {$v / $scale}]
        }
        lappend lines "string MASKHINTS_$layer [join $values { }]"
    }
    return $lines
}

proc row::finish_saved_layout {path width notice} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # File units are 10 nm, or 5 nm when Magic writes "magscale 1 2".
    set scale 10
    if {[regexp -line {^magscale 1 2$} $text]} {
        set scale 5
    }
    set line [join [list [psd_hint_line $width $scale] {*}[hint_lines $scale]] \n]

    if {[string first "<< properties >>" $text] < 0} {
        error "$path has no properties section for the pSD hint"
    }
    regsub -all -line {^string MASKHINTS_.*\n} $text {} text
    regsub -line {^string GENERATED .*\n} $text {} text
    regsub {<< properties >>\n} $text "<< properties >>\nstring GENERATED $notice\n$line\n" text
    if {![regsub -line {^timestamp \d+$} $text {timestamp 0} text]} {
        error "$path has no timestamp line"
    }

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
