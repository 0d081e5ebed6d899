namespace eval shd_sens {}
namespace eval shd_psens_f {}
namespace eval shd_psens_s {}
namespace eval shd_nsens_f {}
namespace eval shd_nsens_s {}

# DEVICES
# RST high drives RSTB low, which turns on the switch from VDD to TOP, so the bias
# current flows through the node device into the sink. RST low turns the switch
# off and the park device holds NODE at VSS. The chain of skew inverters reads
# NODE. Benches probe NODE by name, so the net names stay as they are.
proc shd_sens::devices {node_type values chain flag} {
    set fixed $::sizes::sensor_fixed
    set sections {}

    # RESET INVERTER
    lappend sections "RESET INVERTER" [list \
        [list MRSTN nmos RSTB RST VSS VSS {*}[dict get $fixed reset_n]] \
        [list MRSTP pmos RSTB RST VDD VDD {*}[dict get $fixed reset_p]]]

    # SWITCH
    lappend sections SWITCH [list [list MSWITCH pmos TOP RSTB VDD VDD {*}[dict get $fixed switch]]]

    # NODE
    # The PMOS has gate and drain on NODE and its source on TOP. The NMOS has
    # gate and drain on TOP and its source on NODE.
    set diode [list [dict get $values diode_width] [dict get $values diode_length] [dict get $values diode_fingers]]
    if {$node_type eq "pmos"} {
        set node [list MDIODE pmos NODE NODE TOP VDD {*}$diode]
    } else {
        set node [list MDIODE nmos TOP TOP NODE VSS {*}$diode]
    }
    lappend sections NODE [list $node]

    # SINK
    # A resistor sink cannot turn itself off, so a switch on RST sits under it.
    # A mixed sink adds an NMOS on RST beside the resistor, so that part of the
    # bias current follows the NMOS corner and less of it the rppd sheet.
    set sink [dict get $values sink]
    set width [dict get $values sink_width]
    set length [dict get $values sink_length]
    if {$sink in {rppd mixed}} {
        set devices [list \
            [list RSINK resistor rppd NODE SINKX VSS $width $length] \
            [list MSINKSWITCH nmos SINKX RST VSS VSS {*}[dict get $fixed sink_switch]]]
        if {$sink eq "mixed"} {
            lappend devices [list MSINKMOS nmos NODE RST VSS VSS \
                [dict get $values mos_width] [dict get $values mos_length] [dict get $values mos_fingers]]
        }
        lappend sections SINK $devices
    } else {
        set gate [dict get {rst RST node NODE} $sink]
        lappend sections SINK [list [list MSINK nmos NODE $gate VSS VSS \
            $width $length [dict get $values sink_fingers]]]
    }

    # PARK
    lappend sections PARK [list [list MPARK nmos NODE RSTB VSS VSS {*}[dict get $fixed park]]]

    # CHAIN
    # Instances of the skew inverters, hi or lo stage by stage, the last driving the flag.
    set stages {}
    set input NODE
    set index 1
    foreach skew $chain {
        set output [expr {$index == [llength $chain] ? $flag : "STAGE$index"}]
        lappend stages [list STAGE$index instance shd_skinv_$skew [list $input $output VDD VSS]]
        set input $output
        incr index
    }
    lappend sections CHAIN $stages
    return $sections
}

# The fast flags read NODE through hi, lo, lo and the slow flags through hi, hi, lo.
proc shd_psens_f::devices {config} {
    return [shd_sens::devices pmos [dict get $config psens_f] {hi lo lo} PF]
}

proc shd_psens_s::devices {config} {
    return [shd_sens::devices pmos [dict get $config psens_s] {hi hi lo} PS]
}

proc shd_nsens_f::devices {config} {
    return [shd_sens::devices nmos [dict get $config nsens_f] {hi lo lo} NF]
}

proc shd_nsens_s::devices {config} {
    return [shd_sens::devices nmos [dict get $config nsens_s] {hi hi lo} NS]
}
