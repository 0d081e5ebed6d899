set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]

namespace eval node_check {
    variable root $::root

    # The hand figure and the netlist's node must agree within this share.
    variable agreement 0.10

    # The PSP instance inside each kit device subcircuit.
    variable model {pmos nsg13_lv_pmos nmos nsg13_lv_nmos}
}

proc node_check::fail {message} {
    return -code error -level 2 $message
}

# DIODE
# The node device's line in the sensor's schematic: its type and sizes.
proc node_check::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The netlist may be the cells themselves or one file of .include lines, as
# the sensor table takes, with paths from the netlist's own folder.
proc node_check::diode {netlist cell} {
    set text [read_file $netlist]
    foreach {line path} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        append text \n[read_file [file join [file dirname $netlist] $path]]
    }
    if {![regexp -nocase "\\.subckt $cell \[^\\n\]*\\n(.*?)\\.ends" $text -> body]} {
        fail "no subcircuit $cell in $netlist"
    }
    if {![regexp -line {^XMDIODE\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)} \
            $body -> drain gate source bulk type width length fingers]} {
        fail "no node device XMDIODE in $cell"
    }
    return [dict create type $type width $width length $length fingers $fingers]
}

# DECKS
# The sensor with RST high gives its node, TOP above the diode and the diode's
# current. The diode alone, at that current and with TOP held, gives its
# threshold and transconductance.
proc node_check::sensor_deck {cell type} {
    variable model
    set device "@n.xdut.xmdiode.[dict get $model $type]"
    return "sensor node of $cell
VDD VDD 0 {vdd}
VRST RST 0 {vdd}
XDUT RST FLAG VDD 0 $cell
.control
set num_threads=1
op
let node = v(xdut.node)
let top = v(xdut.top)
let current = abs($device\[ids\])
echo \"node = \$&node\"
echo \"top = \$&top\"
echo \"current = \$&current\"
.endc
.end"
}

proc node_check::diode_deck {diode top current} {
    variable model
    set type [dict get $diode type]
    set sizes "w=[dict get $diode width] l=[dict get $diode length] ng=[dict get $diode fingers]"
    set device "@n.xdiode.[dict get $model $type]"
    if {$type eq "pmos"} {
        set lines "VTOP S 0 $top\nXDIODE D D S VDD sg13_lv_pmos $sizes\nIDIODE D 0 $current"
        set gate_source "v(s) - v(d)"
    } else {
        set lines "VTOP D 0 $top\nXDIODE D D S 0 sg13_lv_nmos $sizes\nIDIODE S 0 $current"
        set gate_source "v(d) - v(s)"
    }
    return "node device alone
VDD VDD 0 {vdd}
$lines
.control
set num_threads=1
op
let threshold = abs($device\[vth\])
let gm = abs($device\[gm\])
let gate_source = $gate_source
echo \"threshold = \$&threshold\"
echo \"gm = \$&gm\"
echo \"gate_source = \$&gate_source\"
.endc
.end"
}

# HAND FIGURE
# In saturation gm = 2 Id / Vov, so the overdrive is 2 Id / gm, and the node
# lies one threshold and one overdrive below TOP, the PMOS diode's source or
# the NMOS diode's drain and gate.
proc node_check::hand {top threshold current gm} {
    foreach value [list $top $threshold $current $gm] {
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
    }
    if {$gm <= 0 || $current <= 0} {
        fail "a current of $current A and a gm of $gm S give no overdrive"
    }
    set overdrive [expr {2.0 * $current / $gm}]
    return [list [expr {$top - $threshold - $overdrive}] $overdrive]
}

proc node_check::agrees {hand node} {
    variable agreement
    if {$node <= 0} {
        fail "a node of $node V cannot be compared"
    }
    return [expr {abs($hand / $node - 1.0) <= $agreement}]
}

# RUN
proc node_check::run {netlist cell folder} {
    set netlist [file normalize $netlist]
    set diode [diode $netlist $cell]
    file delete -force $folder

    set sensor [sim::simulate [file join $folder sensor] [sensor_deck $cell [dict get $diode type]] \
        tt 27 [list $netlist]]
    set sensor [sim::figures $sensor {node top current}]

    set alone [sim::simulate [file join $folder diode] \
        [diode_deck $diode [dict get $sensor top] [dict get $sensor current]] tt 27]
    set alone [sim::figures $alone {threshold gm gate_source}]

    lassign [hand [dict get $sensor top] [dict get $alone threshold] \
        [dict get $sensor current] [dict get $alone gm]] node_hand overdrive
    set node [dict get $sensor node]
    set lines [list \
        [format "%s at tt and 27 C: diode %s, current %.2f uA, TOP %.4f V" $cell \
            [dict get $diode type] [expr {[dict get $sensor current] * 1e6}] [dict get $sensor top]] \
        [format "diode alone: threshold %.4f V, gm %.1f uS, gate to source %.4f V, overdrive 2 Id / gm %.4f V" \
            [dict get $alone threshold] [expr {[dict get $alone gm] * 1e6}] [dict get $alone gate_source] $overdrive] \
        [format "node_netlist = %.4f" $node] \
        [format "node_hand = %.4f" $node_hand] \
        [format "node_ratio = %.4f" [expr {$node_hand / $node}]]]
    return [list [agrees $node_hand $node] $lines]
}

proc node_check::main {arguments} {
    variable root
    variable agreement
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh bench/node_check.tcl NETLIST \[CELL\]"
        exit 2
    }
    lassign $arguments netlist cell
    if {$cell eq {}} {
        set cell shd_psens_f
    }
    if {[catch {run $netlist $cell [file join $root build node_check]} result]} {
        puts stderr "node_check: $result"
        exit 1
    }
    sim::finish_check node_check $result \
        "the hand figure is more than [expr {$agreement * 100}] % from the netlist's node"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    node_check::main $::argv
}
