package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen registry.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]
set row::template $template

# The floorplan with some rules of the kit's table changed, put back however it ends.
proc plan_with {table_edits} {
    rules::load_table
    try {
        foreach {key value} $table_edits {
            dict set rules::table $key $value
        }
        return [shd_skinv::floorplan]
    } finally {
        set rules::table {}
    }
}

proc limits {plan} {
    return [list [dict get $plan n_widest] [dict get $plan p_widest]]
}

proc finger {values device} {
    return [shd_skinv::finger $values $device [shd_skinv::floorplan]]
}

set inverter {p_width 1 p_length 0.5 p_fingers 1 n_width 0.5 n_length 0.5 n_fingers 1}

# ROWS
test skinv-1.1 {the widest fingers come from the template and the kit's rules} -body {
    set plan [shd_skinv::floorplan]
    list [dict get $plan n_widest] [dict get $plan p_widest] [dict get $plan narrowest]
} -result {960 1240 300}

test skinv-1.2 {the link track lies on the poly bar, in the gap between the rows} -body {
    set plan [shd_skinv::floorplan]
    list [dict get $plan n_top] [dict get $plan bar] [shd_skinv::track link] [dict get $plan p_bottom]
} -result {1440 {1620 1880} {1670 1830} 2060}

test skinv-1.3 {the NMOS floor is the highest of its bounds and the PMOS ceiling the lowest} -body {
    list [limits [plan_with {}]] [limits [plan_with {Act_b 0.4}]] [limits [plan_with {Gat_d 0.4}]]
} -result {{960 1240} {890 1170} {710 990}}

test skinv-1.4 {the NMOS top is the lower of NW.d and pSD.j, in both orders} -body {
    list [dict get [plan_with {}] n_top] [dict get [plan_with {NW_d 0.25}] n_top] \
        [limits [plan_with {NW_d 0.25}]]
} -result {1440 1460 {980 1240}}

test skinv-1.5 {the PMOS bottom is the higher of NW.c and pSD.i, in both orders} -body {
    list [dict get [plan_with {NW_c 0.35}] p_bottom] [dict get [plan_with {pSD_i 0.35}] p_bottom] \
        [limits [plan_with {NW_c 0.35}]] [limits [plan_with {pSD_i 0.35}]]
} -result {2100 2110 {960 1200} {960 1140}}

test skinv-1.6 {a gap with no room for the poly bar is refused} -body {
    plan_with {NW_d 0.1 pSD_j 0.1 NW_c 0.1 pSD_i 0.1}
} -returnCodes error -result {the gap between the NMOS and the PMOS has no room for a poly bar (Gat.a, Gat.c)}

test skinv-1.7 {a gap with no room for the link track is refused} -body {
    plan_with {M1_b 0.3}
} -returnCodes error -result {the gap between the NMOS and the PMOS has no room for the link track (M1.b)}

# FINGERS
test skinv-2.1 {an NMOS finger at the limit fits and one grid step more is refused} -body {
    list [finger [dict replace $inverter n_width 0.96] n] \
        [catch {finger [dict replace $inverter n_width 0.965] n} message options] $message \
        [dict get $options -errorcode]
} -result {960 1 {NMOS finger, n_width 0.965 over n_fingers 1, is 0.965 um, wider than the 0.96 um that fits between the ptap strip and the NWell (pSD.j, NW.d); raise n_fingers} {SHARD SKINV}}

test skinv-2.2 {a PMOS finger at the limit fits and one grid step more is refused} -body {
    list [finger [dict replace $inverter p_width 2.48 p_fingers 2] p] \
        [catch {finger [dict replace $inverter p_width 2.49 p_fingers 2] p} message] $message
} -result {1240 1 {PMOS finger, p_width 2.49 over p_fingers 2, is 1.245 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers}}

test skinv-2.3 {a finger that holds a contact fits and one grid step less is refused} -body {
    list [finger [dict replace $inverter n_width 0.3] n] \
        [catch {finger [dict replace $inverter p_width 0.295] p} message] $message
} -result {300 1 {PMOS finger, p_width 0.295 over p_fingers 1, is 0.295 um, narrower than the 0.3 um that holds a contact (Cnt.a, Cnt.c)}}

test skinv-2.4 {fingers off the grid are refused, as 2 um in three fingers} -body {
    finger [dict replace $inverter n_width 2 n_fingers 3] n
} -returnCodes error -result {NMOS finger, n_width 2 over n_fingers 3, is 0.666667 um, which is not a whole number of 5 nm grid steps}

test skinv-2.5 {a gate length off the grid is refused} -body {
    shd_skinv::gate_length [dict replace $inverter p_length 0.502] p
} -returnCodes error -result {PMOS gate, p_length 0.502, is not a whole number of 5 nm grid steps}

test skinv-2.6 {the library's inverters fit the row} -body {
    set config [config::load [file join $root configs default.tcl]]
    lmap {key device} {skinv_hi n skinv_hi p skinv_lo n skinv_lo p} {
        expr {[string is integer [finger [dict get $config $key] $device]] ? "fits" : "refused"}
    }
} -result {fits fits fits fits}

# DRAWN IN MAGIC
# One Magic run draws every case into a cell of its own and writes what each
# draw returned or refused, what it left in the cell and Magic's DRC count.
set drawn_cases {
    n_past     shd_skinv_hi {p_width 1 p_length 0.5 p_fingers 1 n_width 0.965 n_length 0.5 n_fingers 1}
    p_past     shd_skinv_lo {p_width 1.245 p_length 0.5 p_fingers 1 n_width 0.5 n_length 0.5 n_fingers 1}
    widest     shd_skinv_hi {p_width 1.24 p_length 0.5 p_fingers 1 n_width 0.96 n_length 0.5 n_fingers 1}
    narrowest  shd_skinv_lo {p_width 0.3 p_length 0.5 p_fingers 1 n_width 0.3 n_length 0.5 n_fingers 1}
    p_longer   shd_skinv_hi {p_width 9 p_length 1 p_fingers 8 n_width 0.5 n_length 2 n_fingers 1}
    n_longer   shd_skinv_lo {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 2 n_fingers 4}
}

proc magic_script {folder} {
    set lines [list \
        [list set root $::root] \
        [list set folder $folder] \
        [list set cases $::drawn_cases] \
        [list set results [file join $folder results.tcl]]]
    lappend lines {
        source [file join $root gen registry.tcl]
        source [file join $root gen rules.tcl]
        source [file join $root gen row.tcl]
        set row::template $template
        rules::derive [row::nm $sizes::length]
        set config [config::load [file join $root configs default.tcl]]
        set records [dict create]
        foreach cell [registry::cells $config] {
            dict set records [dict get $cell name] $cell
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

        # CELLS
        foreach {name cell values} $cases {
            load case_$name -silent
            set row::record [dict get $records $cell]
            set key [string range $cell 4 end]
            if {[catch {${cell}::draw [dict create $key $values]} result]} {
                select top cell
                dict set output $name [list refused $result [expr {[box values] eq $empty}]]
            } else {
                dict set output $name [list drawn $result [drc_count]]
            }
        }

        # CHAIN
        # Three inverters side by side, joined as a caller joins them, ZN to the next A
        # on the link track, with A of the first reached from the left.
        load chain -silent
        set origin [expr {2 * [row::t site_width]}]
        set stages {}
        foreach key {skinv_hi skinv_lo skinv_hi} {
            set info [shd_skinv::draw_inverter $origin [dict get $config $key]]
            lappend stages [list $origin $info]
            incr origin [dict get $info width]
        }
        row::frame $origin
        set link [shd_skinv::track link]
        row::hline $link [row::t site_width] [dict get [lindex $stages 0 1] a_x]
        foreach left [lrange $stages 0 end-1] right [lrange $stages 1 end] {
            row::hline $link [dict get [lindex $left 1] zn_x] [dict get [lindex $right 1] a_x]
        }
        dict set output chain_stages $stages
        dict set output chain_drc [drc_count]
        cd $folder
        extract all
        ext2spice
        set handle [open $results w]
        puts $handle $output
        close $handle
        quit -noprompt
    }
    return [join $lines \n]
}

set folder [makeDirectory skinv_magic]
set script [makeFile [magic_script $folder] draw.tcl $folder]
exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] $script >& [file join $folder magic.out]
set handle [open [file join $folder results.tcl] r]
set drawn [read $handle]
close $handle

test skinv-3.1 {a cell asking for an NMOS finger past the limit fails with its key and draws nothing} -body {
    dict get $drawn n_past
} -result {refused {skinv_hi: NMOS finger, n_width 0.965 over n_fingers 1, is 0.965 um, wider than the 0.96 um that fits between the ptap strip and the NWell (pSD.j, NW.d); raise n_fingers} 1}

test skinv-3.2 {a cell asking for a PMOS finger past the limit fails with its key and draws nothing} -body {
    dict get $drawn p_past
} -result {refused {skinv_lo: PMOS finger, p_width 1.245 over p_fingers 1, is 1.245 um, wider than the 1.24 um that fits inside the NWell and pSD (NW.c, pSD.i); raise p_fingers} 1}

test skinv-3.3 {the widest and the narrowest fingers draw clean of Magic's DRC} -body {
    list [dict get $drawn widest] [dict get $drawn narrowest]
} -result {{drawn 1920 0} {drawn 1920 0}}

# The width follows the longer row, whichever it is.
test skinv-3.4 {the cell is as wide as its longer row, in whole sites} -body {
    list [dict get $drawn p_longer] [dict get $drawn n_longer]
} -result {{drawn 12000 0} {drawn 10560 0}}

test skinv-3.5 {A and ZN are returned in the caller's x, origin included} -body {
    lmap stage [dict get $drawn chain_stages] {
        lassign $stage origin info
        list [expr {[dict get $info a_x] - $origin}] [expr {$origin + [dict get $info width] - [dict get $info zn_x]}]
    }
} -result {{255 185} {255 185} {255 185}}

# The rails are the nets that every stage's devices touch. Without them each
# stage drives one net, and following those from the net that nothing drives
# walks the chain from its input to its output.
test skinv-3.6 {three inverters joined on the link track are DRC clean and each drives the next} -body {
    set handle [open [file join $folder chain.spice] r]
    set netlist [read $handle]
    close $handle
    set nets {}
    set terminals [dict create]
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos} $line -> drain gate source]} {
            lappend nets $drain $gate $source
            dict lappend terminals $gate $drain $source
        }
    }
    set gates [dict keys $terminals]
    set rails [lsort -unique [dict get $terminals [lindex $gates 0]]]
    foreach gate $gates {
        set rails [lmap net $rails {expr {$net in [dict get $terminals $gate] ? $net : [continue]}}]
    }
    set outputs [dict map {gate touched} $terminals {
        lsort -unique [lmap net $touched {expr {$net in $rails ? [continue] : $net}}]
    }]
    set driven [concat {*}[dict values $outputs]]
    set net [lindex [lmap gate $gates {expr {$gate in $driven ? [continue] : $gate}}] 0]
    set walk {}
    while {[dict exists $outputs $net]} {
        lappend walk [llength [dict get $outputs $net]]
        set net [lindex [dict get $outputs $net] 0]
    }
    list [dict get $drawn chain_drc] [llength $rails] [llength [lsort -unique $nets]] $walk
} -result {0 2 6 {1 1 1}}

cleanupTests
