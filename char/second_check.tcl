set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

# Two Liberty figures that signoff does not simulate again, the disable delay
# and max_capacitance, each against a deck of its own. The decks are written
# here by hand rather than by char/decks.tcl, run at a step of at most 1 ps
# for the delays and 10 ps for the slews with ngspice's default method, and
# read by meas alone.
namespace eval second_check {
    variable root $::root

    # A disable delay agrees with its table entry within 3 %. The two edges of
    # the unit leg differ by about 8 %, so a table of the other edge does not.
    variable delay_band {0.97 1.03}

    # The worst output slew at max_capacitance lies within 5 % of the largest
    # input slew, which max_capacitance is drawn at by a straight line between
    # two grid loads.
    variable slew_band {0.95 1.05}

    # The typical corner and the entry compared, slew 0.1 ns.
    variable corner tt
    variable temperature 25
    variable supply 1.2
    variable slew_index 1
}

proc second_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD SECOND_CHECK} $message
}

# TABLES
proc second_check::timing {library cell_name output related kind} {
    set pin [liberty::pin [liberty::cell $library $cell_name] $output]
    set found {}
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq $related
                && [liberty::attribute $timing timing_type combinational] eq $kind} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        fail "$cell_name has [llength $found] $kind arcs from $related to $output, not one"
    }
    return [lindex $found 0]
}

proc second_check::table {timing kind} {
    foreach child [dict get $timing groups] {
        if {[dict get $child kind] eq $kind} {
            return $child
        }
    }
    fail "a timing group of [liberty::attribute $timing related_pin] has no $kind"
}

# DISABLE DELAY
# The leg drives Z to the level of A and is held a tenth of the swing off that
# rail, and EN falls in a straight ramp. Liberty's disable rise is 0 to Z.
proc second_check::disable_deck {slew edge} {
    variable supply
    set ramp [expr {$slew / 0.6}]
    set level [expr {$edge eq "rise" ? 0 : $supply}]
    set held [expr {$edge eq "rise" ? 0.1 * $supply : 0.9 * $supply}]
    set start 0.5e-9
    set middle [expr {$start + $ramp / 2}]
    return "disable check of shd_tbuf_leg, $edge
vvdd vdd 0 $supply
vvss vss 0 0
va a 0 $level
ven en 0 pwl(0 $supply $start $supply [expr {$start + $ramp}] 0)
vhold z 0 $held
xdut a en z vdd vss shd_tbuf_leg
.control
set num_threads=1
tran 1p [expr {$start + $ramp + 2e-9}]
meas tran standing find i(vhold) at=[expr {0.8 * $start}]
let mark = 0.1 * standing
meas tran released when i(vhold)=\$&mark cross=last
let delay = released - $middle
echo \"delay = \$&delay\"
.endc
.end"
}

# MAXIMUM LOAD
# shd_skinv_lo at the load that Liberty gives as its max_capacitance, both
# edges at every slew of the grid, and the worst output slew.
proc second_check::load_deck {slews load} {
    variable supply
    set lines [list "max_capacitance check of shd_skinv_lo" "vvdd vdd 0 $supply" "vvss vss 0 0" \
        "va a 0 pwl(0 0 1 0)" "xdut a zn vdd vss shd_skinv_lo" "cload zn 0 $load" ".control" "set num_threads=1" \
        "let worst = 0"]
    set at 0
    foreach slew $slews {
        incr at
        set ramp [expr {$slew / 0.6}]
        set settle [expr {2e-9 + $ramp + 4e5 * $load}]
        set rise_start 0.5e-9
        set fall_start [expr {$rise_start + $ramp + $settle}]
        set stop [expr {$fall_start + $ramp + $settle}]
        lappend lines "alter @va\[pwl\] = \[ 0 0 $rise_start 0 [expr {$rise_start + $ramp}] $supply $fall_start $supply [expr {$fall_start + $ramp}] 0 \]" \
            "tran 1p $stop 0 10p" \
            "meas tran slew_fall_$at trig v(zn) val=[expr {0.8 * $supply}] fall=1 targ v(zn) val=[expr {0.2 * $supply}] fall=1" \
            "meas tran slew_rise_$at trig v(zn) val=[expr {0.2 * $supply}] rise=1 targ v(zn) val=[expr {0.8 * $supply}] rise=1" \
            "if slew_fall_$at > worst" "let worst = slew_fall_$at" "end" \
            "if slew_rise_$at > worst" "let worst = slew_rise_$at" "end" "destroy all"
    }
    lappend lines "echo \"worst = \$&worst\"" ".endc" ".end"
    return [join $lines \n]
}

# RUN
proc second_check::run {library_path extracted folder} {
    variable corner
    variable temperature
    variable supply
    variable slew_index
    variable delay_band
    variable slew_band
    set library [liberty::read_file $library_path]
    set time [char::scale [liberty::attribute $library time_unit]]
    set farad [char::scale [liberty::attribute $library capacitive_load_unit]]
    set agreed 1
    set lines {}

    set timing [timing $library shd_tbuf_leg Z EN three_state_disable]
    set slew [expr {[lindex [liberty::index [table $timing cell_rise] 1 $library] $slew_index] * $time}]
    set tables {}
    foreach edge {rise fall} {
        dict set tables $edge [expr {[lindex [liberty::rows [table $timing cell_$edge]] 0 $slew_index] * $time}]
    }
    foreach edge {rise fall} {
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set result [sim::simulate [file join $folder disable_$edge] [disable_deck $slew $edge] \
            $corner $temperature [list [file join $extracted shd_tbuf_leg.spice]] $supply]
        set delay [dict get [sim::figures $result delay] delay]
        set ratio [expr {[dict get $tables $edge] / $delay}]
        set crossed [expr {[dict get $tables $other] / $delay}]
        lappend lines [format "shd_tbuf_leg EN to Z disable %s at %.3g ns: table %.2f ps, deck %.2f ps, ratio %.4f, other edge's entry %.4f" \
            $edge [expr {$slew * 1e9}] [expr {[dict get $tables $edge] * 1e12}] [expr {$delay * 1e12}] $ratio $crossed]
        if {![char::within $ratio $delay_band] || [char::within $crossed $delay_band]} {
            set agreed 0
        }
    }

    set pin [liberty::pin [liberty::cell $library shd_skinv_lo] ZN]
    set load [expr {[liberty::attribute $pin max_capacitance] * $farad}]
    set timing [timing $library shd_skinv_lo ZN A combinational]
    set slews [lmap value [liberty::index [table $timing cell_rise] 1 $library] {expr {$value * $time}}]
    set result [sim::simulate [file join $folder max_capacitance] [load_deck $slews $load] \
        $corner $temperature [list [file join $extracted shd_skinv_lo.spice]] $supply]
    set worst [dict get [sim::figures $result worst] worst]
    set limit [lindex $slews end]
    set ratio [expr {$worst / $limit}]
    lappend lines [format "shd_skinv_lo max_capacitance %.2f fF: worst output slew %.1f ps against %.1f ps, ratio %.4f" \
        [expr {$load * 1e15}] [expr {$worst * 1e12}] [expr {$limit * 1e12}] $ratio]
    if {![char::within $ratio $slew_band]} {
        set agreed 0
    }
    return [list $agreed $lines]
}

proc second_check::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh char/second_check.tcl LIBERTY EXTRACTED"
        exit 2
    }
    set folder [file join $root build second_check]
    file delete -force $folder
    if {[catch {run {*}$arguments $folder} result]} {
        puts stderr "second_check: [regsub {^sim: } $result {}]"
        exit 1
    }
    sim::finish_check second_check $result "a figure lies outside its band, or a disable entry agrees with the other edge's deck"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    second_check::main $::argv
}
