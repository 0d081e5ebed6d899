namespace eval draw {
    variable template {}
}

# Lengths are integer nanometres, and Magic takes them in microns.
proc draw::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc draw::nm {um} {
    return [expr {round($um * 1000)}]
}

proc draw::t {args} {
    variable template
    return [draw::nm [dict get $template {*}$args]]
}

proc draw::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % 5 != 0} {
            error "$layer rectangle $x0 $y0 $x1 $y1 is off the 5 nm grid"
        }
    }
    ::magic::box [um $x0] [um $y0] [um $x1] [um $y1]
    ::magic::paint $layer
}

# Square cut of the given contact type centred on (x, y).
proc draw::cut {layer x y {size 160}} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc draw::label {name layer x0 y0 x1 y1 {port_index {}}} {
    ::magic::box [um $x0] [um $y0] [um $x1] [um $y1]
    ::magic::label $name c $layer
    if {$port_index ne {}} {
        ::magic::port make $port_index
    }
}

# ROW FRAME
# Rails, tap strips with their contacts, NWell, and the cell boundary.
proc draw::frame {width} {
    set height [t height]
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
        cut psc $x $ptap_y $size
        cut nsc $x $ntap_y $size
    }

    set overhang [t nwell overhang]
    rect nwell [expr {-$overhang}] [t nwell y0] [expr {$width + $overhang}] [t nwell y1]
}

# Rails become ports after the signal pins, so VDD and VSS close the port list.
proc draw::rail_ports {width first_index} {
    set half_rail [expr {[t rail_width] / 2}]
    set vdd [t vdd_y]
    set vss [t vss_y]
    label VDD metal1 0 [expr {$vdd - $half_rail}] $width [expr {$vdd + $half_rail}] $first_index
    ::magic::port VDD use power
    ::magic::port VDD class inout
    label VSS metal1 0 [expr {$vss - $half_rail}] $width [expr {$vss + $half_rail}] [expr {$first_index + 1}]
    ::magic::port VSS use ground
    ::magic::port VSS class inout
}

proc draw::cell_properties {width} {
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
proc draw::psd_hint_line {width scale} {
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

proc draw::finish_saved_layout {path width notice} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # File units are 10 nm, or 5 nm when Magic writes "magscale 1 2".
    set scale 10
    if {[regexp -line {^magscale 1 2$} $text]} {
        set scale 5
    }
    set line [psd_hint_line $width $scale]

    if {[string first "<< properties >>" $text] < 0} {
        error "$path has no properties section for the pSD hint"
    }
    regsub -line {^string MASKHINTS_PSD.*\n} $text {} text
    regsub -line {^string GENERATED .*\n} $text {} text
    regsub {<< properties >>\n} $text "<< properties >>\nstring GENERATED $notice\n$line\n" text
    if {![regsub -line {^timestamp \d+$} $text {timestamp 0} text]} {
        error "$path has no timestamp line"
    }

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
