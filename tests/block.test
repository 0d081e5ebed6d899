package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root gen block.tcl]
set scratch [makeDirectory block]
set run_count 0

set base [file join $root build block flow results ihp-sg13g2 shd_first_block base]
set floorplan [file join $base 2_2_floorplan_macro.odb]
set routed [file join $root build block shd_first_block.odb]
set placement [file join $root build block placement.tcl]
set report [file join $root build block flow logs ihp-sg13g2 shd_first_block base 6_report.log]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set kit_lef [file join $flow_home platforms ihp-sg13g2 lef sg13g2_stdcell.lef]

# The hook and routed cases read build/block, which `make block` writes. Without
# it they are skipped, and tests/all.tcl counts a skip as a failure.
testConstraint blockBuild [expr {[file isfile $floorplan] && [file isfile $routed] \
    && [file isfile $placement] && [file isfile $report]}]
testConstraint openroad [expr {[auto_execok openroad] ne {}}]

# Widths in sites of the committed LEF, written out so that the limit cases do
# not depend on the LEF.
set widths {shd_endcap 2 shd_mux2 10 shd_tbuf3 53}
set wide_tracks {0 1 2 3 4 5 6 7 8 9}

proc refusal {script} {
    if {[catch {uplevel 1 $script} result options]} {
        return [list [dict get $options -errorcode] $result]
    }
    return [list accepted [llength $result]]
}

proc columns {placement} {
    set found {}
    foreach entry $placement {
        lassign $entry name cell column
        if {[string match *.data_select $name]} {
            lappend found $column
        }
    }
    return $found
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_placement {path} {
    set reader [interp create]
    $reader eval [list source $path]
    set entries [$reader eval {set slice_placement}]
    interp delete $reader
    return [lrange $entries 0 end]
}

# PLAN
test block-sites-committed {the committed LEF gives the end cap, shd_mux2 and shd_tbuf3 in sites} -body {
    lmap cell {shd_endcap shd_mux2 shd_tbuf3} {block::sites [file join $root lef] $cell}
} -result {2 10 53}

test block-data-tracks {shd_mux2 holds Metal2 on tracks 3, 4 and 5 of its own x} -body {
    block::data_tracks
} -result {3 4 5}

test block-plan-default {two slices from the committed LEF take the expected columns, rows and orientations} -body {
    set lef_widths {}
    foreach cell {shd_endcap shd_mux2 shd_tbuf3} {
        dict set lef_widths $cell [block::sites [file join $root lef] $cell]
    }
    join [block::plan 2 shd_tbuf3 $lef_widths [block::data_tracks]] \n
} -result {{slice[0].data_select} shd_mux2 5 0 R0
{slice[0].leg_select[0].select} shd_mux2 26 0 R0
{slice[0].leg_select[1].select} shd_mux2 38 0 R0
{slice[0].leg_select[2].select} shd_mux2 50 0 R0
{slice[0].driver} shd_tbuf3 62 0 R0
{slice[1].data_select} shd_mux2 9 1 MX
{slice[1].leg_select[0].select} shd_mux2 26 1 MX
{slice[1].leg_select[1].select} shd_mux2 38 1 MX
{slice[1].leg_select[2].select} shd_mux2 50 1 MX
{slice[1].driver} shd_tbuf3 62 1 MX}

test block-plan-third-slice {a third slice puts its data select back at column 5} -body {
    set plan [block::plan 3 shd_tbuf3 $widths [block::data_tracks]]
    list [columns $plan] [lrange $plan end-4 end]
} -result {{5 9 5} {{{slice[2].data_select} shd_mux2 5 2 R0} {{slice[2].leg_select[0].select} shd_mux2 26 2 R0} {{slice[2].leg_select[1].select} shd_mux2 38 2 R0} {{slice[2].leg_select[2].select} shd_mux2 50 2 R0} {{slice[2].driver} shd_tbuf3 62 2 R0}}}

# LIMITS
test block-plan-slices-at-limit {64 slices are placed in rows 0 to 63} -body {
    set plan [block::plan 64 shd_tbuf3 $widths {3 4 5}]
    list [llength $plan] [lindex $plan end]
} -result {320 {{slice[63].driver} shd_tbuf3 62 63 MX}}

test block-plan-slices-past-limit {65 slices are refused} -body {
    refusal {block::plan 65 shd_tbuf3 $widths {3 4 5}}
} -result {{SHARD BLOCK} {slices: 65 is more than 64}}

test block-plan-slices-not-positive {one slice is placed, and 0, -1, two and 2.5 slices are refused} -body {
    join [lmap slices {1 0 -1 two 2.5} {refusal {block::plan $slices shd_tbuf3 $widths {3 4 5}}}] \n
} -result {accepted 5
{SHARD BLOCK} {slices: '0' is not a positive integer}
{SHARD BLOCK} {slices: '-1' is not a positive integer}
{SHARD BLOCK} {slices: 'two' is not a positive integer}
{SHARD BLOCK} {slices: '2.5' is not a positive integer}}

test block-plan-select-fills-slot {a select cell 12 sites wide fits its 12-site slot} -body {
    set plan [block::plan 2 shd_tbuf3 [dict replace $widths shd_mux2 12] {3 4 5}]
    lmap entry $plan {lindex $entry 2}
} -result {5 26 38 50 62 9 26 38 50 62}

test block-plan-select-past-slot {a select cell 13 sites wide is refused} -body {
    refusal {block::plan 2 shd_tbuf3 [dict replace $widths shd_mux2 13] {3 4 5}}
} -result {{SHARD BLOCK} {shd_mux2 is 13 sites wide, and its slot for leg_select[0].select holds 12}}

test block-plan-width-missing {a plan with no width for the driver is refused} -body {
    refusal {block::plan 2 shd_tbuf3 [dict remove $widths shd_tbuf3] {3 4 5}}
} -result {{SHARD BLOCK} {no width for shd_tbuf3}}

test block-plan-width-not-positive {an end cap of 1 site is placed, and widths of 0, -3, ten and 2.5 are refused} -body {
    set outcomes {}
    foreach {cell sites} {shd_endcap 1 shd_endcap 0 shd_mux2 -3 shd_mux2 ten shd_tbuf3 2.5} {
        lappend outcomes [refusal {block::plan 1 shd_tbuf3 [dict replace $widths $cell $sites] {3 4 5}}]
    }
    join $outcomes \n
} -result {accepted 5
{SHARD BLOCK} {shd_endcap is '0' sites wide}
{SHARD BLOCK} {shd_mux2 is '-3' sites wide}
{SHARD BLOCK} {shd_mux2 is 'ten' sites wide}
{SHARD BLOCK} {shd_tbuf3 is '2.5' sites wide}}

test block-plan-slot-reaches-next {a select slot ending on the next slot is taken and one a site longer refused} -setup {
    set saved $row::template
} -body {
    dict set row::template slice_plan shd_mux2_0 {offset 24 sites 12}
    set inside [refusal {block::plan 2 shd_tbuf3 $widths {3 4 5}}]
    dict set row::template slice_plan shd_mux2_0 {offset 24 sites 13}
    list $inside [refusal {block::plan 2 shd_tbuf3 $widths {3 4 5}}]
} -cleanup {
    set row::template $saved
} -result {{accepted 10} {{SHARD BLOCK} {the slot of leg_select[0].select ends at site 37, past the next slot at 36}}}

# A 30-site data slot overlaps the select slot at 24. The data tracks push the
# second data select to column 22 of the slice, where it covers sites 22 to 31.
test block-plan-slot-overruns-next {a data select slot running into the next slot is refused} -setup {
    set saved $row::template
    dict set row::template slice_plan shd_mux4 {offset 0 sites 30}
} -body {
    lindex [refusal {block::plan 2 shd_tbuf3 $widths $wide_tracks}] 0
} -cleanup {
    set row::template $saved
} -result {SHARD BLOCK}

test block-plan-unknown-slot {a slice plan with a slot that no cell fills is refused} -setup {
    set saved $row::template
    dict set row::template slice_plan shd_mux8 {offset 72 sites 12}
} -body {
    refusal {block::plan 2 shd_tbuf3 $widths {3 4 5}}
} -cleanup {
    set row::template $saved
} -result {{SHARD BLOCK} {the slice plan has a slot shd_mux8 that no cell of the block fills}}

# DATA SELECT COLUMN
# S takes tracks 5 and 9 of the slice. Each case has free columns above the one
# taken, so a plan that took any but the least would differ.
test block-column-track-order {data tracks in either order give the same columns} -body {
    list [columns [block::plan 3 shd_tbuf3 $widths {3 4 5}]] \
        [columns [block::plan 3 shd_tbuf3 $widths {5 4 3}]]
} -result {{5 9 5} {5 9 5}}

test block-column-least {each slice takes the least column clear of S and of the row below} -body {
    lmap tracks {{3} {4} {5} {9} {6 3} {3 6}} {columns [block::plan 3 shd_tbuf3 $widths $tracks]}
} -result {{2 3 2} {2 4 2} {3 4 3} {3 4 3} {2 3 2} {2 3 2}}

test block-column-s-order {S tracks listed in the other order give the same columns} -setup {
    set saved $row::template
    dict set row::template bus_tracks {NG[0] 27 PG[0] 29 NG[1] 39 PG[1] 41 NG[2] 51 PG[2] 53 S[1] 9 S[0] 5}
} -body {
    columns [block::plan 3 shd_tbuf3 $widths {3 4 5}]
} -cleanup {
    set row::template $saved
} -result {5 9 5}

test block-column-room {a 20-site data slot leaves column 12 for ten data tracks, a 19-site slot none} -setup {
    set saved $row::template
} -body {
    set outcomes {}
    foreach sites {20 19} {
        dict set row::template slice_plan shd_mux4 [list offset 0 sites $sites]
        lappend outcomes [refusal {columns [block::plan 1 shd_tbuf3 $widths $wide_tracks]}]
    }
    join $outcomes \n
} -cleanup {
    set row::template $saved
} -result {accepted 1
{SHARD BLOCK} {slice 0: no column of the 19-site slot keeps the data select's Metal2 off tracks 5 9}}

test block-column-none {a second slice with no column clear of the first is refused} -body {
    list [columns [block::plan 1 shd_tbuf3 $widths $wide_tracks]] \
        [refusal {block::plan 2 shd_tbuf3 $widths $wide_tracks}]
} -result {12 {{SHARD BLOCK} {slice 1: no column of the 24-site slot keeps the data select's Metal2 off tracks 5 9 10 11 12 13 14 15 16 17 18 19}}}

# SITES
test block-sites-whole {a LEF width of 4.8 um is 10 sites} -body {
    block::sites $cases block_sites_whole
} -result 10

test block-sites-off {a width 0.01 um over or under a whole number of sites is refused} -body {
    list [refusal {block::sites $cases block_sites_over}] [refusal {block::sites $cases block_sites_under}]
} -result {{{SHARD BLOCK} {block_sites_over is 4.810um wide, no whole number of sites}} {{SHARD BLOCK} {block_sites_under is 4.790um wide, no whole number of sites}}}

test block-sites-missing {a missing LEF is refused} -body {
    lindex [refusal {block::sites $cases block_sites_missing}] 1
} -result "no LEF [file join $cases block_sites_missing.lef]"

test block-sites-no-size {a LEF with no SIZE is refused} -body {
    lindex [refusal {block::sites $cases block_sites_no_size}] 1
} -result "[file join $cases block_sites_no_size.lef] gives no SIZE for MACRO block_sites_no_size"

# WRITER
test block-write-source {the written file gives back the plan when sourced} -body {
    set plan [block::plan 3 shd_tbuf3 $widths {3 4 5}]
    set path [file join $scratch written placement.tcl]
    block::write $path $plan
    set first [lindex [split [read_file $path] \n] 0]
    list [expr {[read_placement $path] eq $plan}] [string match {# Generated by gen/block.tcl*} $first]
} -result {1 1}

test block-main {the command line writes the default plan and refuses 65 slices} -body {
    set out [file join $scratch main placement.tcl]
    set command [list [info nameofexecutable] [file join $root gen block.tcl] \
        [file join $root configs default.tcl]]
    exec {*}$command 2 [file join $root lef] $out
    set past [catch {exec {*}$command 65 [file join $root lef] $out.past 2>@1} message]
    set expected [block::plan 2 shd_tbuf3 $widths [block::data_tracks]]
    list [expr {[read_placement $out] eq $expected}] $past [lindex [split $message \n] 0] [file exists $out.past]
} -result {1 1 {block: slices: 65 is more than 64} 0}

# HOOK IN OPENROAD
# Returns the exit status and the output of one openroad run of the lines.
proc openroad_run {name lines} {
    set folder [file join $::scratch $name.[incr ::run_count]]
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    set status 0
    if {[catch {exec openroad -no_init -exit $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Runs the tapcell hook on the floorplan database with a placement file, then
# reports where each named instance is.
proc hook {name placement names} {
    set lines [list \
        [list read_db $::floorplan] \
        [list set ::env(SLICE_PLACEMENT) $placement] \
        [list source [file join $::root block tapcell.tcl]] \
        {puts "hook finished"} \
        [list set names $names]]
    lappend lines {
        set block [ord::get_db_block]
        set core [$block getCoreArea]
        puts [list CORE [$core xMin] [$core yMin] [$block getDbUnitsPerMicron]]
        foreach name $names {
            set instance [$block findInst [string map {[ \\[ ] \\]} $name]]
            puts [list PLACED $name [[$instance getMaster] getName] {*}[$instance getLocation] \
                [$instance getOrient] [$instance getPlacementStatus]]
        }
    }
    return [openroad_run $name $lines]
}

# The exit status, the hook's error line and whether the script went on.
proc hook_refusal {name} {
    set case [file join $::cases block_placement_$name.tcl]
    lassign [hook $name $case [lmap entry [read_placement $case] {lindex $entry 0}]] status output
    set error {}
    regexp -line {^\[ERROR .*$} $output error
    return [list $status $error [string match "*hook finished*" $output]]
}

test block-hook-placement {the hook puts every planned instance at its column and row, FIRM} -constraints {blockBuild openroad} -body {
    set entries [read_placement $placement]
    lassign [hook real $placement [lmap entry $entries {lindex $entry 0}]] status output
    regexp -line {^CORE (\S+) (\S+) (\S+)$} $output -> core_x core_y dbu
    set site [expr {[row::t site_width] * $dbu / 1000}]
    set height [expr {[row::t height] * $dbu / 1000}]
    set found {}
    foreach line [split $output \n] {
        if {[string match "PLACED *" $line]} {
            dict set found [lindex $line 1] [lrange $line 2 end]
        }
    }
    set wrong {}
    foreach entry $entries {
        lassign $entry name cell column row orientation
        set expected [list $cell [expr {$core_x + $column * $site}] [expr {$core_y + $row * $height}] \
            $orientation FIRM]
        if {![dict exists $found $name]} {
            lappend wrong "$name not reported"
        } elseif {[dict get $found $name] ne $expected} {
            lappend wrong "$name at [dict get $found $name], planned $expected"
        }
    }
    list $status [llength $entries] $wrong
} -result {0 10 {}}

test block-hook-unknown-instance {a planned instance the netlist lacks stops the hook} -constraints {blockBuild openroad} -body {
    hook_refusal unknown_instance
} -result {1 {[ERROR FLW-0001] the slice plan places slice[2].data_select, which the netlist does not hold} 0}

test block-hook-wrong-cell {a planned instance of another master stops the hook} -constraints {blockBuild openroad} -body {
    hook_refusal wrong_cell
} -result {1 {[ERROR FLW-0001] slice[0].driver is a shd_tbuf3, and the slice plan places a shd_mux2} 0}

test block-hook-wrong-orientation {row 1 asked to be R0 stops the hook} -constraints {blockBuild openroad} -body {
    hook_refusal wrong_orientation
} -result {1 {[ERROR FLW-0001] row 1 for slice[1].data_select is missing or is not R0} 0}

test block-hook-missing-row {a row past the core stops the hook} -constraints {blockBuild openroad} -body {
    hook_refusal missing_row
} -result {1 {[ERROR FLW-0001] row 8 for slice[1].data_select is missing or is not R0} 0}

# ROUTED BLOCK
# One openroad run reads the final database. Pin shapes are the master's Metal2
# boxes moved by each instance's own transform.
proc routed_block {} {
    if {[info exists ::routed_data]} {
        return $::routed_data
    }
    set lines [list [list read_db $::routed]]
    lappend lines {
        set block [ord::get_db_block]
        set core [$block getCoreArea]
        puts [list CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax] [$block getDbUnitsPerMicron]]
        foreach instance [$block getInsts] {
            set master [$instance getMaster]
            set name [string map {\\[ [ \\] ]} [$instance getName]]
            puts [list INSTANCE $name [$master getName] [$master isFiller]]
            if {![string match slice* $name]} {
                continue
            }
            set transform [$instance getTransform]
            foreach mterm [$master getMTerms] {
                foreach mpin [$mterm getMPins] {
                    foreach box [$mpin getGeometry] {
                        set layer [$box getTechLayer]
                        if {$layer eq "NULL" || [$layer getName] ne "Metal2"} {
                            continue
                        }
                        set xs {}
                        foreach {x y} [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
                            set point [odb::new_Point $x $y]
                            $transform apply $point
                            lappend xs [$point getX]
                        }
                        puts [list METAL2 $name [$mterm getName] {*}[lsort -integer $xs]]
                    }
                }
            }
        }
    }
    lassign [openroad_run routed $lines] status output
    if {$status != 0} {
        error "openroad failed on $::routed:\n$output"
    }
    set data [dict create instances {} metal2 {}]
    foreach line [split $output \n] {
        if {![regexp {^(CORE|INSTANCE|METAL2) } $line -> kind]} {
            continue
        }
        switch -- $kind {
            CORE {
                dict set data core [lrange $line 1 4]
                dict set data dbu [lindex $line 5]
            }
            INSTANCE {
                dict lappend data instances [lrange $line 1 end]
            }
            METAL2 {
                lassign $line - name pin x0 x1
                set shapes [dict get $data metal2]
                dict lappend shapes [list $name $pin] [list $x0 $x1]
                dict set data metal2 $shapes
            }
        }
    }
    set ::routed_data $data
    return $data
}

# Metal2 x ranges of one pin, or of every pin of the instance when pin is *.
proc metal2 {data name pin} {
    set found {}
    dict for {key shapes} [dict get $data metal2] {
        if {[lindex $key 0] eq $name && [string match $pin [lindex $key 1]]} {
            lappend found {*}$shapes
        }
    }
    return $found
}

proc routed_slices {data} {
    set found {}
    foreach instance [dict get $data instances] {
        if {[regexp {^slice\[(\d+)\]\.} [lindex $instance 0] -> slice]} {
            lappend found $slice
        }
    }
    return [lsort -integer -unique $found]
}

test block-routed-leg-tracks {each leg select holds A0 on NG[k] and A1 on PG[k] at one x in every row} -constraints {blockBuild openroad} -body {
    set data [routed_block]
    set dbu [dict get $data dbu]
    set core_x [lindex [dict get $data core] 0]
    set bus [dict get $row::template bus_tracks]
    set endcap [expr {[block::sites [file join $root lef] shd_endcap] * [row::t site_width]}]
    set wrong {}
    set checked 0
    set xs {}
    foreach slice [routed_slices $data] {
        set leg 0
        while {[dict exists $bus "NG\[$leg\]"]} {
            set name "slice\[$slice\].leg_select\[$leg\].select"
            foreach {pin code} {A0 NG A1 PG} {
                set track [dict get $bus "$code\[$leg\]"]
                set track_x [expr {$core_x + ($endcap + [row::t metal2_track offset] \
                    + [row::t metal2_track pitch] * $track) * $dbu / 1000}]
                set shapes [metal2 $data $name $pin]
                if {$shapes eq {}} {
                    lappend wrong "$name $pin has no Metal2"
                }
                foreach shape $shapes {
                    set centre [expr {([lindex $shape 0] + [lindex $shape 1]) / 2}]
                    dict lappend xs "$leg $pin" $centre
                    if {$centre != $track_x} {
                        lappend wrong "$name $pin at $centre, $code\[$leg\] at $track_x"
                    }
                }
                incr checked
            }
            incr leg
        }
    }
    dict for {key found} $xs {
        if {[llength [lsort -unique $found]] != 1} {
            lappend wrong "leg [lindex $key 0] [lindex $key 1] at [lsort -unique $found] in different rows"
        }
    }
    list [llength [routed_slices $data]] $checked $wrong
} -result {2 12 {}}

test block-routed-data-selects-apart {the data selects of neighbouring rows share no Metal2 x} -constraints {blockBuild openroad} -body {
    set data [routed_block]
    set slices [routed_slices $data]
    set wrong {}
    set pairs 0
    foreach slice [lrange $slices 0 end-1] {
        set shapes {}
        foreach neighbour [list $slice [expr {$slice + 1}]] {
            set name "slice\[$neighbour\].data_select"
            set own [metal2 $data $name *]
            if {$own eq {}} {
                lappend wrong "$name has no Metal2"
            }
            lappend shapes $own
        }
        foreach lower [lindex $shapes 0] {
            foreach upper [lindex $shapes 1] {
                if {[lindex $lower 0] < [lindex $upper 1] && [lindex $upper 0] < [lindex $lower 1]} {
                    lappend wrong "slices $slice and [expr {$slice + 1}] share x $lower and $upper"
                }
            }
        }
        incr pairs
    }
    list $pairs $wrong
} -result {1 {}}

# DESIGN AREA
# Returns the area in um^2 and the utilisation in percent of the report's
# "Design area" line.
proc design_area {path} {
    set text [read_file $path]
    if {![regexp -line {^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$} $text -> area percent]} {
        error "$path has no line 'Design area N um^2 P% utilization.'"
    }
    return [list $area $percent]
}

test block-report-good {a report's design area line gives its area and percent} -body {
    design_area [file join $cases block_report_good.txt]
} -result {693 34}

test block-report-missing {a report with no design area line is refused} -body {
    list [catch {design_area [file join $cases block_report_no_area.txt]} message] $message
} -result [list 1 "[file join $cases block_report_no_area.txt] has no line 'Design area N um^2 P% utilization.'"]

test block-report-garbled {a cut design area line is refused} -body {
    list [catch {design_area [file join $cases block_report_garbled.txt]} message] $message
} -result [list 1 "[file join $cases block_report_garbled.txt] has no line 'Design area N um^2 P% utilization.'"]

# Fill cells are left out, as the flow leaves them out of its figure.
test block-area-second-sum {the LEF area of the placed cells agrees with the flow's design area} -constraints {blockBuild openroad} -body {
    set data [routed_block]
    lassign [design_area $report] area percent
    set dbu [dict get $data dbu]
    set total 0.0
    set wrong {}
    foreach instance [dict get $data instances] {
        lassign $instance name master filler
        if {$filler} {
            continue
        }
        if {[string match shd_* $master]} {
            set lef [file join $root lef $master.lef]
        } elseif {[string match sg13g2_* $master]} {
            set lef $kit_lef
        } else {
            lappend wrong "no LEF for $name of $master"
            continue
        }
        set total [expr {$total + [char::area $lef $master]}]
    }
    lassign [dict get $data core] x0 y0 x1 y1
    set core_area [expr {($x1 - $x0) * ($y1 - $y0) / double($dbu) / $dbu}]
    if {abs($total - $area) > 0.01 * $area} {
        lappend wrong "LEF sum [format %.2f $total] um^2, report $area um^2"
    }
    if {abs(100.0 * $area / $core_area - $percent) > 1.0} {
        lappend wrong "$area um^2 of a [format %.2f $core_area] um^2 core is not $percent %"
    }
    set wrong
} -result {}

cleanupTests
