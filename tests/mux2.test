package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# MAGIC RUN
# The floorplan reads derived spacings, which need the kit's Magic ruleset, so one
# Magic run draws every case and writes what each draw returned or refused, what
# it left in the cell and Magic's DRC count.
set size_cases {
    library      {}
    pmos_widest  {stack_p 1.10 output_p 1.10 select_p 1.10}
    pmos_past    {stack_p 1.105}
    nmos_wider   {stack_n 0.85}
    nmos_narrow  {select_n 0.295}
    off_grid     {output_n 0.742}
}

# Slice plans, each as changes to the template's slots and bus tracks.
set track_cases {
    slots_disagree  {slots {} tracks {NG[1] 38}}
    not_two_apart   {slots {} tracks {PG[0] 30 PG[1] 42 PG[2] 54}}
    a0_too_close    {slots {} tracks {NG[0] 26 PG[0] 28 NG[1] 38 PG[1] 40 NG[2] 50 PG[2] 52}}
    no_slot         {slots {shd_mux2_0 shd_mux2_1 shd_mux2_2} tracks {}}
}

proc magic_script {folder} {
    set lines [list \
        [list set root $::root] \
        [list set sizes_cases $::size_cases] \
        [list set track_cases $::track_cases] \
        [list set results [file join $folder results.tcl]]]
    lappend lines {
        source [file join $root gen registry.tcl]
        source [file join $root gen rules.tcl]
        source [file join $root gen row.tcl]
        set row::template $template
        rules::derive [row::nm $sizes::length]
        set config [config::load [file join $root configs default.tcl]]
        foreach cell [registry::cells $config] {
            if {[dict get $cell name] eq "shd_mux2"} {
                set row::record $cell
            }
        }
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

        # PLAN
        dict set output plan [shd_mux2::floorplan]
        dict set output tracks [shd_mux2::tracks]
        dict set output place [shd_mux2::place [shd_mux2::floorplan]]

        # SIZES
        set library $sizes::mux2
        foreach {name changes} $sizes_cases {
            set sizes::mux2 [dict merge $library $changes]
            load size_$name -silent
            if {[catch {shd_mux2::draw $config} result options]} {
                select top cell
                dict set output $name [list refused $result [expr {[box values] eq $empty}] \
                    [dict get $options -errorcode]]
            } else {
                dict set output $name [list drawn $result [drc_count]]
            }
        }
        set sizes::mux2 $library

        # SLICE PLANS
        set original $row::template
        foreach {name changes} $track_cases {
            set plan [dict get $original slice_plan]
            foreach slot [dict get $changes slots] {
                dict unset plan $slot
            }
            set tracks [dict merge [dict get $original bus_tracks] [dict get $changes tracks]]
            set row::template [dict replace $original slice_plan $plan bus_tracks $tracks]
            load plan_$name -silent
            if {[catch {shd_mux2::draw $config} result]} {
                select top cell
                dict set output $name [list refused $result [expr {[box values] eq $empty}]]
            } else {
                dict set output $name [list drawn $result]
            }
        }
        set row::template $original

        set handle [open $results w]
        puts $handle $output
        close $handle
        quit -noprompt
    }
    return [join $lines \n]
}

set folder [makeDirectory mux2_magic]
set script [makeFile [magic_script $folder] draw.tcl $folder]
exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] $script >& [file join $folder magic.out]
set handle [open [file join $folder results.tcl] r]
set drawn [read $handle]
close $handle

proc values {dictionary keys} {
    return [lmap key $keys {dict get $dictionary $key}]
}

# FLOORPLAN
test mux2-1.1 {the pad tracks sit one poly space apart between the rows} -body {
    values [dict get $drawn plan] {n_bottom low high p_floor p_top}
} -result {480 {1395 1605} {1900 2060} 2200 3300}

test mux2-1.2 {the crossing tracks clear the single NMOS and the two PMOS rail contacts} -body {
    values [dict get $drawn plan] {n_low under over p_floor_contact p_high}
} -result {630 {1055 1215} {2340 2500} 2810 3150}

test mux2-1.3 {A0, Y and A1 take the NG track, the one after it and the PG track of a slot} -body {
    values [dict get $drawn tracks] {a0 y a1}
} -result {1680 2160 2640}

test mux2-1.4 {the columns pack into the kit cell's ten sites} -body {
    values [dict get $drawn place] {c0 g0 c1 g1 g2 c2 g3 drop g4 c3 g5 c4 width}
} -result {260 650 905 1160 1905 2160 2415 3045 3435 3690 3945 4335 4800}

# SIZES
test mux2-2.1 {the library's sizes draw clean of Magic's DRC} -body {
    dict get $drawn library
} -result {drawn 4800 0}

test mux2-2.2 {a PMOS as wide as the pads allow draws clean} -body {
    dict get $drawn pmos_widest
} -result {drawn 4800 0}

test mux2-2.3 {a PMOS one grid step wider is refused and nothing is drawn} -body {
    dict get $drawn pmos_past
} -result {refused {stack_p 1.105 um is wider than the 1.1 um between the high poly contacts (Cnt.e) and the top of the PMOS row} 1 {SHARD MUX2}}

test mux2-2.4 {a wider NMOS lifts the pads and leaves the library PMOS too little room} -body {
    dict get $drawn nmos_wider
} -result {refused {stack_p 1.10 um is wider than the 1.05 um between the high poly contacts (Cnt.e) and the top of the PMOS row} 1 {SHARD MUX2}}

test mux2-2.5 {a device narrower than a contact's diffusion is refused} -body {
    dict get $drawn nmos_narrow
} -result {refused {select_n 0.295 um is narrower than a contact's diffusion (Cnt.a, Cnt.c)} 1 {SHARD MUX2}}

test mux2-2.6 {a width off the grid is refused} -body {
    dict get $drawn off_grid
} -result {refused {output_n 0.742 um is not a whole number of grid steps} 1 {SHARD MUX2}}

# SLICE PLANS
test mux2-3.1 {slots that put NG and PG on different local tracks are refused} -body {
    dict get $drawn slots_disagree
} -result {refused {slot shd_mux2_1 puts NG and PG on local tracks 2 and 5, other slots on 3 and 5} 1}

test mux2-3.2 {NG and PG three tracks apart are refused} -body {
    dict get $drawn not_two_apart
} -result {refused {NG and PG of a slot are 3 and 6, not two tracks apart with Y between them} 1}

test mux2-3.3 {an A0 track too close for the select inverter is refused} -body {
    dict get $drawn a0_too_close
} -result {refused {the select inverter and g1 reach 1160 nm, past 745 nm where the via of A0 sits} 1}

test mux2-3.4 {a slice plan with no shd_mux2 slot is refused} -body {
    dict get $drawn no_slot
} -result {refused {the slice plan has no shd_mux2 slot} 1}

# PINS
# The committed LEF holds A0 and A1 as Metal2 across the whole cell, on the
# NG and PG tracks of the slice plan.
proc metal2_rectangles {lef pin} {
    if {![regexp "PIN $pin\\M(.*?)END $pin\\M" $lef -> body]} {
        error "no pin $pin"
    }
    set found {}
    foreach {line layer rectangles} [regexp -all -inline {LAYER (\w+) ;((?:\s+RECT [^;]+;)+)} $body] {
        if {$layer eq "Metal2"} {
            foreach {all x0 y0 x1 y1} [regexp -all -inline {RECT (\S+) (\S+) (\S+) (\S+) ;} $rectangles] {
                lappend found [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $found
}

test mux2-4.1 {A0 and A1 cross the cell on Metal2 at 1.68 and 2.64 um} -body {
    set handle [open [file join $root lef shd_mux2.lef] r]
    set lef [read $handle]
    close $handle
    list [metal2_rectangles $lef A0] [metal2_rectangles $lef A1] [metal2_rectangles $lef S]
} -result {{{1.580 0.000 1.780 3.780}} {{2.540 0.000 2.740 3.780}} {}}

cleanupTests
