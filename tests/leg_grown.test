package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen registry.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]
set row::template $template
rules::derive [row::nm $sizes::length]

# MAGIC RUN
# Each case changes the grown caps and the unit widths, draws shd_tbuf3 of the
# given weights and writes what the draw returned or refused and Magic's DRC count.
set cases {
    library     {weights {1 2 4} grown {} unit {}}
    heaviest    {weights {3 5 5} grown {} unit {}}
    pmos_widest {weights {1 3 3} grown {} unit {nand_p 0.51 nor_p 0.51}}
    pmos_past   {weights {1 2 4} grown {max_p 0.77} unit {}}
    nmos_widest {weights {1 2 4} grown {max_n 0.9} unit {nand_n 0.45 nor_n 0.45}}
    nmos_past   {weights {1 2 4} grown {max_n 0.905} unit {}}
}

proc magic_script {folder} {
    set lines [list \
        [list set root $::root] \
        [list set cases $::cases] \
        [list set results [file join $folder results.tcl]]]
    lappend lines {
        source [file join $root gen registry.tcl]
        source [file join $root gen rules.tcl]
        source [file join $root gen row.tcl]
        set row::template $template
        rules::derive [row::nm $sizes::length]
        set config [config::load [file join $root configs leg_grown.tcl]]
        proc drc_count {} {
            drc on
            select top cell
            drc check
            drc catchup
            set count [drc list count total]
            drc off
            return $count
        }
        set output [dict create]
        drc off
        set grown $sizes::grown
        set unit $sizes::unit_widths
        foreach {name case} $cases {
            set sizes::grown [dict merge $grown [dict get $case grown]]
            set sizes::unit_widths [dict merge $unit [dict get $case unit]]
            set config [dict replace $config leg_weights [dict get $case weights]]
            foreach cell [registry::cells $config] {
                if {[dict get $cell family] eq "shd_tbuf"} {
                    set row::record $cell
                }
            }
            load case_$name -silent
            if {[catch {shd_tbuf::draw $config} result]} {
                dict set output $name [list refused $result]
            } else {
                dict set output $name [list drawn $result [drc_count]]
            }
        }
        set sizes::grown $grown
        set sizes::unit_widths $unit

        set handle [open $results w]
        puts $handle $output
        close $handle
        quit -noprompt
    }
    return [join $lines \n]
}

set folder [makeDirectory leg_grown_magic]
set script [makeFile [magic_script $folder] draw.tcl $folder]
exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] $script >& [file join $folder magic.out]
set handle [open [file join $folder results.tcl] r]
set drawn [read $handle]
close $handle

# SHAPES IN TCLSH
# Magic's box and paint are stood in for, so that a leg's rectangles can be read
# here, each as {layer x0 y0 x1 y1} in nanometres.
namespace eval ::magic {
    variable box {}
    variable shapes {}
}
proc ::magic::box {args} {
    variable box
    set box [lmap value $args {expr {round([string map {um {}} $value] * 1000)}}]
}
proc ::magic::paint {layer} {
    variable box
    variable shapes
    lappend shapes [list $layer {*}$box]
}

proc leg_shapes {weight topology} {
    set ::magic::shapes {}
    set info [shd_tbuf_leg::draw_leg 0 $weight $topology]
    return [list [dict get $info width] $::magic::shapes]
}

# Least distance from the shapes of a layer to either side of the cell.
proc edge_clearance {width shapes layer} {
    set least {}
    foreach shape $shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name eq $layer} {
            lappend least $x0 [expr {$width - $x1}]
        }
    }
    return [tcl::mathfunc::min {*}$least]
}

# A change to the grown caps or the unit widths for one body, put back however
# the body ends.
proc with_sizes {grown unit body} {
    set kept_grown $sizes::grown
    set kept_unit $sizes::unit_widths
    set sizes::grown [dict merge $kept_grown $grown]
    set sizes::unit_widths [dict merge $kept_unit $unit]
    try {
        return [uplevel 1 $body]
    } finally {
        set sizes::grown $kept_grown
        set sizes::unit_widths $kept_unit
    }
}

# Total width in nanometres of each predriver device, its fingers and stacks summed.
proc predriver_widths {devices} {
    set total [dict create]
    foreach device $devices {
        lassign $device name type drain gate source bulk width length fingers
        set base [string trimright $name 0123456789]
        if {$base in {MNIN MPIN MNOUT MPOUT}} {
            continue
        }
        dict incr total $base [expr {round($width * 1000)}]
    }
    return [lsort -stride 2 -index 0 $total]
}

# SIZES
test leg_grown-1.1 {legs of weights 1 to 5 take one, one, two, two and five or four fingers} -body {
    lmap weight {1 2 3 4 5} {
        set widths [sizes::grown_predriver $weight]
        list $weight [dict get $widths nand_fingers] [dict get $widths nor_fingers]
    }
} -result {{1 1 1} {2 1 1} {3 2 2} {4 2 2} {5 5 4}}

test leg_grown-1.2 {a leg of weight k has k times the unit widths} -body {
    set misses {}
    foreach weight {1 2 3 4 5} {
        set widths [sizes::grown_predriver $weight]
        dict for {name unit} $sizes::unit_widths {
            if {[row::nm [dict get $widths $name]] != [row::nm $unit] * $weight} {
                lappend misses "$weight $name"
            }
        }
    }
    set misses
} -result {}

test leg_grown-1.3 {every finger fits its half of the row and lies on the grid} -body {
    set misses {}
    foreach weight {1 2 3 4 5} {
        set widths [sizes::grown_predriver $weight]
        foreach gate {nand nor} {
            set fingers [dict get $widths ${gate}_fingers]
            foreach side {n p} {
                set total [row::nm [dict get $widths ${gate}_$side]]
                set cap [row::nm [dict get $sizes::grown max_$side]]
                if {$total % ($fingers * [row::t grid]) || $total / $fingers > $cap} {
                    lappend misses "$weight ${gate}_$side"
                }
            }
        }
    }
    set misses
} -result {}

test leg_grown-1.4 {a PMOS one grid step past its cap takes a second finger} -body {
    list \
        [with_sizes {max_p 0.76} {} {dict get [sizes::grown_predriver 2] nand_fingers}] \
        [with_sizes {max_p 0.755} {} {dict get [sizes::grown_predriver 2] nand_fingers}]
} -result {1 2}

test leg_grown-1.5 {an NMOS that needs more fingers than its PMOS sets the count} -body {
    with_sizes {max_n 0.37} {} {
        set widths [sizes::grown_predriver 2]
        list [dict get $widths nand_fingers] [dict get $widths nor_fingers]
    }
} -result {2 2}

test leg_grown-1.6 {a PMOS that needs more fingers than its NMOS sets the count} -body {
    with_sizes {max_n 0.9} {} {
        set widths [sizes::grown_predriver 3]
        list [dict get $widths nand_fingers] [dict get $widths nor_fingers]
    }
} -result {2 2}

test leg_grown-1.7 {a count that would leave a finger off the grid takes one more} -body {
    with_sizes {max_p 0.51} {} {
        set widths [sizes::grown_predriver 4]
        list [dict get $widths nand_fingers] [dict get $widths nor_fingers]
    }
} -result {4 4}

test leg_grown-1.8 {a unit width off the grid is refused} -body {
    with_sizes {} {nand_n 0.372} {
        list [catch {sizes::grown_predriver 1} message] $message
    }
} -result {1 {grown leg: nand NMOS of 0.372 um is off the 0.005 um grid}}

test leg_grown-1.9 {a cap that gen/sizes.tcl leaves out is refused} -body {
    set kept $sizes::grown
    set sizes::grown [dict remove $kept max_n]
    try {
        list [catch {sizes::grown_predriver 1} message] $message
    } finally {
        set sizes::grown $kept
    }
} -result {1 {key "max_n" not known in dictionary}}

# DEVICES
test leg_grown-2.1 {the grown unit leg's devices are the split unit leg's} -body {
    expr {[shd_tbuf_leg::leg_devices 1 grown] eq [shd_tbuf_leg::leg_devices 1 split]}
} -result 1

test leg_grown-2.2 {each predriver device of a leg of weight k has k times its unit width} -body {
    set unit [predriver_widths [shd_tbuf_leg::leg_devices 1 grown]]
    set misses {}
    foreach weight {2 3 4 5} {
        dict for {name width} [predriver_widths [shd_tbuf_leg::leg_devices $weight grown]] {
            if {$width != [dict get $unit $name] * $weight} {
                lappend misses "$weight $name"
            }
        }
    }
    list $unit $misses
} -result {{MNNA 370 MNNE 370 MNRA 300 MNRB 300 MPNA 380 MPNE 380 MPRA 380 MPRB 380} {}}

test leg_grown-2.3 {each finger of a series stack has a series node of its own} -body {
    lmap device [shd_tbuf_leg::leg_devices 4 grown] {
        if {![string match {M[NP]N[AE]*} [lindex $device 0]] && ![string match {MPR?*} [lindex $device 0]]} continue
        lrange $device 0 6
    }
} -result {{MNNA0 nmos PG A NANDX0 VSS 0.74} {MNNA1 nmos PG A NANDX1 VSS 0.74} {MNNE0 nmos NANDX0 EN VSS VSS 0.74} {MNNE1 nmos NANDX1 EN VSS VSS 0.74} {MPNA pmos PG A VDD VDD 1.52} {MPNE pmos PG EN VDD VDD 1.52} {MPRA0 pmos NORX0 A VDD VDD 0.76} {MPRA1 pmos NORX1 A VDD VDD 0.76} {MPRB0 pmos NG ENB NORX0 VDD 0.76} {MPRB1 pmos NG ENB NORX1 VDD 0.76}}

test leg_grown-2.4 {the grown weight-2 leg differs from the split one only in its predriver PMOS} -body {
    lmap grown [shd_tbuf_leg::leg_devices 2 grown] split [shd_tbuf_leg::leg_devices 2 split] {
        if {$grown eq $split} continue
        list [lindex $split 0] [lindex $split 6] [lindex $grown 6]
    }
} -result {{MPNA 0.75 0.76} {MPNE 0.75 0.76} {MPRA 0.75 0.76} {MPRB 0.75 0.76}}

test leg_grown-2.5 {shd_tbuf3 of the grown file takes grown legs with their nets renamed} -body {
    set config [config::load [file join $root configs leg_grown.tcl]]
    set sections [shd_tbuf::devices $config]
    list [lindex $sections 0] [lindex $sections 1 0] [lindex $sections 5 1]
} -result {{LEG 0, WEIGHT 1} {ML0_NNA nmos L0_PG A L0_NANDX VSS 0.37 0.13 1} {ML2_NNA1 nmos L2_PG A L2_NANDX1 VSS 0.74 0.13 1}}

# LAYOUT IN TCLSH
test leg_grown-3.1 {the unit leg draws the split unit leg's shapes} -body {
    expr {[leg_shapes 1 grown] eq [leg_shapes 1 split]}
} -result 1

test leg_grown-3.2 {legs of weights 1 to 5 keep Metal1 half a space and diffusion half a space from the sides} -body {
    lmap weight {1 2 3 4 5} {
        lassign [leg_shapes $weight grown] width shapes
        list $width [edge_clearance $width $shapes metal1] [edge_clearance $width $shapes ndiff] \
            [edge_clearance $width $shapes pdiff] [edge_clearance $width $shapes metal2]
    }
} -result {{7200 290 220 220 1100} {8160 290 220 220 1580} {10080 290 220 220 1580} {11040 290 220 220 1580} {17760 290 220 220 1580}}

# The riser's landing on T3 needs 455 nm past the last EN pad and its strap a
# track past the last PG strap. Tracks lie at 240 + 480 k nm.
test leg_grown-3.3 {the PG riser follows the last EN pad when the pad is the later} -body {
    shd_tbuf_leg::riser_track 5690 5520
} -result 6480

test leg_grown-3.4 {the PG riser follows the last PG strap when the strap is the later} -body {
    shd_tbuf_leg::riser_track 5520 6000
} -result 6480

test leg_grown-3.5 {a pad one grid step past a track's reach moves the riser a track on} -body {
    list [shd_tbuf_leg::riser_track 6025 0] [shd_tbuf_leg::riser_track 6030 0]
} -result {6480 6960}

# LAYOUT IN MAGIC
test leg_grown-4.1 {the library's sizes draw shd_tbuf3 clean of Magic's DRC} -body {
    dict get $drawn library
} -result {drawn 26400 0}

test leg_grown-4.2 {the heaviest legs that the parameter file takes draw clean} -body {
    dict get $drawn heaviest
} -result {drawn 45600 0}

test leg_grown-4.3 {PMOS fingers as wide as the pads on T3 allow draw clean} -body {
    dict get $drawn pmos_widest
} -result {drawn 27360 0}

test leg_grown-4.4 {a PMOS cap one grid step wider is refused} -body {
    dict get $drawn pmos_past
} -result {refused {grown leg: 0.74 um NMOS and 0.77 um PMOS fingers leave the pads on T3 and the PMOS 0.065 um apart, under Gat.d 0.07 um}}

test leg_grown-4.5 {NMOS fingers as wide as the NWell allows draw clean} -body {
    dict get $drawn nmos_widest
} -result {drawn 26400 0}

test leg_grown-4.6 {an NMOS cap one grid step wider is refused} -body {
    dict get $drawn nmos_past
} -result {refused {grown leg: 0.905 um NMOS and 0.765 um PMOS fingers leave the NMOS and the NWell 0.305 um apart, under NW.d 0.31 um}}

cleanupTests
