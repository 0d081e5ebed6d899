package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# MAGIC RUN
# The floorplan reads derived spacings, which need the kit's Magic ruleset, so one
# Magic run draws every case and writes what each draw returned or refused, what
# it left in the cell and Magic's DRC count.
set library {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 30.6 sink_fingers 1}

set drawn_cases [list \
    library      {} {} \
    sink_rst     {sink rst} {} \
    node_widest  {diode_width 0.3 diode_fingers 1} {} \
    node_past    {diode_width 0.305 diode_fingers 1} {} \
    body_lowest  {sink_width 0.51} {} \
    body_past    {sink_width 0.515} {} \
    body_wide    {sink_width 0.605} {} \
    switch_odd   {} {switch {3 0.13 3}} \
    chain_past   {} {} \
]

# Rule table edits for the floorplan, each with the rule it raises.
set plan_cases {
    as_kit      {}
    rppd_b      {Rppd_b 0.25}
    rppd_d      {Rppd_d 0.25}
    psd_b       {pSD_b 0.4}
    extb_c      {EXTB_c 0.4}
    nw_c        {NW_c 0.35}
    psd_i       {pSD_i 0.35}
}

proc magic_script {folder} {
    set lines [list \
        [list set root $::root] \
        [list set library $::library] \
        [list set cases $::drawn_cases] \
        [list set plans $::plan_cases] \
        [list set results [file join $folder results.tcl]]]
    lappend lines {
        source [file join $root gen registry.tcl]
        source [file join $root gen rules.tcl]
        source [file join $root gen row.tcl]
        set row::template $template
        rules::derive [row::nm $sizes::length]
        set config [config::load [file join $root configs default.tcl]]
        set record [lindex [lmap cell [registry::cells $config] {
            expr {[dict get $cell name] eq "shd_psens_f" ? $cell : [continue]}
        }] 0]
        proc drc_count {} {
            drc on
            select top cell
            drc check
            drc catchup
            set count [drc list count total]
            drc off
            return $count
        }
        set output [dict create]
        drc off
        load empty -silent
        select top cell
        set empty [box values]

        # FLOORPLANS
        rules::load_table
        set kit $rules::table
        foreach {name edits} $plans {
            set rules::table $kit
            foreach {key value} $edits {
                dict set rules::table $key $value
            }
            set plan [shd_sens::floorplan]
            dict set output plan_$name [dict filter $plan key n_* p_* resistor_* rstb top node bar head*]
        }
        set rules::table $kit

        # CELLS
        set kit_fixed $sizes::sensor_fixed
        foreach {name edits fixed} $cases {
            set values [dict merge $library $edits]
            set case_config [dict replace $config psens_f $values]
            if {$name eq "chain_past"} {
                dict set case_config skinv_lo {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 2}
            }
            set sizes::sensor_fixed [dict merge $kit_fixed $fixed]
            load case_$name -silent
            set row::record $record
            set row::hints {}
            if {[catch {shd_psens_f::draw $case_config} result]} {
                select top cell
                dict set output $name [list refused $result [expr {[box values] eq $empty}]]
            } else {
                dict set output $name [list drawn $result [drc_count] $row::hints]
            }
        }
        set sizes::sensor_fixed $kit_fixed

        set handle [open $results w]
        puts $handle $output
        close $handle
        quit -noprompt
    }
    return [join $lines \n]
}

set folder [makeDirectory sensor_layout_magic]
set script [makeFile [magic_script $folder] draw.tcl $folder]
exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] $script >& [file join $folder magic.out]
set handle [open [file join $folder results.tcl] r]
set drawn [read $handle]
close $handle

# FLOORPLAN
test sensor-layout-1.1 {rows, lines and resistor bounds from the template and the kit's rules} -body {
    set plan [dict get $drawn plan_as_kit]
    lmap key {n_bottom n_top p_bottom p_top rstb top node bar resistor_low resistor_high head_contact head} {
        dict get $plan $key
    }
} -result {480 1440 2060 3300 {1650 1810} {3180 3340} {2400 2560} {2330 2630} 670 1270 280 430}

test sensor-layout-1.2 {the resistor keeps the greater of Rppd.b and Rppd.d, in both orders} -body {
    lmap name {as_kit rppd_b rppd_d} {
        list [dict get $drawn plan_$name resistor_low] [dict get $drawn plan_$name resistor_high]
    }
} -result {{670 1270} {740 1200} {740 1200}}

test sensor-layout-1.3 {the resistor keeps the greater of pSD.b and EXTB.c, in both orders} -body {
    lmap name {psd_b extb_c} {
        list [dict get $drawn plan_$name resistor_low] [dict get $drawn plan_$name resistor_high]
    }
} -result {{760 1180} {760 1180}}

test sensor-layout-1.4 {the PMOS row starts at the higher of NW.c and pSD.i, in both orders} -body {
    lmap name {nw_c psd_i} {
        list [dict get $drawn plan_$name p_bottom] [dict get $drawn plan_$name p_top]
    }
} -result {{2100 3300} {2110 3250}}

# DRAWN CELLS
test sensor-layout-2.1 {the library sensor draws clean of Magic's DRC with its EXTBlock hint} -body {
    dict get $drawn library
} -result {drawn 56640 0 {EXTBLOCK {{2740 500 34560 1360}}}}

test sensor-layout-2.2 {a sink other than rppd is refused and nothing is drawn} -body {
    dict get $drawn sink_rst
} -result {refused {psens_f: only an rppd sink is drawn, not rst} 1}

test sensor-layout-2.3 {a node finger as wide as a contact's diffusion draws and one grid step more is refused} -body {
    list [lrange [dict get $drawn node_widest] 0 2] [dict get $drawn node_past]
} -result {{drawn 56640 0} {refused {psens_f: node device: a finger of 0.305 um is wider than the 0.3 um that its row holds} 1}}

# A 0.51 um body sits at resistor_low with exactly 0.4 um to the RSTB pads.
test sensor-layout-2.4 {the widest body that clears the RSTB pads draws and one grid step more is refused} -body {
    list [lrange [dict get $drawn body_lowest] 0 2] [dict get $drawn body_past]
} -result {{drawn 56640 0} {refused {psens_f: an rppd 0.515 um wide comes within 0.4 um of the RSTB pads} 1}}

test sensor-layout-2.5 {a body wider than the space between the pSD bands is refused} -body {
    dict get $drawn body_wide
} -result {refused {psens_f: an rppd 0.605 um wide does not fit the NMOS half of the row} 1}

test sensor-layout-2.6 {a switch with an odd number of fingers is refused} -body {
    dict get $drawn switch_odd
} -result {refused {psens_f: the switch is drawn in pairs of fingers, not 3} 1}

test sensor-layout-2.7 {a skew inverter finger that the row cannot hold is refused before the sensor draws} -body {
    dict get $drawn chain_past
} -match glob -result {refused {psens_f: skinv_lo: NMOS finger, n_width 2 over n_fingers 2, is 1 um, wider than the 0.96 um*} 1}

cleanupTests
