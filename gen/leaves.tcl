# Runs inside Magic: magic -dnull -noconsole -rcfile tech/magicrc gen/leaves.tcl
# SHARD_CONFIG names the parameter file and SHARD_MAG the folder for the .mag files.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root gen sizes.tcl]
source [file join $root gen config.tcl]
source [file join $root gen draw.tcl]
source [file join $root gen leg.tcl]
set draw::template $template

proc fail {message} {
    puts stderr "leaves: $message"
    quit -noprompt
    exit 1
}

proc new_cell {name} {
    drc off
    load $name -silent
    select top cell
    erase *
}

# Magic's own DRC is a fast first look. The kit's deck in signoff is the rule.
proc finish_cell {name width outdir} {
    draw::cell_properties $width
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count != 0} {
        puts stderr [drc listall why]
        fail "$name has $count Magic DRC errors"
    }
    save [file join $outdir $name]
    draw::finish_saved_layout [file join $outdir $name.mag] $width
    puts "leaves: $name [expr {$width / 1000.0}] um wide, Magic DRC clean"
}

proc pin {name direction layer track x0 x1 index} {
    lassign $track y0 y1
    draw::label $name $layer $x0 $y0 $x1 $y1 $index
    ::magic::port $name class $direction
    ::magic::port $name use signal
}

# ENDCAP
proc draw_endcap {outdir} {
    set width [expr {2 * [draw::t site_width]}]
    new_cell shd_endcap
    draw::frame $width
    draw::rail_ports $width 1
    finish_cell shd_endcap $width $outdir
}

# UNIT LEG
proc draw_leg {outdir} {
    new_cell shd_tbuf_leg
    set info [leg::draw 0 1]
    set width [dict get $info width]
    draw::frame $width
    leg::buses 0 $width
    set en [dict get $info en_x]
    pin A input metal1 $leg::t2 [expr {$width / 2 - 80}] [expr {$width / 2 + 80}] 1
    pin EN input metal1 $leg::t3 [expr {$en - 80}] [expr {$en + 80}] 2
    pin Z tristate metal1 $leg::zbus [expr {$width / 2 - 80}] [expr {$width / 2 + 80}] 3
    draw::rail_ports $width 4
    finish_cell shd_tbuf_leg $width $outdir
}

# SEGMENTED DRIVER
proc draw_tbuf3 {outdir weights} {
    new_cell shd_tbuf3
    set origin 0
    set enables {}
    foreach weight $weights {
        set info [leg::draw $origin $weight]
        lappend enables [dict get $info en_x]
        incr origin [dict get $info width]
    }
    set width $origin
    draw::frame $width
    leg::buses 0 $width
    pin A input metal1 $leg::t2 [expr {$width / 2 - 80}] [expr {$width / 2 + 80}] 1
    set index 2
    foreach x $enables {
        pin "EN\[[expr {$index - 2}]\]" input metal1 $leg::t3 [expr {$x - 80}] [expr {$x + 80}] $index
        incr index
    }
    pin Z tristate metal1 $leg::zbus [expr {$width / 2 - 80}] [expr {$width / 2 + 80}] $index
    draw::rail_ports $width [expr {$index + 1}]
    finish_cell shd_tbuf3 $width $outdir
}

# MAIN
if {[catch {
    set config [config::load $env(SHARD_CONFIG)]
    set outdir $env(SHARD_MAG)
    file mkdir $outdir
    draw_endcap $outdir
    draw_leg $outdir
    draw_tbuf3 $outdir [dict get $config leg_weights]
} message]} {
    fail "$message\n$::errorInfo"
}
quit -noprompt
