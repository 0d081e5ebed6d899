source [file join [file dirname [file normalize [info script]]] config.tcl]

namespace eval registry {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable records {}
    variable directions {input output tristate inout}
    variable uses {signal power ground}
    variable keys {about file ports function enable parameters layout}
}

# RECORD FORM
# Each cell has one record. Its ports are name, direction and use, in the order of
# the schematic, the layout and the Verilog model. A port written NAME[KEY] is a bus
# as wide as the parameter file's KEY. The function and the three-state enable are
# Verilog expressions of the inputs. A cell whose layout or schematic depends on the
# parameter file says so, and where its name depends on the file too, a name proc
# gives it. A cell with layout none is written as schematic, CDL and Verilog model
# only. The cell's procs live in namespace FAMILY of gen/cells/FILE.tcl, so one
# file may hold several records.
proc registry::record {family fields} {
    variable records
    variable directions
    variable uses
    variable keys
    foreach key $keys {
        if {![dict exists $fields $key]} {
            error "registry record $family has no $key"
        }
    }
    foreach key [dict keys $fields] {
        if {$key ni $keys} {
            error "registry record $family has an unknown key $key"
        }
    }
    if {[dict get $fields parameters] ni {yes no}} {
        error "registry record $family: parameters is yes or no"
    }
    if {[dict get $fields layout] ni {drawn none}} {
        error "registry record $family: layout is drawn or none"
    }
    foreach {name direction use} [dict get $fields ports] {
        if {$direction ni $directions} {
            error "registry record $family: port $name has direction '$direction'"
        }
        if {$use ni $uses} {
            error "registry record $family: port $name has use '$use'"
        }
    }
    set outputs {}
    set tristates {}
    foreach {name direction use} [dict get $fields ports] {
        if {$direction in {output tristate}} {
            lappend outputs $name
        }
        if {$direction eq "tristate"} {
            lappend tristates $name
        }
    }
    foreach key {function enable} {
        foreach {output expression} [dict get $fields $key] {
            if {$output ni $outputs} {
                error "registry record $family: $key of $output, which is not an output port"
            }
        }
    }
    foreach name $tristates {
        if {![dict exists [dict get $fields enable] $name]} {
            error "registry record $family: three-state port $name has no enable"
        }
    }
    if {[dict exists $records $family]} {
        error "registry record $family is given twice"
    }
    dict set records $family [dict merge [dict create family $family] $fields]
}

# RESOLVED CELLS
# Records with buses widened and names taken from the parameter file. Each port is
# a dict of name, direction, use and, for a bus bit, bus and bit.
proc registry::cells {config} {
    variable records
    set cells {}
    dict for {family record} $records {
        set name $family
        if {[dict get $record parameters] && [info procs ::${family}::name] ne ""} {
            set name [${family}::name $config]
        }
        set ports {}
        foreach {port direction use} [dict get $record ports] {
            if {[regexp {^(\w+)\[(\w+)\]$} $port -> bus key]} {
                set width [dict get $config $key]
                for {set bit 0} {$bit < $width} {incr bit} {
                    lappend ports [dict create name "$bus\[$bit\]" direction $direction use $use \
                        bus $bus bit $bit width $width]
                }
            } else {
                lappend ports [dict create name $port direction $direction use $use]
            }
        }
        dict set record name $name
        dict set record ports $ports
        lappend cells $record
    }
    return $cells
}

proc registry::names {config} {
    return [lmap cell [cells $config] {dict get $cell name}]
}

# Cells with a layout, which get .mag, GDS and LEF views, and cells written as
# schematic, CDL and Verilog model only.
proc registry::drawn {config} {
    return [with_layout $config drawn]
}

proc registry::schematic_only {config} {
    return [with_layout $config none]
}

proc registry::with_layout {config layout} {
    set names {}
    foreach cell [cells $config] {
        if {[dict get $cell layout] eq $layout} {
            lappend names [dict get $cell name]
        }
    }
    return $names
}

# Sources that a cell's generated views are made from, as the notices name them.
# Only a cell that depends on the parameter file names it.
proc registry::sources {cell config_name} {
    set sources [list gen/cells/[dict get $cell file].tcl]
    if {[dict get $cell parameters]} {
        lappend sources $config_name
    }
    return $sources
}

# The notice that opens every generated view. It is written printable, since a
# parameter file's name may hold any character.
proc registry::notice {generator sources} {
    set text "Generated by $generator"
    if {[llength $sources] == 1} {
        append text " from [lindex $sources 0]"
    } elseif {[llength $sources] > 1} {
        append text " from [join [lrange $sources 0 end-1] {, }] and [lindex $sources end]"
    }
    return [config::printable "$text; do not edit."]
}

# WRITERS
# A view writer runs as tclsh gen/NAME.tcl CONFIG OUTDIR, and its main proc takes
# the two arguments. Sourced by a test, the file only defines its procs.
proc registry::writer {script name main} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh gen/$name.tcl CONFIG OUTDIR"
        exit 2
    }
    if {[catch {$main {*}$::argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# A file that holds several records is sourced once.
proc registry::load_cells {} {
    variable here
    variable records
    set files [lsort -unique [lmap record [dict values $records] {dict get $record file}]]
    foreach file $files {
        uplevel #0 [list source [file join $here cells $file.tcl]]
    }
    dict for {family record} $records {
        check_procs $family $record
    }
}

# Every cell has a devices proc, and a drawn cell has a draw proc.
proc registry::check_procs {family record} {
    set file gen/cells/[dict get $record file].tcl
    if {[info procs ::${family}::devices] eq ""} {
        error "registry record $family: $file has no proc ${family}::devices"
    }
    if {[dict get $record layout] eq "drawn" && [info procs ::${family}::draw] eq ""} {
        error "registry record $family: layout drawn, but $file has no proc ${family}::draw"
    }
}

# DRAWN SIZES
# A drawn cell that takes sizes from the parameter file has a check proc that
# refuses what its layout cannot hold, with the floorplan and rules that its draw
# uses. bin/shard runs these in tclsh, after rules.tcl and row.tcl, before anything
# is written or Magic starts.
proc registry::check_sizes {config path} {
    set row::template $::template
    rules::derive [row::nm $::sizes::length]
    foreach cell [cells $config] {
        set family [dict get $cell family]
        if {[dict get $cell layout] ne "drawn" || [info procs ::${family}::check] eq ""} {
            continue
        }
        if {[catch {${family}::check $config} message]} {
            return -code error -errorcode {SHARD SIZES} "$path: [dict get $cell name] cannot be drawn: $message"
        }
    }
}

# CELLS
registry::record shd_endcap {
    about "Row end cap, with supply ports and no function."
    file shd_endcap
    layout drawn
    ports {
        VDD inout power
        VSS inout ground
    }
    function {}
    enable {}
    parameters no
}

registry::record shd_tbuf_leg {
    about "Unit driver leg: Z follows A while EN is high and floats otherwise."
    file shd_tbuf_leg
    layout drawn
    ports {
        A input signal
        EN input signal
        Z tristate signal
        VDD inout power
        VSS inout ground
    }
    function {Z A}
    enable {Z EN}
    parameters yes
}

registry::record shd_tbuf {
    about "Segmented driver: Z follows A while any EN bit is high and floats otherwise."
    file shd_tbuf
    layout drawn
    ports {
        A input signal
        EN[legs] input signal
        Z tristate signal
        VDD inout power
        VSS inout ground
    }
    function {Z A}
    enable {Z {|EN}}
    parameters yes
}

registry::record shd_mux2 {
    about "Two-input multiplexer: X is A1 while S is high and A0 otherwise."
    file shd_mux2
    layout drawn
    ports {
        A0 input signal
        A1 input signal
        S input signal
        X output signal
        VDD inout power
        VSS inout ground
    }
    function {X {S ? A1 : A0}}
    enable {}
    parameters no
}

# The skew inverters and the sensors take their sizes from the parameter file.
# The inverters and shd_psens_f are drawn, and the other sensors stay schematics
# until they are drawn in their own step.
registry::record shd_skinv_hi {
    about "High-skew inverter, switching above VDD/2: ZN is the inverse of A."
    file shd_skinv
    layout drawn
    ports {
        A input signal
        ZN output signal
        VDD inout power
        VSS inout ground
    }
    function {ZN {!A}}
    enable {}
    parameters yes
}

registry::record shd_skinv_lo {
    about "Low-skew inverter, switching below VDD/2: ZN is the inverse of A."
    file shd_skinv
    layout drawn
    ports {
        A input signal
        ZN output signal
        VDD inout power
        VSS inout ground
    }
    function {ZN {!A}}
    enable {}
    parameters yes
}

registry::record shd_psens_f {
    about "PMOS fast sensor: while RST is high, PF is asserted at a fast PMOS corner."
    file shd_sens
    layout drawn
    ports {
        RST input signal
        PF output signal
        VDD inout power
        VSS inout ground
    }
    function {}
    enable {}
    parameters yes
}

registry::record shd_psens_s {
    about "PMOS slow sensor: while RST is high, PS is asserted at a slow PMOS corner."
    file shd_sens
    layout none
    ports {
        RST input signal
        PS output signal
        VDD inout power
        VSS inout ground
    }
    function {}
    enable {}
    parameters yes
}

registry::record shd_nsens_f {
    about "NMOS fast sensor: while RST is high, NF is asserted at a fast NMOS corner."
    file shd_sens
    layout none
    ports {
        RST input signal
        NF output signal
        VDD inout power
        VSS inout ground
    }
    function {}
    enable {}
    parameters yes
}

registry::record shd_nsens_s {
    about "NMOS slow sensor: while RST is high, NS is asserted at a slow NMOS corner."
    file shd_sens
    layout none
    ports {
        RST input signal
        NS output signal
        VDD inout power
        VSS inout ground
    }
    function {}
    enable {}
    parameters yes
}

registry::load_cells
