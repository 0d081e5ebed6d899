source [file join [file dirname [file normalize [info script]]] registry.tcl]

namespace eval schematic {}

# NUMBER FORMATS
proc schematic::spice_number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# The kit's CDL writes lengths below 1 um in nanometres with two decimals
# (740.00n) and longer ones in micrometres, with three decimals when whole
# (1.000u) and as few as needed otherwise (1.12u).
proc schematic::cdl_number {um} {
    if {$um < 1.0} {
        return [format %.2fn [expr {$um * 1000.0}]]
    }
    set text [spice_number $um]
    if {[string first . $text] < 0} {
        return [format %.3fu $um]
    }
    return ${text}u
}

# DEVICE LINES
# A transistor is {name type drain gate source bulk width length fingers} with type
# nmos or pmos, an instance of another cell is {name instance cell nets}, and a
# resistor is {name resistor model plus minus body width length}.
proc schematic::spice_device {device} {
    if {[lindex $device 1] eq "instance"} {
        lassign [instance $device] name cell nets
        return "X$name [join $nets] $cell"
    }
    if {[lindex $device 1] eq "resistor"} {
        lassign [resistor $device] name model plus minus body width length
        return [format {X%s %s %s %s %s w=%su l=%su b=0 m=1} \
            $name $plus $minus $body $model [spice_number $width] [spice_number $length]]
    }
    lassign [transistor $device] name type drain gate source bulk width length fingers
    return [format {X%s %s %s %s %s sg13_lv_%s w=%su l=%su ng=%d} \
        $name $drain $gate $source $bulk $type \
        [spice_number $width] [spice_number $length] $fingers]
}

# The kit's CDL puts a slash between an instance's nets and its cell.
# The kit's CDL gives a resistor its value, here the body's sheet resistance
# times its squares, with the end contacts left out.
proc schematic::cdl_device {device} {
    if {[lindex $device 1] eq "instance"} {
        lassign [instance $device] name cell nets
        return "X$name [join $nets] / $cell"
    }
    if {[lindex $device 1] eq "resistor"} {
        lassign [resistor $device] name model plus minus body width length
        set ohms [expr {[dict get $::sizes::sheet_ohms $model] * $length / $width}]
        return [format {R%s %s %s %s $SUB=%s $[res_%s] m=1 l=%s w=%s} \
            $name $plus $minus [spice_number $ohms] $body $model [cdl_number $length] [cdl_number $width]]
    }
    lassign [transistor $device] name type drain gate source bulk width length fingers
    return [format {%s %s %s %s %s sg13_lv_%s m=1 w=%s l=%s ng=%d} \
        $name $drain $gate $source $bulk $type \
        [cdl_number $width] [cdl_number $length] $fingers]
}

proc schematic::transistor {device} {
    if {[llength $device] != 9 || [lindex $device 1] ni {nmos pmos}} {
        error "device '$device' is not {name nmos|pmos drain gate source bulk width length fingers}"
    }
    return $device
}

proc schematic::resistor {device} {
    if {[llength $device] != 8 || [lindex $device 2] ni [dict keys $::sizes::sheet_ohms]} {
        error "device '$device' is not {name resistor rppd plus minus body width length}"
    }
    lassign $device name kind model plus minus body width length
    return [list $name $model $plus $minus $body $width $length]
}

proc schematic::instance {device} {
    if {[llength $device] != 4 || [llength [lindex $device 3]] == 0} {
        error "device '$device' is not {name instance cell nets}"
    }
    lassign $device name kind cell nets
    return [list $name $cell $nets]
}

# Each instance names a cell of the same build and gives one net per port.
proc schematic::check_instances {name sections cells} {
    set ports [dict create]
    foreach cell $cells {
        dict set ports [dict get $cell name] [llength [dict get $cell ports]]
    }
    foreach {title devices} $sections {
        foreach device $devices {
            if {[lindex $device 1] ne "instance"} {
                continue
            }
            lassign [instance $device] instance cell nets
            if {![dict exists $ports $cell]} {
                error "$name: instance X$instance is of $cell, which is no cell of this build"
            }
            if {[llength $nets] != [dict get $ports $cell]} {
                error "$name: instance X$instance gives [llength $nets] nets for the [dict get $ports $cell] ports of $cell"
            }
        }
    }
}

# NETLIST TEXT
# PININFO letters: tristate outputs are O, supplies B.
proc schematic::pininfo {direction} {
    return [dict get {input I output O tristate O inout B} $direction]
}

proc schematic::port_names {cell} {
    return [lmap port [dict get $cell ports] {dict get $port name}]
}

# Device lines under their section titles, each written by the given proc.
proc schematic::device_lines {sections writer} {
    set lines {}
    foreach {title devices} $sections {
        if {$title ne ""} {
            lappend lines "* $title"
        }
        foreach device $devices {
            lappend lines [$writer $device]
        }
    }
    return $lines
}

proc schematic::spice_text {cell sections notice} {
    set lines [list "* $notice" ""]
    lappend lines ".subckt [dict get $cell name] [join [port_names $cell]]"
    lappend lines {*}[device_lines $sections spice_device]
    lappend lines ".ends [dict get $cell name]"
    return [join $lines \n]\n
}

proc schematic::cdl_text {cell sections notice} {
    set lines [list "* $notice" ""]
    lappend lines ".SUBCKT [dict get $cell name] [join [port_names $cell]]"
    set pins {}
    foreach port [dict get $cell ports] {
        lappend pins [dict get $port name]:[pininfo [dict get $port direction]]
    }
    lappend lines "*.PININFO [join $pins]"
    lappend lines {*}[device_lines $sections cdl_device]
    lappend lines .ENDS
    return [join $lines \n]\n
}

proc schematic::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# WRITE
# The views are written into a staging folder beside OUTDIR and moved in only
# once all of them exist, so a failed run leaves OUTDIR as it was.
proc schematic::main {config_path outdir} {
    set config [config::load $config_path]

    # The notice names the parameter file relative to the repository, or by its
    # file name alone when it lies elsewhere, so no machine path enters a view.
    set config_name [config::name $config_path $registry::root]

    set outdir [file normalize $outdir]
    if {[file exists $outdir] && ![file isdirectory $outdir]} {
        error "$outdir is not a folder"
    }
    set staging [file join [file dirname $outdir] .[file tail $outdir].schematic.[pid]]
    file delete -force $staging
    try {
        set written {}
        set cells [registry::cells $config]
        foreach cell $cells {
            set name [dict get $cell name]
            set sections [[dict get $cell family]::devices $config]
            check_instances $name $sections $cells
            set notice [registry::notice gen/schematic.tcl [registry::sources $cell $config_name]]
            write_file [file join $staging cells $name.spice] [spice_text $cell $sections $notice]
            write_file [file join $staging cdl $name.cdl] [cdl_text $cell $sections $notice]
            lappend written [file join cells $name.spice] [file join cdl $name.cdl]
        }

        # MOVE INTO PLACE
        if {![file exists $outdir]} {
            file rename $staging $outdir
        } else {
            foreach relative $written {
                file mkdir [file dirname [file join $outdir $relative]]
                file rename -force [file join $staging $relative] [file join $outdir $relative]
            }
        }
    } finally {
        file delete -force $staging
    }
}

# COMMAND LINE
registry::writer [info script] schematic schematic::main
