set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]

namespace eval select_check {
    variable root $::root

    # The hand figure over the simulated growth of the delay must lie from 0.71
    # to 1.41, about a factor of sqrt(2) either way, so a doubled or halved
    # on-resistance, load or delay falls outside it.
    variable lowest 0.71
    variable highest 1.41

    # Capacitance added to the bench's load, in farads. It is several times the
    # bench's own load, so that the output device's charge outweighs the ramp of
    # Y, which the hand figure leaves out.
    variable added 20e-15

    # The bench's load beside EN[2] of shd_tbuf3, as bench/select_vs_kit.sp has it.
    variable track 1.46e-15
}

proc select_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD SELECT_CHECK} $message
}

# DECK
# Two copies of shd_mux2 take the bench's rising A0 with S low, one with the
# bench's load and one with more. A third has A0 held high, so that Y is low and
# the output PMOS alone conducts, and X is forced to hold it at two drain
# voltages.
proc select_check::deck {} {
    variable added
    variable track
    set more [expr {$track + $added}]
    return "select check of shd_mux2
VSUPPLY supply 0 {vdd}
VLOAD supply_load 0 {vdd}
VA0 a0 0 PWL(0 0 1n 0 1.1n {vdd})
XBENCH a0 0 0 x_bench supply 0 shd_mux2
XLOAD_BENCH 0 0 0 x_bench z_bench supply_load 0 shd_tbuf3
CTRACK_BENCH x_bench 0 $track
XMORE a0 0 0 x_more supply 0 shd_mux2
XLOAD_MORE 0 0 0 x_more z_more supply_load 0 shd_tbuf3
CTRACK_MORE x_more 0 $more
VHELD supply_held 0 {vdd}
XHELD supply_held 0 0 x_held supply_held 0 shd_mux2
VX x_held 0 0
.control
set num_threads=1
op
let supply = v(supply)
let half_supply = 0.5 * supply
set half = \"\$&half_supply\"
let current_full = -i(vheld)
echo \"supply = \$&supply\"
echo \"current_full = \$&current_full\"
alter vx dc = \$half
op
let current_half = -i(vheld)
echo \"current_half = \$&current_half\"
tran 1p 4n
meas tran delay_bench trig v(a0) val=\$half rise=1 targ v(x_bench) val=\$half rise=1
meas tran delay_more trig v(a0) val=\$half rise=1 targ v(x_more) val=\$half rise=1
.endc
.end"
}

# HAND FIGURE
# The output PMOS as a resistor, the mean of V/I at the two ends of the rise
# to half supply (VDS of VDD and of VDD/2), charging the added capacitance
# through 0.69 RC. Whatever does not grow with the load, the first stage and the
# ramp of Y, drops out of the growth of the delay.
proc select_check::resistance {supply current_full current_half} {
    foreach value [list $supply $current_full $current_half] {
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
    }
    if {$supply <= 0 || $current_full <= 0 || $current_half <= 0} {
        fail "a supply of $supply V with $current_full A and $current_half A gives no on-resistance"
    }
    return [expr {0.5 * ($supply / $current_full + 0.5 * $supply / $current_half)}]
}

proc select_check::hand {resistance capacitance} {
    return [expr {0.69 * $resistance * $capacitance}]
}

proc select_check::agrees {hand simulated} {
    variable lowest
    variable highest
    return [sim::ratio_within $hand $simulated $lowest $highest "growth in s"]
}

# RUN
# At the typical corner of the specification, tt, 1.2 V and 25 C.
proc select_check::run {netlist folder} {
    variable added
    file delete -force $folder
    set result [sim::simulate $folder [deck] tt 25 [list $netlist] 1.2]
    set figures [sim::figures $result {supply current_full current_half delay_bench delay_more}]
    set resistance [resistance [dict get $figures supply] [dict get $figures current_full] \
        [dict get $figures current_half]]
    set simulated [expr {[dict get $figures delay_more] - [dict get $figures delay_bench]}]
    set hand [hand $resistance $added]
    set lines [list \
        [format "output PMOS of shd_mux2 at tt, 1.2 V and 25 C: %.1f uA at VDS of VDD, %.1f uA at VDD/2" \
            [expr {[dict get $figures current_full] * 1e6}] [expr {[dict get $figures current_half] * 1e6}]] \
        [format "on_resistance_ohm = %.1f" $resistance] \
        [format "a0_rise_bench_ps = %.2f" [expr {[dict get $figures delay_bench] * 1e12}]] \
        [format "a0_rise_added_ps = %.2f" [expr {[dict get $figures delay_more] * 1e12}]] \
        [format "growth_simulated_ps = %.2f" [expr {$simulated * 1e12}]] \
        [format "growth_hand_ps = %.2f" [expr {$hand * 1e12}]] \
        [format "growth_ratio = %.4f" [expr {$hand / $simulated}]]]
    return [list [agrees $hand $simulated] $lines]
}

proc select_check::main {arguments} {
    variable root
    variable lowest
    variable highest
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh bench/select_check.tcl NETLIST"
        exit 2
    }
    if {[catch {run [lindex $arguments 0] [file join $root build select_check]} result]} {
        puts stderr "select_check: [regsub {^sim: } $result {}]"
        exit 1
    }
    sim::finish_check select_check $result \
        "the hand figure over the simulated growth lies outside $lowest to $highest"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    select_check::main $::argv
}
