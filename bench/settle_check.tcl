set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]

namespace eval settle_check {
    variable root $::root

    # The hand figure over the simulated node settle must lie from 0.71 to
    # 1.41, about a factor of sqrt(2) either way. A ratio inside the band falls
    # outside it when either figure is doubled or halved, and what the hand
    # figure leaves out is worth some 10 % each way.
    variable lowest 0.71
    variable highest 1.41

    # The settle bench holds all four sensors, so the netlist must too.
    variable sensors {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}

    # The kit's MOS devices, with their terminals in order and the PSP
    # instance inside each device subcircuit.
    variable devices {
        sg13_lv_nmos {type nmos model nsg13_lv_nmos}
        sg13_lv_pmos {type pmos model nsg13_lv_pmos}
    }
    variable terminals {d g s b}

    # The kit's resistors on NODE. r3_cmc gives no capacitance at the operating
    # point, so their own capacitance to the substrate is left out, under 2 fF
    # for the sink of shd_psens_f.
    variable resistors {rppd rsil rhigh}

    # The operating point figures of each device on NODE.
    variable quantities {ids cgsol cgdol cjd cjs}
}

proc settle_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD SETTLE_CHECK} $message
}

# NETLIST
proc settle_check::read_text {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Continuation lines join the line above them.
    regsub -all {\n[ \t]*\+} $text { } text
    return $text
}

# The netlist may be the cells themselves or one file of .include lines, with
# paths from the netlist's own folder. Returns a dict of subcircuits, each
# with its ports and its element lines.
proc settle_check::subcircuits {netlist {seen {}}} {
    set netlist [file normalize $netlist]
    if {$netlist in $seen} {
        return {}
    }
    lappend seen $netlist
    set found {}
    set inside {}
    foreach line [split [read_text $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq {} || [string index $first 0] eq "*"} {
            continue
        }
        if {$first in {.include .inc}} {
            set path [string trim [lindex $words 1] {"'}]
            set found [dict merge [subcircuits [file join [file dirname $netlist] $path] $seen] $found]
        } elseif {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
            set ports [lmap port [lrange $words 2 end] {
                if {[string first = $port] >= 0} break
                string tolower $port
            }]
            if {![dict exists $found $inside]} {
                dict set found $inside [dict create ports $ports elements {}]
            }
        } elseif {$first eq ".ends"} {
            set inside {}
        } elseif {$inside ne {}} {
            dict with found $inside {
                lappend elements $words
            }
        }
    }
    return $found
}

# A capacitor's value with a scale letter and perhaps F after it, 1.5f or
# 1.5fF. SPICE reads any other letters after a value as a unit and ignores
# them, so 0.5q would be half a farad. Such a value fails here.
proc settle_check::value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $word -> number scale]} {
        fail "'$word', not a capacitance"
    }
    set scale [string tolower $scale]
    if {$scale eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $scale]}]
}

# Every MOS device with a terminal on NODE, and every capacitor on it, through
# the cell's hierarchy. A device is {path model terminals}, the path being the
# instance names from the sensor's own instance down, and a capacitor {path
# farads}. Any other element on NODE fails, since its share would be missed.
proc settle_check::node_elements {cells cell {path xdut} {map {}}} {
    variable devices
    variable terminals
    variable resistors
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        fail "no subcircuit $cell in the netlist"
    }
    set ports [dict get $cells $cell ports]

    # In the sensor itself NODE is an inner net, and each port is a net
    # outside it.
    if {$map eq {}} {
        if {"node" in $ports} {
            fail "$cell has NODE as a port, so the node is not its own"
        }
        foreach port $ports {
            dict set map $port outside.$port
        }
        dict set map node node
    }

    set found {devices {} capacitors {}}
    foreach words [dict get $cells $cell elements] {
        set name [string tolower [lindex $words 0]]
        set nets {}
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets [string tolower $word]
        }
        set kind [string index $name 0]
        if {$kind eq "x"} {
            set model [lindex $nets end]
            set nets [lrange $nets 0 end-1]
        }
        set outer [lmap net $nets {
            if {[dict exists $map $net]} {dict get $map $net} else {string cat $path . $net}
        }]
        set touches [expr {"node" in $outer}]

        if {$kind eq "c"} {
            if {$touches} {
                if {[catch {value [lindex $words 3]} farads]} {
                    fail "[lindex $words 0] in $cell has $farads"
                }
                if {$farads < 0} {
                    fail "[lindex $words 0] in $cell has a negative value [lindex $words 3]"
                }
                dict lappend found capacitors [list $path.$name $farads]
            }
        } elseif {$kind eq "x" && [dict exists $devices $model]} {
            set on {}
            foreach terminal $terminals net [lrange $outer 0 3] {
                if {$net eq "node"} {
                    lappend on $terminal
                }
            }
            if {[llength $on] > 0} {
                dict lappend found devices [list $path.$name $model $on {*}[lmap index {0 2} {lindex $outer $index}]]
            }
        } elseif {$kind eq "x" && $model in $resistors} {
            continue
        } elseif {$kind eq "x" && [dict exists $cells $model]} {
            set inner {}
            foreach port [dict get $cells $model ports] net $outer {
                dict set inner $port $net
            }
            set below [node_elements $cells $model $path.$name $inner]
            foreach key {devices capacitors} {
                dict set found $key [concat [dict get $found $key] [dict get $below $key]]
            }
        } elseif {$touches} {
            fail "NODE reaches [lindex $words 0] in $cell, which the check cannot read"
        }
    }
    return $found
}

# DECKS
# The sensor with RST high at the operating point. Each device on NODE gives
# its charge derivatives, overlaps, junctions and current. The node's
# conductance comes from a small AC current into NODE, because the switch above
# the node device and the switch under the resistor each take a share that a
# sum of the devices' gm would miss.
proc settle_check::operating_deck {cell elements} {
    variable devices
    variable quantities
    set lines {}
    set index 0
    foreach device [dict get $elements devices] {
        lassign $device path model
        set instance "@n.$path.[dict get $devices $model model]"
        set names $quantities
        foreach row {d g s b} {
            foreach column {d g s b} {
                lappend names c$row$column
            }
        }
        foreach quantity $names {
            set figure device${index}_$quantity
            lappend lines "let $figure = $instance\[$quantity\]" "echo \"$figure = \$&$figure\""
        }

        # PSP gives ids as a magnitude for either orientation, so the drain
        # and source voltages tell which way it flows.
        foreach {terminal net} [list vd [lindex $device 3] vs [lindex $device 4]] {
            set figure device${index}_$terminal
            lappend lines "let $figure = [deck_voltage $net]" "echo \"$figure = \$&$figure\""
        }
        incr index
    }
    return "settle check of $cell at its operating point
VDD VDD 0 {vdd}
VRST RST 0 {vdd}
XDUT RST FLAG VDD 0 $cell
IPROBE 0 xdut.node DC 0 AC 1
.control
set num_threads=1
op
let node = v(xdut.node)
echo \"node = \$&node\"
[join $lines \n]
ac lin 1 100k 100k
let conductance = real(1 / v(xdut.node))
echo \"conductance = \$&conductance\"
.endc
.end"
}

# CAPACITANCE
# The charge on NODE moves with every terminal on it. For a device whose set
# of terminals on NODE is T, the intrinsic part is the sum of cxx over T less
# the cxy between two terminals of T, as PSP gives cxy = -dQx/dVy. The gate
# overlaps count where one of their two terminals is on NODE, and the drain and
# source junctions where the terminal is on NODE and the bulk is not.
proc settle_check::device_capacitance {on figures} {
    set farads 0.0
    foreach row $on {
        foreach column $on {
            set part [figure $figures c$row$column]
            if {$row eq $column} {
                set farads [expr {$farads + $part}]
            } else {
                set farads [expr {$farads - $part}]
            }
        }
    }
    foreach {overlap one other} {cgsol g s cgdol g d} {
        if {($one in $on) != ($other in $on)} {
            set farads [expr {$farads + [figure $figures $overlap]}]
        }
    }
    foreach {junction terminal} {cjd d cjs s} {
        if {$terminal in $on && "b" ni $on} {
            set farads [expr {$farads + [figure $figures $junction]}]
        }
    }
    return $farads
}

proc settle_check::figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        fail "figure $name is '$value', not a number"
    }
    return $value
}

# A net of the sensor as the operating deck names its voltage. The sensor's
# ports are the deck's RST, FLAG, VDD and ground in that order.
proc settle_check::deck_voltage {net} {
    if {[regexp {^outside\.(.+)$} $net -> port]} {
        variable port_nets
        if {![dict exists $port_nets $port]} {
            fail "the operating deck has no net for port $port"
        }
        return [dict get $port_nets $port]
    }
    return "v($net)"
}

# The channel current flows from the higher of drain and source to the lower,
# so it enters NODE through a device whose terminal off NODE is the higher.
proc settle_check::current_into_node {on ids drain source} {
    set on_drain [expr {"d" in $on}]
    set on_source [expr {"s" in $on}]
    if {$on_drain == $on_source} {
        return 0.0
    }
    set other [expr {$on_drain ? $source : $drain}]
    set here [expr {$on_drain ? $drain : $source}]
    set sign [expr {$other > $here ? 1 : ($other < $here ? -1 : 0)}]
    return [expr {$sign * abs($ids)}]
}

# HAND FIGURE
# We take the node as one pole, tau = C / g, with C the capacitance of
# everything on NODE and g its small-signal conductance at the final point.
# The node starts parked at VSS, a whole step away, and enters the band of
# 10 % of its final value after ln(10) time constants. We do not take C times
# the final voltage over the bias current. While NODE is far below its final
# value the node device carries many times its bias current, so that figure
# comes out more than twice the simulated one.
# The hand figure leaves out the delay of RSTB and TOP and the first stage's
# Miller charge near its trip, which lengthen the simulated settle, and the
# large-signal start, which shortens it.
proc settle_check::hand {capacitance conductance} {
    foreach value [list $capacitance $conductance] {
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
    }
    if {$capacitance <= 0 || $conductance <= 0} {
        fail "a capacitance of $capacitance F and a conductance of $conductance S give no time constant"
    }
    return [expr {log(10.0) * $capacitance / $conductance}]
}

proc settle_check::agrees {hand simulated} {
    variable lowest
    variable highest
    return [sim::ratio_within $hand $simulated $lowest $highest "settle in ns"]
}

# The node's figures from the operating point: C, g, the bias current and
# the node's voltage.
proc settle_check::node {elements figures} {
    variable devices
    set capacitance 0.0
    set current 0.0
    set index 0
    foreach device [dict get $elements devices] {
        lassign $device path model on
        set own {}
        dict for {name value} $figures {
            if {[regexp "^device${index}_(.*)\$" $name -> quantity]} {
                dict set own $quantity $value
            }
        }
        set capacitance [expr {$capacitance + [device_capacitance $on $own]}]
        set into [current_into_node $on [figure $own ids] [figure $own vd] [figure $own vs]]
        if {$into > 0} {
            set current [expr {$current + $into}]
        }
        incr index
    }
    set wired 0.0
    foreach capacitor [dict get $elements capacitors] {
        set wired [expr {$wired + [lindex $capacitor 1]}]
    }
    return [dict create devices $capacitance wired $wired \
        capacitance [expr {$capacitance + $wired}] conductance [figure $figures conductance] \
        current $current node [figure $figures node]]
}

# RUN
# The operating point and the settle bench both run at the typical corner of
# the specification, tt, 1.2 V and 25 C. To check an extracted sensor, the
# netlist includes its extracted netlist before the schematics, since ngspice
# and this reading both keep the first definition of a subcircuit.
proc settle_check::run {netlist cell folder} {
    variable root
    variable sensors
    set netlist [file normalize $netlist]
    set cells [subcircuits $netlist]
    set missing [lmap sensor $sensors {
        if {[dict exists $cells $sensor]} continue
        set sensor
    }]
    if {[llength $missing] > 0} {
        fail "the settle bench holds all four sensors, and $netlist has no [join $missing {, }]"
    }
    set elements [node_elements $cells $cell]
    variable port_nets
    set port_nets [dict create]
    foreach port [dict get $cells [string tolower $cell] ports] net {v(rst) v(flag) v(vdd) 0} {
        dict set port_nets $port $net
    }
    if {[llength [dict get $elements devices]] == 0} {
        fail "no device of $cell has a terminal on NODE"
    }
    set prefix [regsub {^shd_} $cell {}]
    file delete -force $folder

    set operating [sim::simulate [file join $folder operating] [operating_deck $cell $elements] \
        tt 25 [list $netlist] 1.2]
    set node [node $elements [sim::figures $operating {node conductance}]]

    set handle [open [file join $root bench sensor_settle.sp] r]
    set deck [read $handle]
    close $handle
    set settle [sim::simulate [file join $folder settle] $deck tt 25 [list $netlist] 1.2]
    set simulated [dict get [sim::figures $settle [list ${prefix}_node_settle_ns]] ${prefix}_node_settle_ns]

    set capacitance [dict get $node capacitance]
    set conductance [dict get $node conductance]
    set hand [expr {[hand $capacitance $conductance] * 1e9}]
    set lines [list \
        [format "%s at tt, 1.2 V and 25 C with RST high: node %.4f V, bias current %.2f uA" \
            $cell [dict get $node node] [expr {[dict get $node current] * 1e6}]] \
        [format "capacitance on NODE %.1f fF, %.1f fF of %d devices and %.1f fF of %d capacitors" \
            [expr {$capacitance * 1e15}] [expr {[dict get $node devices] * 1e15}] \
            [llength [dict get $elements devices]] [expr {[dict get $node wired] * 1e15}] \
            [llength [dict get $elements capacitors]]] \
        [format "conductance %.1f uS, time constant %.4f ns" [expr {$conductance * 1e6}] \
            [expr {$capacitance / $conductance * 1e9}]] \
        [format "node_settle_simulated_ns = %.4f" $simulated] \
        [format "node_settle_hand_ns = %.4f" $hand] \
        [format "node_settle_ratio = %.4f" [expr {$hand / $simulated}]]]
    return [list [agrees $hand $simulated] $lines]
}

proc settle_check::main {arguments} {
    variable root
    variable lowest
    variable highest
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh bench/settle_check.tcl NETLIST \[CELL\]"
        exit 2
    }
    lassign $arguments netlist cell
    if {$cell eq {}} {
        set cell shd_psens_f
    }
    if {[catch {run $netlist $cell [file join $root build settle_check]} result]} {
        puts stderr "settle_check: $result"
        exit 1
    }
    sim::finish_check settle_check $result \
        "the hand figure over the simulated settle lies outside $lowest to $highest"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    settle_check::main $::argv
}
