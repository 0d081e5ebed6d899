package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench node_check.tcl]

proc wrapper {name cells} {
    set lines [list "* $name"]
    foreach cell $cells {
        lappend lines ".include [file join $::root cells $cell.spice]"
    }
    return [makeFile [join $lines \n] $name.spice]
}

set sensors [wrapper sensors {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}]

# HAND FIGURE
# TOP 1.2 V, threshold 0.45 V, 30 uA and 300 uS: the overdrive is
# 2 x 30 / 300 = 0.2 V and the node 1.2 - 0.45 - 0.2 = 0.55 V.
test node_check-hand {the node lies one threshold and one overdrive below TOP} -body {
    lmap value [node_check::hand 1.2 0.45 30e-6 300e-6] {format %.4f $value}
} -result {0.5500 0.2000}

test node_check-hand-refused {a garbled figure or no overdrive fails} -body {
    list [catch {node_check::hand 1.2 0.45x 30e-6 300e-6}] [catch {node_check::hand 1.2 0.45 30e-6 0}] \
        [catch {node_check::hand 1.2 0.45 0 300e-6}] [catch {node_check::hand {} 0.45 30e-6 300e-6}]
} -result {1 1 1 1}

# A node of 0.5 V: 0.5499 and 0.4501 lie inside 10 %, 0.5501 and 0.4499 just past.
test node_check-agreement {hand figures just inside and just past 10 % on both sides} -body {
    list [node_check::agrees 0.5499 0.5] [node_check::agrees 0.4501 0.5] \
        [node_check::agrees 0.5501 0.5] [node_check::agrees 0.4499 0.5] [catch {node_check::agrees 0.5 0}]
} -result {1 1 0 0 1}

# NETLIST
test node_check-diode {the node device is read from the sensor's schematic} -body {
    dict get [node_check::diode $sensors shd_nsens_s] type
} -result nmos

test node_check-no-cell {a netlist without the sensor fails} -body {
    node_check::diode [wrapper skinv_only {shd_skinv_hi shd_skinv_lo}] shd_psens_f
} -returnCodes error -match glob -result {no subcircuit shd_psens_f in *}

test node_check-no-diode {a sensor without its node device fails} -body {
    set path [makeFile ".subckt shd_psens_f RST PF VDD VSS\nXMSINK NODE RST VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends shd_psens_f" no_diode.spice]
    node_check::diode $path shd_psens_f
} -returnCodes error -result {no node device XMDIODE in shd_psens_f}

# REAL RUN
# Two operating points at tt and 27 C on the committed schematics.
test node_check-run {the hand node agrees with the schematic's node of each sensor kind} -body {
    set results {}
    foreach cell {shd_psens_f shd_nsens_f} {
        lassign [node_check::run $sensors $cell [makeDirectory node_check.$cell]] agreed lines
        lappend results $agreed [llength $lines]
    }
    set results
} -result {1 5 1 5}

cleanupTests
