set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]
set row::template $template
registry::load_cells

namespace eval block {
    variable root $::root

    # The slice's data select is the first block's shd_mux2 in the shd_mux4 slot
    # until shd_mux4 is drawn. Instance names follow block/rtl/shd_first_block.v.
    variable data_cell shd_mux2
    variable select_cell shd_mux2
    variable endcap shd_endcap
}

proc block::fail {message} {
    return -code error -level 2 -errorcode {SHARD BLOCK} $message
}

# SLICE PLAN
# Each slice fills one row, slice i in row i, and odd rows are mirrored about x
# so that neighbours share a rail. Columns are sites from the core's left edge,
# after the row's end cap. widths gives each cell's width in sites, and
# data_tracks the Metal2 tracks that the data select holds in its own x.
proc block::plan {slices driver widths data_tracks} {
    variable data_cell
    variable select_cell
    variable endcap
    set slots [dict get $row::template slice_plan]
    set bus [dict get $row::template bus_tracks]

    if {![string is integer -strict $slices] || $slices < 1} {
        fail "slices: '$slices' is not a positive integer"
    }
    if {$slices > $config::max_slices} {
        fail "slices: $slices is more than $config::max_slices"
    }
    foreach cell [list $endcap $data_cell $select_cell $driver] {
        if {![dict exists $widths $cell]} {
            fail "no width for $cell"
        }
        set sites [dict get $widths $cell]
        if {![string is integer -strict $sites] || $sites < 1} {
            fail "$cell is '$sites' sites wide"
        }
    }
    set start [dict get $widths $endcap]

    # Slots in slice order, each with the cell that fills it.
    set filled {}
    dict for {slot place} $slots {
        set offset [dict get $place offset]
        if {$slot eq "shd_mux4"} {
            lappend filled [list data_select $data_cell $offset [dict get $place sites]]
        } elseif {[regexp {^shd_mux2_(\d+)$} $slot -> leg]} {
            lappend filled [list "leg_select\[$leg\].select" $select_cell $offset [dict get $place sites]]
        } elseif {$slot eq "shd_tbuf3"} {
            lappend filled [list driver $driver $offset [dict get $widths $driver]]
        } else {
            fail "the slice plan has a slot $slot that no cell of the block fills"
        }
    }
    set filled [lsort -integer -index 2 $filled]
    foreach slot $filled next [lrange $filled 1 end] {
        lassign $slot name cell offset sites
        if {[dict get $widths $cell] > $sites} {
            fail "$cell is [dict get $widths $cell] sites wide, and its slot for $name holds $sites"
        }
        if {$next ne {} && $offset + $sites > [lindex $next 2]} {
            fail "the slot of $name ends at site [expr {$offset + $sites}], past the next slot at [lindex $next 2]"
        }
    }

    # DATA SELECT
    # shd_mux2 carries A0 and A1 on Metal2 pins the height of the cell, so two
    # data selects one above the other in the same columns would join their
    # inputs. Each slice takes the first column of the slot whose Metal2 tracks
    # miss the S tracks and the tracks of the data select below.
    set reserved [lmap key [dict keys $bus {S\[*\]}] {dict get $bus $key}]
    set slot [lsearch -inline -index 0 $filled data_select]
    set room [expr {[lindex $slot 3] - [dict get $widths $data_cell]}]
    set below {}
    set placement {}
    for {set slice 0} {$slice < $slices} {incr slice} {
        set column {}
        for {set shift 0} {$shift <= $room} {incr shift} {
            set used [lmap track $data_tracks {expr {[lindex $slot 2] + $shift + $track}}]
            set clear 1
            foreach track $used {
                if {$track in $reserved || $track in $below} {
                    set clear 0
                }
            }
            if {$clear} {
                set column [expr {[lindex $slot 2] + $shift}]
                break
            }
        }
        if {$column eq {}} {
            fail "slice $slice: no column of the [lindex $slot 3]-site slot keeps the data select's Metal2 off tracks [lsort -integer -unique [concat $reserved $below]]"
        }
        set below $used
        set orientation [expr {$slice % 2 ? "MX" : "R0"}]
        foreach entry $filled {
            lassign $entry name cell offset
            if {$name eq "data_select"} {
                set offset $column
            }
            lappend placement [list "slice\[$slice\].$name" $cell [expr {$start + $offset}] $slice $orientation]
        }
    }
    return $placement
}

# The data select's Metal2 tracks in its own x, from the cell's own track proc.
proc block::data_tracks {} {
    set pitch [row::t metal2_track pitch]
    set offset [row::t metal2_track offset]
    return [lmap x [dict values [shd_mux2::tracks]] {expr {($x - $offset) / $pitch}}]
}

proc block::sites {lef cell} {
    set pitch [row::t site_width]
    set width [row::nm [lindex [char::size [file join $lef $cell.lef] $cell] 0]]
    if {$width % $pitch} {
        fail "$cell is [row::um $width] wide, no whole number of sites"
    }
    return [expr {$width / $pitch}]
}

# WRITER
proc block::write {path placement} {
    set lines [list \
        "# Generated by gen/block.tcl from tech/template.tcl and the cells' LEF; do not edit." \
        "# INSTANCE CELL SITE ROW ORIENTATION" \
        "set slice_placement \{"]
    foreach entry $placement {
        lappend lines "    [list $entry]"
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc block::main {args} {
    variable data_cell
    variable select_cell
    variable endcap
    if {[llength $args] != 4} {
        fail "usage: tclsh gen/block.tcl CONFIG SLICES LEF_FOLDER OUT"
    }
    lassign $args config_path slices lef out
    set config [config::load $config_path]
    set driver [shd_tbuf::name $config]
    set widths {}
    foreach cell [lsort -unique [list $endcap $data_cell $select_cell $driver]] {
        dict set widths $cell [sites $lef $cell]
    }
    set placement [plan $slices $driver $widths [data_tracks]]
    write $out $placement
    puts "block: [llength $placement] slice cells placed in $slices rows, $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {block::main {*}$::argv} message]} {
        puts stderr "block: $message"
        exit 1
    }
}
