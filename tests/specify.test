package require tcltest 2.5
tcltest::configure {*}$argv
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char verilog.tcl]
source [file join $root char rc_check.tcl]
set rc_script [file join $root char rc_check.tcl]
set typical [file join $root build lib shd_typ_1p20V_25C.lib]
set run_count 0

# The built cases read build/lib and build/extracted, which `make char` writes,
# and build/verilog, which `make verilog` writes before `make test` runs the
# tests. Without them those cases are skipped, and tests/all.tcl counts each
# skip as a failure.
testConstraint buildLib [expr {[file isfile $typical] && [file isdirectory [file join $root build extracted]]}]
testConstraint buildVerilog [file isfile [file join $root build verilog shd_cells.v]]

proc folder {name} {
    return [makeDirectory specify.$name.[incr ::run_count]]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

set trial [liberty::read_file [file join $cases specify_tables.lib]]

# The table of one kind in the timing group of an output from a related pin.
proc trial_table {cell related type kind} {
    set pin [liberty::pin [liberty::cell $::trial $cell] Z]
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq $related
                && [liberty::attribute $timing timing_type] eq $type} {
            return [specify::table $timing $kind]
        }
    }
    error "$cell has no $type timing from $related"
}

# TABLE ENTRIES
test specify-entry-2d {a delay table gives its entry at slew 1 and load 1} -body {
    specify::entry [trial_table shd_trial A combinational cell_rise]
} -result 0.111

# Another point shows which index runs over the rows: slew 2 at load 0 is the
# third row's first entry, and read the other way it would be 0.102.
test specify-entry-axes {the slew index picks the row and the load index the column} -setup {
    set specify::slew_index 2
    set specify::load_index 0
} -body {
    specify::entry [trial_table shd_trial A combinational cell_fall]
} -cleanup {
    set specify::slew_index 1
    set specify::load_index 1
} -result 0.220

test specify-entry-1d {a disable table over slew alone gives its entry 1} -body {
    list [specify::entry [trial_table shd_trial EN three_state_disable cell_rise]] \
        [specify::entry [trial_table shd_trial EN three_state_disable cell_fall]]
} -result {0.301 0.401}

# A table of one entry is read as one row over slew, and it holds no entry at
# the 0.1 ns slew, so it is refused rather than taken at another point.
test specify-entry-single {a table of one entry fails} -body {
    specify::entry [trial_table shd_trial_single A combinational cell_rise]
} -returnCodes error -result {cell_rise has no slew entry 1}

# CONDITIONS
test specify-condition {a Liberty condition is written with spaced operators} -body {
    list [specify::condition {!EN[0]&EN[1]}] [specify::condition {(A|B)&!C}]
} -result {{!EN[0] & EN[1]} {(A | B) & !C}}

test specify-condition-refused {a condition with a character Verilog cannot take fails} -body {
    list [catch {specify::condition A'} message] $message \
        [catch {specify::condition A+B}] [catch {specify::condition A*B}] [catch {specify::condition {A;B}}]
} -result {1 {cannot write the condition 'A'' in Verilog} 1 1 1}

# Liberty reads a space between two names as an AND, as its function syntax
# states. Verilog cannot read "if (A B)", so the space must become & or fail.
test specify-condition-space {a Liberty AND written as a space is written as & or fails} -body {
    set code [catch {specify::condition {A B}} text]
    expr {$code ? "refused" : ($text eq "A & B" ? "written" : "written as '$text'")}
} -match regexp -result {^(refused|written)$}

# PATHS
test specify-paths {a combinational arc gives two delays and a three-state pin six} -body {
    specify::paths [liberty::cell $trial shd_trial]
} -result {{        if (EN) (A => Z) = (0.111, 0.211);} {        (EN => Z) = (0.511, 0.611, 0.301, 0.511, 0.401, 0.611);}}

test specify-paths-single {a cell whose table has one entry fails} -body {
    specify::paths [liberty::cell $trial shd_trial_single]
} -returnCodes error -result {cell_rise has no slew entry 1}

# COMMITTED AND BUILT MODELS
# The model of one cell, module to endmodule, from a Verilog file.
proc model_text {path cell} {
    set text [read_file $path]
    if {![regexp "module $cell \\(.*?endmodule" $text model]} {
        error "$path holds no module $cell"
    }
    return $model
}

# The rise delay of shd_tbuf_leg's A to Z path in a Verilog file, and cell_rise
# at slew 1 and load 1 of that arc in a Liberty file, each as its text.
proc leg_rise_delays {verilog library_path} {
    set model [model_text $verilog shd_tbuf_leg]
    if {![regexp {if \(EN\) \(A => Z\) = \(([^,]+), ([^)]+)\);} $model -> rise fall]} {
        error "$verilog: shd_tbuf_leg has no path from A under EN"
    }
    set library [liberty::read_file $library_path]
    set pin [liberty::pin [liberty::cell $library shd_tbuf_leg] Z]
    set found {}
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq "A" && [liberty::attribute $timing when 1] eq "EN"} {
            lappend found [lindex [liberty::rows [specify::table $timing cell_rise]] 1 1]
        }
    }
    if {[llength $found] != 1} {
        error "$library_path: shd_tbuf_leg has [llength $found] arcs from A under EN"
    }
    return [list $rise [lindex $found 0]]
}

test specify-committed-delay {the committed model's A to Z rise delay of shd_tbuf_leg is its typical table entry} -body {
    lassign [leg_rise_delays [file join $root verilog shd_cells.v] [file join $root lib shd_typ_1p20V_25C.lib]] verilog table
    list [expr {$verilog eq $table}] [string is double -strict $verilog]
} -result {1 1}

test specify-committed-block {the committed specify block of shd_tbuf_leg is what the committed typical Liberty gives} -body {
    set library [liberty::read_file [file join $root lib shd_typ_1p20V_25C.lib]]
    set lines [specify::paths [liberty::cell $library shd_tbuf_leg]]
    set model [model_text [file join $root verilog shd_cells.v] shd_tbuf_leg]
    expr {[string first "    specify\n[join $lines \n]\n    endspecify\n" $model] >= 0}
} -result 1

test specify-built-delay {the built model's A to Z rise delay of shd_tbuf_leg is the built typical table entry} -constraints {buildLib buildVerilog} -body {
    lassign [leg_rise_delays [file join $root build verilog shd_cells.v] $typical] verilog table
    list [expr {$verilog eq $table}] [string is double -strict $verilog]
} -result {1 1}

# RC CROSS-CHECK
# Runs the check as make and signoff do and returns its exit status and lines.
proc rc_run {library cell related output} {
    set netlist [file join $::root build extracted $cell.spice]
    set command [list [info nameofexecutable] $::rc_script $library $netlist $cell $related $output]
    if {[catch {exec {*}$command 2>@1} text options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $text
        }
        regsub {\n?child process exited abnormally$} $text {} text
        return [list [lindex [dict get $options -errorcode] 2] [split $text \n]]
    }
    return [list 0 [split $text \n]]
}

# The ratio of each edge's line, as {rise RATIO fall RATIO}.
proc rc_ratios {lines cell related output} {
    set ratios {}
    foreach line $lines {
        if {[regexp "^$cell $related to $output (rise|fall): on-resistance \\d+ ohm, table growth \[0-9.\]+ ps for \\d+ fF, hand \[0-9.\]+ ps, ratio (\[0-9.\]+)\$" \
                $line -> edge ratio]} {
            dict set ratios $edge $ratio
        }
    }
    return $ratios
}

proc within {ratio} {
    return [expr {$ratio >= $select_check::lowest && $ratio <= $select_check::highest}]
}

# A copy of the typical Liberty file whose one cell is changed by a command
# given the cell's text.
proc changed_library {name cell change} {
    set text [read_file $::typical]
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {
        error "the typical Liberty file has no cell $cell"
    }
    set end [string first "\n  cell (" $text $start+1]
    if {$end < 0} {
        set end [expr {[string last "\n\}" $text] - 1}]
    }
    set before [string range $text $start $end]
    set after [{*}$change $before]
    if {$after eq $before} {
        error "the change of $cell changes nothing"
    }
    set path [file join [folder $name] shd_typ_1p20V_25C.lib]
    return [write_file $path [string replace $text $start $end $after]]
}

proc swap_edges {text} {
    return [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
}

# Every value line of every cell_rise table, doubled.
proc double_rise {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*cell_rise \(} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*\}} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(\s*)"([^"]*)"(.*)$} $line -> indent values rest]} {
            set doubled [lmap value [split $values ,] {liberty::figure [expr {2 * [string trim $value]}]}]
            set line "$indent\"[join $doubled {, }]\"$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test specify-rc-check-good {the built tables of a logic cell and a driver leg agree with the hand figure} -constraints buildLib -body {
    set results {}
    foreach {cell related output} {shd_skinv_lo A ZN shd_tbuf_leg A Z} {
        lassign [rc_run $typical $cell $related $output] status lines
        set ratios [rc_ratios $lines $cell $related $output]
        lappend results $cell $status [lsort [dict keys $ratios]] [lmap {edge ratio} $ratios {within $ratio}]
    }
    set results
} -result {shd_skinv_lo 0 {fall rise} {1 1} shd_tbuf_leg 0 {fall rise} {1 1}}

test specify-rc-check-swapped {a copy with shd_skinv_lo's rise and fall delay tables exchanged fails} -constraints buildLib -body {
    set library [changed_library swapped shd_skinv_lo swap_edges]
    lassign [rc_run $library shd_skinv_lo A ZN] status lines
    set ratios [rc_ratios $lines shd_skinv_lo A ZN]
    list $status [within [dict get $ratios rise]] [within [dict get $ratios fall]] \
        [expr {"rc_check: the hand figure over the table's growth lies outside 0.71 to 1.41" in $lines}]
} -result {1 0 0 1}

test specify-rc-check-doubled {a copy with shd_tbuf_leg's cell_rise values doubled fails on the rise alone} -constraints buildLib -body {
    set library [changed_library doubled shd_tbuf_leg double_rise]
    lassign [rc_run $library shd_tbuf_leg A Z] status lines
    set ratios [rc_ratios $lines shd_tbuf_leg A Z]
    list $status [within [dict get $ratios rise]] [within [dict get $ratios fall]] \
        [expr {"rc_check: the hand figure over the table's growth lies outside 0.71 to 1.41" in $lines}]
} -result {1 0 1 1}

# SECOND SIMULATIONS
# The disable delay and max_capacitance, which signoff does not simulate again,
# each against a deck of its own.
source [file join $root char second_check.tcl]
set second_script [file join $root char second_check.tcl]

proc second_run {library} {
    set command [list [info nameofexecutable] $::second_script $library [file join $::root build extracted]]
    set status [catch {exec {*}$command 2>@1} text options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $text
    }
    regsub {\n?child process exited abnormally$} $text {} text
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] [split $text \n]]
}

# Exchanges the cell_rise and cell_fall of the leg's disable group alone.
proc swap_disable {text} {
    set start [string first "timing_type : three_state_disable;" $text]
    set end [string first "      timing () \{" $text $start]
    set group [string range $text $start $end-1]
    set swapped [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $group]
    return [string replace $text $start $end-1 $swapped]
}

proc double_max_load {text} {
    regsub {max_capacitance : ([0-9.e+-]+);} $text {max_capacitance : [expr {2 * \1}];} text
    return [subst -nobackslashes -novariables $text]
}

test specify-second-good {the built disable delays and max_capacitance agree with their own decks} -constraints buildLib -body {
    lassign [second_run $typical] status lines
    list $status [llength [lsearch -all -regexp $lines {^shd_tbuf_leg EN to Z disable (rise|fall) at 0.1 ns: }]] \
        [llength [lsearch -all -regexp $lines {^shd_skinv_lo max_capacitance }]]
} -result {0 2 1}

test specify-second-swapped-disable {a copy with the leg's disable rise and fall exchanged fails} -constraints buildLib -body {
    set library [changed_library disable_swapped shd_tbuf_leg swap_disable]
    lassign [second_run $library] status lines
    list $status [lindex $lines end]
} -result {1 {second_check: a figure lies outside its band, or a disable entry agrees with the other edge's deck}}

test specify-second-doubled-load {a copy with shd_skinv_lo's max_capacitance doubled fails} -constraints buildLib -body {
    set library [changed_library load_doubled shd_skinv_lo double_max_load]
    lassign [second_run $library] status lines
    list $status [lindex $lines end]
} -result {1 {second_check: a figure lies outside its band, or a disable entry agrees with the other edge's deck}}

test specify-second-bands {a ratio just inside each band agrees and one just outside does not} -body {
    list [lmap ratio {0.9701 0.9699 1.0299 1.0301} {char::within $ratio $second_check::delay_band}] \
        [lmap ratio {0.9501 0.9499 1.0499 1.0501} {char::within $ratio $second_check::slew_band}] \
        [catch {char::within 1.0x $second_check::delay_band}]
} -result {{1 0 1 0} {1 0 1 0} 1}

cleanupTests
