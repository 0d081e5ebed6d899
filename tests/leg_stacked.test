package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen registry.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]
set row::template $template
rules::derive [row::nm $sizes::length]

# MAGIC RUN
# Each case changes the stacked sizes, draws shd_tbuf3 of the given weights and
# writes what the draw returned or refused and Magic's DRC count.
set cases {
    library       {weights {1 2 4} sizes {}}
    heaviest      {weights {3 5 5} sizes {}}
    nmos_widest   {weights {1 2 4} sizes {n_finger 0.765}}
    nmos_past     {weights {1 2 4} sizes {n_finger 0.77}}
    pmos_widest   {weights {1 2 4} sizes {p_finger 0.765}}
    pmos_past     {weights {1 2 4} sizes {p_finger 0.77}}
    odd_fingers   {weights {1 2 4} sizes {p_per_unit 3}}
    inverters     {weights {1 2 4} sizes {a_n 0.74 en_p 0.5}}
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
        set config [config::load [file join $root configs leg_stacked.tcl]]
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
        set library $sizes::stacked
        foreach {name case} $cases {
            set sizes::stacked [dict merge $library [dict get $case sizes]]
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
        set sizes::stacked $library

        set handle [open $results w]
        puts $handle $output
        close $handle
        quit -noprompt
    }
    return [join $lines \n]
}

set folder [makeDirectory leg_stacked_magic]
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

proc leg_shapes {weight} {
    set ::magic::shapes {}
    set info [shd_tbuf_leg::draw_leg 0 $weight stacked]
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

proc widths {devices} {
    set total [dict create]
    foreach device $devices {
        lassign $device name type drain gate source bulk width length fingers
        dict incr total "$type $gate" 0
        dict set total "$type $gate" [expr {[dict get $total "$type $gate"] + round($width * 1000)}]
    }
    return [lsort -stride 2 -index 0 $total]
}

# DEVICES
test leg_stacked-1.1 {a unit leg has 1.48 um of NMOS and 3.0 um of PMOS in each stack position} -body {
    widths [shd_tbuf_leg::leg_devices 1 stacked]
} -result {{nmos A} 550 {nmos AB} 1480 {nmos EN} 1850 {pmos A} 750 {pmos AB} 3000 {pmos EN} 750 {pmos ENB} 3000}

test leg_stacked-1.2 {a leg of weight 4 has four times the fingers and inverters} -body {
    set devices [shd_tbuf_leg::leg_devices 4 stacked]
    list [llength $devices] [widths $devices] \
        [lmap device [lrange $devices 0 3] {lindex $device end}]
} -result {52 {{nmos A} 2200 {nmos AB} 5920 {nmos EN} 7400 {pmos A} 3000 {pmos AB} 12000 {pmos EN} 3000 {pmos ENB} 12000} {4 4 4 4}}

test leg_stacked-1.3 {each outer device meets its inner device on a series node of its own} -body {
    set devices [shd_tbuf_leg::leg_devices 1 stacked]
    lmap device $devices {
        if {![string match M?AB* [lindex $device 0]]} continue
        list [lindex $device 0] [lindex $device 2] [lindex $device 4]
    }
} -result {{MNAB0 Z NSTACK0} {MNAB1 Z NSTACK1} {MPAB0 Z PSTACK0} {MPAB1 Z PSTACK1} {MPAB2 Z PSTACK2} {MPAB3 Z PSTACK3}}

test leg_stacked-1.4 {a configuration without the key lists the split leg} -body {
    expr {[shd_tbuf_leg::devices {legs 1 leg_weights 1}] eq [list {} [shd_tbuf_leg::leg_devices 1 split]]}
} -result 1

test leg_stacked-1.5 {shd_tbuf3 of the stacked file takes stacked legs with their nets renamed} -body {
    set config [config::load [file join $root configs leg_stacked.tcl]]
    set sections [shd_tbuf::devices $config]
    list [lindex $sections 0] [lindex $sections 1 0] [lindex $sections 5 end]
} -result {{LEG 0, WEIGHT 1} {ML0_NIA nmos L0_AB A VSS VSS 0.55 0.13 1} {ML2_PAB15 pmos Z L2_AB L2_PSTACK15 VDD 0.75 0.13 1}}

test leg_stacked-1.6 {a topology that the parameter file would refuse is refused here as well} -body {
    list [catch {shd_tbuf_leg::leg_devices 1 stack} message] $message
} -result {1 {shd_tbuf_leg: no leg topology 'stack', only split, stacked and grown}}

# DRAINS ON TRACKS
# Tracks lie at 240 + 480 k nm and the reach is 145 nm.
test leg_stacked-2.1 {a drain at the reach before a track keeps its place} -body {
    shd_tbuf_leg::drain_place 1055 0
} -result {1055 1200}

test leg_stacked-2.2 {a drain one grid step further moves to the reach} -body {
    shd_tbuf_leg::drain_place 1050 0
} -result {1055 1200}

test leg_stacked-2.3 {a drain at the reach past a track keeps its place} -body {
    shd_tbuf_leg::drain_place 1345 0
} -result {1345 1200}

test leg_stacked-2.4 {a drain one grid step past that moves to the next track's reach} -body {
    shd_tbuf_leg::drain_place 1350 0
} -result {1535 1680}

test leg_stacked-2.5 {the earliest track holds against a nearer one} -body {
    shd_tbuf_leg::drain_place 1200 1201
} -result {1535 1680}

test leg_stacked-2.6 {a landing grows away from a track on either side of its contact} -body {
    set ::magic::shapes {}
    shd_tbuf_leg::drain_landing 1055 1200 690
    shd_tbuf_leg::drain_landing 1345 1200 690
    lmap shape $::magic::shapes {if {[lindex $shape 0] ne "metal1"} continue; lrange $shape 1 end}
} -result {{950 545 1305 835} {1095 545 1450 835}}

# LAYOUT IN TCLSH
test leg_stacked-3.1 {the unit leg is 12 sites, 5.76 um} -body {
    lindex [leg_shapes 1] 0
} -result 5760

test leg_stacked-3.2 {legs of weights 1 to 5 keep Metal1 half a space and diffusion half a space from the sides} -body {
    lmap weight {1 2 3 4 5} {
        lassign [leg_shapes $weight] width shapes
        list $width [edge_clearance $width $shapes metal1] [edge_clearance $width $shapes ndiff] \
            [edge_clearance $width $shapes pdiff] [edge_clearance $width $shapes metal2]
    }
} -result {{5760 95 235 235 140} {9600 95 205 205 140} {14400 95 175 175 140} {18240 95 145 145 140} {23040 95 115 115 140}}

# LAYOUT IN MAGIC
test leg_stacked-4.1 {the library's sizes draw shd_tbuf3 clean of Magic's DRC} -body {
    dict get $drawn library
} -result {drawn 33600 0}

test leg_stacked-4.2 {the heaviest legs that the parameter file takes draw clean} -body {
    dict get $drawn heaviest
} -result {drawn 60480 0}

test leg_stacked-4.3 {NMOS fingers as wide as the EN pads allow draw clean} -body {
    dict get $drawn nmos_widest
} -result {drawn 33600 0}

test leg_stacked-4.4 {NMOS fingers one grid step wider are refused} -body {
    dict get $drawn nmos_past
} -result {refused {stacked leg: 0.77 um NMOS and 0.75 um PMOS fingers leave the NMOS and the EN pads 0.065 um apart, under Gat.d 0.07 um}}

test leg_stacked-4.5 {PMOS fingers as wide as the ENB pads allow draw clean} -body {
    dict get $drawn pmos_widest
} -result {drawn 33600 0}

test leg_stacked-4.6 {PMOS fingers one grid step wider are refused} -body {
    dict get $drawn pmos_past
} -result {refused {stacked leg: 0.74 um NMOS and 0.77 um PMOS fingers leave the ENB pads and the PMOS 0.065 um apart, under Gat.d 0.07 um}}

test leg_stacked-4.7 {an odd count of fingers per position is refused} -body {
    dict get $drawn odd_fingers
} -result {refused {stacked leg: p_per_unit 3 is odd, and the stacks come in pairs of fingers}}

test leg_stacked-4.8 {inverters of other widths draw clean} -body {
    dict get $drawn inverters
} -result {drawn 33600 0}

cleanupTests
