set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root bench select_check.tcl]

# The on-resistance, the hand figure and its band of 0.71 to 1.41 are the select
# check's. Where the two output devices differ by more than a factor of 2, a
# table of the other edge falls outside the band as well.
namespace eval rc_check {
    variable root $::root

    # The typical corner, as the typical Liberty file states it.
    variable corner tt
    variable temperature 25
    variable supply 1.2
}

proc rc_check::fail {message} {
    return -code error -level 2 -errorcode {SHARD RC_CHECK} $message
}

# TABLE GROWTH
# The growth of a delay between the last two loads at the quickest slew, where
# the output device's charge outweighs the input ramp and the first stage.
proc rc_check::growth {library cell_name related output edge} {
    set cell [liberty::cell $library $cell_name]
    set pin [liberty::pin $cell $output]
    set found {}
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq $related
                && [liberty::attribute $timing timing_type combinational] eq "combinational"} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        fail "$cell_name has [llength $found] combinational arcs from $related to $output, not one"
    }
    set timing [lindex $found 0]
    set table {}
    foreach child [dict get $timing groups] {
        if {[dict get $child kind] eq "cell_$edge"} {
            set table $child
        }
    }
    if {$table eq {}} {
        fail "$cell_name $related to $output has no cell_$edge"
    }
    set loads [liberty::index $table 2 $library]
    set row [lindex [liberty::rows $table] 0]
    if {[llength $loads] < 2 || [llength $row] != [llength $loads]} {
        fail "$cell_name cell_$edge has [llength $row] entries for [llength $loads] loads"
    }
    set time [char::scale [liberty::attribute $library time_unit]]
    set farad [char::scale [liberty::attribute $library capacitive_load_unit]]
    return [list \
        [expr {([lindex $row end] - [lindex $row end-1]) * $time}] \
        [expr {([lindex $loads end] - [lindex $loads end-1]) * $farad}] \
        [liberty::attribute $timing timing_sense] \
        [liberty::attribute $timing when 1]]
}

# DECK
# The cell's inputs are held so that the output device of the edge conducts,
# and the output is forced by a source to the far rail and to half supply.
proc rc_check::deck {cell_name ports levels output edge} {
    variable supply
    set far [expr {$edge eq "rise" ? 0 : $supply}]
    set lines [list "rc check of $cell_name $edge" "vvdd vdd 0 $supply" "vvss vss 0 0"]
    set nodes {}
    foreach port $ports {
        lappend nodes [decks::node $port]
    }
    dict for {pin level} $levels {
        lappend lines "v[decks::node $pin] [decks::node $pin] 0 [expr {$level ? $supply : 0}]"
    }
    lappend lines "xdut [join $nodes] $cell_name" "vforce [decks::node $output] 0 $far"
    lappend lines ".control" "set num_threads=1" "op" "let current_full = abs(i(vforce))" \
        "echo \"current_full = \$&current_full\"" "alter vforce dc = [expr {$supply / 2.0}]" "op" \
        "let current_half = abs(i(vforce))" "echo \"current_half = \$&current_half\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The levels that turn the edge's output device on: the arc's side state, and
# the related pin where it drives the output to the edge's rail.
proc rc_check::levels {inputs related sense when edge} {
    set levels {}
    foreach pin $inputs {
        dict set levels $pin 0
    }
    if {$when ne "1"} {
        foreach term [split $when &] {
            set name [string trimleft $term !]
            if {$name ni $inputs} {
                fail "the condition '$when' names $name, which is not an input"
            }
            dict set levels $name [expr {[string index $term 0] ne "!"}]
        }
    }
    set high [expr {$edge eq "rise"}]
    dict set levels $related [expr {$sense eq "negative_unate" ? !$high : $high}]
    return $levels
}

# RUN
# Both edges of one arc, so that a table of the other edge shows as well as a
# wrong scale.
proc rc_check::run {library_path netlist cell_name ports related output folder} {
    variable supply
    set library [liberty::read_file $library_path]
    set inputs [lrange $ports 0 end]
    set inputs [lsearch -all -inline -not -regexp $inputs {^(VDD|VSS)$}]
    set inputs [lsearch -all -inline -not -exact $inputs $output]
    set agreed 1
    set lines {}
    foreach edge {rise fall} {
        lassign [growth $library $cell_name $related $output $edge] simulated added sense when
        set levels [levels $inputs $related $sense $when $edge]
        set run_folder [file join $folder $edge]
        file delete -force $run_folder
        set result [sim::simulate $run_folder [deck $cell_name $ports $levels $output $edge] \
            $rc_check::corner $rc_check::temperature [list $netlist] $supply]
        set figures [sim::figures $result {current_full current_half}]
        set resistance [select_check::resistance $supply [dict get $figures current_full] [dict get $figures current_half]]
        set hand [select_check::hand $resistance $added]
        set ratio [expr {$hand / $simulated}]
        lappend lines [format "%s %s to %s %s: on-resistance %.0f ohm, table growth %.2f ps for %.0f fF, hand %.2f ps, ratio %.3f" \
            $cell_name $related $output $edge $resistance [expr {$simulated * 1e12}] [expr {$added * 1e15}] \
            [expr {$hand * 1e12}] $ratio]
        if {![select_check::agrees $hand $simulated]} {
            set agreed 0
        }
    }
    return [list $agreed $lines]
}

proc rc_check::main {arguments} {
    variable root
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh char/rc_check.tcl LIBERTY NETLIST CELL RELATED OUTPUT"
        exit 2
    }
    lassign $arguments library_path netlist cell_name related output
    if {[catch {
        run $library_path $netlist $cell_name [char::netlist_ports $netlist $cell_name] $related $output \
            [file join $root build rc_check $cell_name]
    } result]} {
        puts stderr "rc_check: [regsub {^sim: } $result {}]"
        exit 1
    }
    sim::finish_check rc_check $result \
        "the hand figure over the table's growth lies outside $select_check::lowest to $select_check::highest"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    rc_check::main $::argv
}
