namespace eval shd_tbuf {}

# NAME
# Weights 1, 2, 4 and so on give shd_tbufN. Other weights are written into the
# name, as in shd_tbuf2_w13, because the map from EN to weight differs.
proc shd_tbuf::name {config} {
    set legs [dict get $config legs]
    set binary {}
    for {set index 0} {$index < $legs} {incr index} {
        lappend binary [expr {1 << $index}]
    }
    if {[dict get $config leg_weights] eq $binary} {
        return shd_tbuf$legs
    }
    return shd_tbuf${legs}_w[join [dict get $config leg_weights] {}]
}

# DEVICES
# Internal nets and device names take the prefix L<index>, and EN becomes EN[index].
proc shd_tbuf::placed_leg {index weight {topology split}} {
    set ports {A EN Z VDD VSS}
    set devices {}
    foreach device [shd_tbuf_leg::leg_devices $weight $topology] {
        set name M[format L%d_%s $index [string range [lindex $device 0] 1 end]]
        set nets {}
        foreach net [lrange $device 2 5] {
            if {$net eq "EN"} {
                lappend nets "EN\[$index\]"
            } elseif {$net in $ports} {
                lappend nets $net
            } else {
                lappend nets L${index}_$net
            }
        }
        lappend devices [list $name [lindex $device 1] {*}$nets {*}[lrange $device 6 end]]
    }
    return $devices
}

proc shd_tbuf::devices {config} {
    set sections {}
    set topology [shd_tbuf_leg::topology $config]
    set index 0
    foreach weight [dict get $config leg_weights] {
        lappend sections "LEG $index, WEIGHT $weight" [placed_leg $index $weight $topology]
        incr index
    }
    return $sections
}

# DRAW
# Legs abut from left to right in the order of their weights, and A and Z run
# through all of them.
proc shd_tbuf::draw {config} {
    set origin 0
    set enables {}
    set topology [shd_tbuf_leg::topology $config]
    foreach weight [dict get $config leg_weights] {
        set info [shd_tbuf_leg::draw_leg $origin $weight $topology]
        lappend enables [dict get $info en_x]
        incr origin [dict get $info width]
    }
    set width $origin
    row::frame $width
    shd_tbuf_leg::buses 0 $width
    row::track_pin A [shd_tbuf_leg::track t2] [expr {$width / 2}]
    set index 0
    foreach x $enables {
        row::track_pin "EN\[$index\]" [shd_tbuf_leg::track t3] $x
        incr index
    }
    row::track_pin Z [shd_tbuf_leg::track zbus] [expr {$width / 2}]
    row::rail_pins $width
    return $width
}
