package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sensor_settle.tcl]
source [file join $root bench settle_check.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc wrapper {name cells} {
    set lines [list "* $name"]
    foreach cell $cells {
        lappend lines ".include [file join $::root cells $cell.spice]"
    }
    return [makeFile [join $lines \n] $name.spice]
}

set sensors [wrapper sensors {shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}]

# Figures of one sensor whose flag left its band, inside every limit unless a
# change says otherwise.
proc figures {{changes {}}} {
    return [dict merge {settle_ns 5 flag_left 1 node_settle_ns 1 on_current_ua 40 off_current_na 3} $changes]
}

# Readings of the four sensors in the deck's order, with changes by sensor.
proc readings {{changes {}}} {
    set readings {}
    foreach cell {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} {
        set change {}
        if {[dict exists $changes $cell]} {
            set change [dict get $changes $cell]
        }
        dict set readings $cell [figures $change]
    }
    return $readings
}

proc reading_of {name} {
    return [sensor_settle::reading [sim::read_log [case $name]] $name]
}

# POST STEP READING
# The bench's output at tt under signoff, as run.log holds it.
test sensor_settle-reading {the post step prints the worst of each figure and names the sensor} -body {
    sensor_settle::report [reading_of sensor_settle_tt.out]
} -result {{settle_ns = 10.7888 from shd_psens_s} {on_current_ua = 59.283 from shd_psens_f} {off_current_na = 3.6812 from shd_nsens_s} {flag never left its rail, settle 0 ns: shd_psens_f, shd_nsens_f}}

test sensor_settle-no-sensor {an output without one sensor's figures fails} -body {
    reading_of sensor_settle_no_nsens_s.out
} -returnCodes error -result {no figures of shd_nsens_s in sensor_settle_no_nsens_s.out}

test sensor_settle-missing-figure {a sensor without one of its figures fails} -body {
    reading_of sensor_settle_missing_figure.out
} -returnCodes error -result {no figure nsens_f_off_current_na in sensor_settle_missing_figure.out}

test sensor_settle-garbled {a garbled number fails} -body {
    reading_of sensor_settle_garbled.out
} -returnCodes error -match glob -result {*psens_s_on_current_ua*not a number}

test sensor_settle-failed-measure {a failed measure fails, though its figures were printed} -body {
    reading_of sensor_settle_failed_measure.out
} -returnCodes error -result {the measure psens_s_flag_entry failed in sensor_settle_failed_measure.out}

test sensor_settle-no-output {a missing output fails} -body {
    sim::read_log [case sensor_settle_none.out]
} -returnCodes error -match glob -result {sim: no deck output *sensor_settle_none.out}

# Under signoff the step reads run.log in SIGNOFF_DIR and exits non-zero on a
# bad output.
test sensor_settle-main {the step reads SIGNOFF_DIR and exits with 1 on a bad output} -body {
    set folder [makeDirectory sensor_settle.signoff]
    file copy -force [case sensor_settle_tt.out] [file join $folder run.log]
    set script [file join $root bench sensor_settle.tcl]
    set good [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script} output]
    set bad [catch {exec [info nameofexecutable] $script [case sensor_settle_garbled.out]}]
    list $good [lindex [split $output \n] 0] $bad
} -result {0 {settle_ns = 10.7888 from shd_psens_s} 1}

# LIMITS
test sensor_settle-settle-negative {a settle just below 0 fails and 0 with a flag that stayed holds} -body {
    list [catch {sensor_settle::check cell [figures {settle_ns -0.0001}]}] \
        [catch {sensor_settle::check cell [figures {settle_ns 0 flag_left 0}]}] \
        [catch {sensor_settle::check cell [figures {settle_ns 0.0001}]}]
} -result {1 0 0}

test sensor_settle-zero-only-if-stayed {a zero settle goes only with a flag that stayed within its band} -body {
    list [catch {sensor_settle::check cell [figures {settle_ns 0.0001 flag_left 0}]}] \
        [catch {sensor_settle::check cell [figures {settle_ns 0 flag_left 1}]}] \
        [catch {sensor_settle::check cell [figures {flag_left 2}]}] \
        [catch {sensor_settle::check cell [figures {flag_left 0.5}]}]
} -result {1 1 1 1}

test sensor_settle-node-moved {a node settle of 0 fails and one just above holds} -body {
    list [catch {sensor_settle::check cell [figures {node_settle_ns 0}]} message] $message \
        [catch {sensor_settle::check cell [figures {node_settle_ns 0.0001}]}]
} -result {1 {cell settles its node in 0 ns, so the node never moved} 0}

test sensor_settle-currents {a current of 0 fails and one just above holds} -body {
    list [catch {sensor_settle::check cell [figures {on_current_ua 0}]}] \
        [catch {sensor_settle::check cell [figures {on_current_ua 0.0001}]}] \
        [catch {sensor_settle::check cell [figures {off_current_na 0}]}] \
        [catch {sensor_settle::check cell [figures {off_current_na 0.0001}]}] \
        [catch {sensor_settle::check cell [figures {off_current_na -3}]}]
} -result {1 0 1 0 1}

test sensor_settle-check-garbled {a garbled figure fails} -body {
    sensor_settle::check cell [figures {settle_ns 5x}]
} -returnCodes error -result {cell has settle_ns '5x', not a number}

# WORST
test sensor_settle-worst-settle {the slower sensor is picked in both orders} -body {
    list [sensor_settle::worst [readings {shd_psens_f {settle_ns 7} shd_nsens_s {settle_ns 8}}] settle_ns] \
        [sensor_settle::worst [readings {shd_psens_f {settle_ns 8} shd_nsens_s {settle_ns 7}}] settle_ns]
} -result {{8 shd_nsens_s} {8 shd_psens_f}}

test sensor_settle-worst-currents {the larger current is picked in both orders} -body {
    list [sensor_settle::worst [readings {shd_psens_s {on_current_ua 41} shd_nsens_f {on_current_ua 42}}] on_current_ua] \
        [sensor_settle::worst [readings {shd_psens_s {on_current_ua 42} shd_nsens_f {on_current_ua 41}}] on_current_ua] \
        [sensor_settle::worst [readings {shd_psens_f {off_current_na 3.1} shd_psens_s {off_current_na 3.2}}] off_current_na] \
        [sensor_settle::worst [readings {shd_psens_f {off_current_na 3.2} shd_psens_s {off_current_na 3.1}}] off_current_na]
} -result {{42 shd_nsens_f} {42 shd_psens_s} {3.2 shd_psens_s} {3.2 shd_psens_f}}

test sensor_settle-worst-tie {a tie names the first sensor in the deck's order} -body {
    sensor_settle::worst [readings] settle_ns
} -result {5 shd_psens_f}

test sensor_settle-worst-none {no sensor to pick from fails} -body {
    sensor_settle::worst {} settle_ns
} -returnCodes error -result {no sensor to pick settle_ns from}

# HAND CHECK READING
test settle_check-schematic {the devices on NODE are read through the first stage's instance} -body {
    settle_check::node_elements [settle_check::subcircuits $sensors] shd_psens_f
} -result {devices {{xdut.xmdiode sg13_lv_pmos {d g} node xdut.top} {xdut.xmpark sg13_lv_nmos d node outside.vss} {xdut.xstage1.xmn sg13_lv_nmos g xdut.stage1 outside.vss} {xdut.xstage1.xmp sg13_lv_pmos g xdut.stage1 outside.vdd}} capacitors {}}

test settle_check-nmos-source {the NMOS node device has its source on NODE} -body {
    lindex [dict get [settle_check::node_elements [settle_check::subcircuits $sensors] shd_nsens_f] devices] 0
} -result {xdut.xmdiode sg13_lv_nmos s xdut.top node}

# An extraction renames the devices, writes a continuation line and adds
# capacitors. The capacitor inside shd_skinv_lo is on STAGE1, not on NODE.
test settle_check-extracted {renamed devices and the capacitors on NODE are read} -body {
    set elements [settle_check::node_elements [settle_check::subcircuits [case settle_check_extracted.spice]] shd_psens_f]
    list [lmap device [dict get $elements devices] {lrange $device 0 end}] \
        [lmap capacitor [dict get $elements capacitors] {format "%s %.2e" {*}$capacitor}]
} -result {{{xdut.x3 sg13_lv_pmos {d g} node xdut.top} {xdut.x6 sg13_lv_nmos d node outside.vss} {xdut.x7 sg13_lv_nmos g xdut.stage1 outside.vss} {xdut.x8 sg13_lv_pmos g xdut.stage1 outside.vdd}} {{xdut.c0 1.50e-15} {xdut.c1 5.00e-16}}}

test settle_check-garbled-capacitor {a capacitor with a garbled value fails} -body {
    settle_check::node_elements [settle_check::subcircuits [case settle_check_garbled_capacitor.spice]] shd_psens_f
} -returnCodes error -result {C1 in shd_psens_f has '0.5q', not a capacitance}

test settle_check-resistor-on-node {a resistor that splits NODE fails} -body {
    settle_check::node_elements [settle_check::subcircuits [case settle_check_resistor_on_node.spice]] shd_psens_f
} -returnCodes error -result {NODE reaches R0 in shd_psens_f, which the check cannot read}

test settle_check-no-cell {a netlist without the sensor fails} -body {
    settle_check::node_elements [settle_check::subcircuits [wrapper skinv_only {shd_skinv_hi shd_skinv_lo}]] shd_psens_f
} -returnCodes error -result {no subcircuit shd_psens_f in the netlist}

test settle_check-no-netlist {a missing netlist fails} -body {
    settle_check::subcircuits [case settle_check_none.spice]
} -returnCodes error -match glob -result {no netlist *settle_check_none.spice}

test settle_check-values {capacitor values with a scale and F read, others fail} -body {
    list [format %.2e [settle_check::value 1.5fF]] [format %.2e [settle_check::value 2.5e-15]] \
        [format %.2e [settle_check::value 3p]] [catch {settle_check::value 0.5q}] [catch {settle_check::value f}]
} -result {1.50e-15 2.50e-15 3.00e-12 1 1}

# CAPACITANCE
# Made-up figures in fF. A diode with gate and drain on NODE counts cgg + cdd -
# cgd - cdg = 10 + 2 - 1 - 3, its gate to source overlap 0.5 and its drain
# junction 0.4, 8.9 in all. A gate alone counts cgg and both overlaps, 11.2.
# A source alone counts css, the gate to source overlap and the source
# junction, 4 + 0.5 + 0.6.
set device {cdd 2 cdg 3 cds 0 cdb 0 cgd 1 cgg 10 cgs 0 cgb 0 csd 0 csg 0 css 4 csb 0
    cbd 0 cbg 0 cbs 0 cbb 0 cgsol 0.5 cgdol 0.7 cjd 0.4 cjs 0.6 ids 30e-6}

test settle_check-device-capacitance {each device counts the charge of its terminals on NODE} -body {
    lmap on {{d g} g s} {format %.1f [settle_check::device_capacitance $on $device]}
} -result {8.9 11.2 5.1}

test settle_check-device-figures {a missing or garbled device figure fails} -body {
    list [catch {settle_check::device_capacitance {d g} [dict remove $device cjd]} missing] $missing \
        [catch {settle_check::device_capacitance {d g} [dict replace $device cgg 1x0]} garbled] $garbled
} -result {1 {no figure cjd} 1 {figure cgg is '1x0', not a number}}

# A node device drawn as fingers has half of them with their source on NODE,
# and PSP gives ids as a magnitude in both.
test settle_check-current-sense {current into NODE follows the drain and source voltages, in both orientations} -body {
    lmap value [list [settle_check::current_into_node {d g} 30e-6 0.59 0.9] \
        [settle_check::current_into_node {s g} 30e-6 0.9 0.59] \
        [settle_check::current_into_node s 30e-6 1.2 0.61] \
        [settle_check::current_into_node d 1e-9 0.59 0.0] \
        [settle_check::current_into_node g 1e-6 1.2 0.0] \
        [settle_check::current_into_node d 1e-6 0.59 0.59]] {format %g $value}
} -result {3e-05 3e-05 3e-05 -1e-09 0 0}

# HAND FIGURE
# 100 fF and 230.2585 uS give tau = 0.4343 ns, and ln(10) tau = 1.0000 ns.
test settle_check-hand {the node enters its band after ln(10) time constants} -body {
    format %.4f [expr {[settle_check::hand 100e-15 230.2585e-6] * 1e9}]
} -result 1.0000

test settle_check-hand-refused {a garbled figure or no time constant fails} -body {
    list [catch {settle_check::hand 100e-15x 230e-6}] [catch {settle_check::hand 0 230e-6}] \
        [catch {settle_check::hand 100e-15 0}] [catch {settle_check::hand {} 230e-6}]
} -result {1 1 1 1}

# A simulated settle of 1 ns: 0.7101 and 1.4099 lie inside the band, 0.7099
# and 1.4101 just past it.
test settle_check-band {hand figures just inside and just past the band on both sides} -body {
    list [settle_check::agrees 0.7101 1.0] [settle_check::agrees 1.4099 1.0] \
        [settle_check::agrees 0.7099 1.0] [settle_check::agrees 1.4101 1.0] \
        [catch {settle_check::agrees 1.0 0}] [catch {settle_check::agrees 1.0 1x}]
} -result {1 1 0 0 1 1}

test settle_check-not-four-sensors {a netlist without all four sensors fails before any run} -body {
    settle_check::run [wrapper psens_f_only {shd_skinv_hi shd_skinv_lo shd_psens_f}] shd_psens_f \
        [makeDirectory settle_check.psens_f_only]
} -returnCodes error -match glob -result {the settle bench holds all four sensors, and * has no shd_psens_s, shd_nsens_f, shd_nsens_s}

# REAL RUNS
# The hand check at tt and 25 C on the committed schematics, and the post step
# on the settle bench's own output from that run.
test settle_check-run {the hand figure agrees with the simulated node settle and the post step reads the bench} -body {
    set folder [makeDirectory settle_check.run]
    lassign [settle_check::run $sensors shd_psens_f $folder] agreed lines
    set readings [sensor_settle::reading [sim::read_log [file join $folder settle run.out]]]
    list $agreed [llength $lines] [dict keys $readings] [llength [sensor_settle::report $readings]]
} -result {1 6 {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s} 4}

# A sensor held off by RST tied low keeps its flag on its rail. The deck must
# stop on its node, never print a settle of 0 for it.
test sensor_settle-sensor-off {a sensor that never turns on stops the run} -body {
    set handle [open [file join $root bench sensor_settle.sp] r]
    set text [read $handle]
    close $handle
    set text [string map {{XPSENS_F RST PF} {XPSENS_F VSS PF}} $text]
    set folder [makeDirectory sensor_settle.off]
    file delete -force $folder
    set result [sim::simulate $folder $text tt 25 [list $sensors] 1.2]
    set handle [open [file join $folder run.out] r]
    set output [read $handle]
    close $handle
    list [dict get $result code] [regexp {the node of shd_psens_f ends at \S+ V, not between the rails} $output] \
        [regexp -line {^psens_f_settle_ns} $output]
} -result {1 1 0}

cleanupTests
