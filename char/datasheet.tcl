set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval datasheet {
    variable root $::root

    # The corners in the order of every table.
    variable corners [dict keys $char::corners]

    # POINT
    # Every timing and energy figure is read at this slew in ns, into the result
    # bus load in pF for a cell with a three-state output and into the logic
    # load for the others. All three are grid points of our tables.
    variable slew 0.1
    variable driver_load 0.25
    variable logic_load 0.02

    # PAGE
    # A page is one printed page of Markdown, its notice line included.
    variable line_limit 60

    # KIT
    # The kit's like cells, with the data inputs whose delays we compare. They
    # are keyed by family, so that the driver finds its like cell under
    # whatever name the parameter file gives it.
    variable like_cells {
        shd_tbuf_leg {kit sg13g2_ebufn_2 inputs A}
        shd_tbuf     {kit sg13g2_ebufn_2 inputs A}
        shd_mux2     {kit sg13g2_mux2_1 inputs {A0 A1 S}}
        shd_tinv     {kit sg13g2_einvn_2 inputs A}
        shd_mux4     {kit sg13g2_mux4_1 inputs {A0 A1 A2 A3 S0 S1}}
    }

    # A sensor's page has no timing, and its leakage is given state by state.
    variable sensors {shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s}

    # SOURCES
    # Pages name files and the make step that writes them, never a folder, so
    # that a page built from build/ or build/two_legs reads as the committed one.
    variable library_step {`make library`}
    variable liberty_writer {char/char.tcl from the netlists of `signoff extract`}
    variable lef_writer {gen/views.tcl}

    # The units that every figure is scaled from.
    variable units {time_unit 1ns capacitive_load_unit 1,pf leakage_power_unit 1pw}
}

proc datasheet::fail {message} {
    return -code error -level 2 -errorcode {SHARD DATASHEET} $message
}

# NUMBERS
# Measured figures carry three significant digits and no exponent. Drawn sizes
# are on the 5 nm grid, so they carry three decimals without trailing zeros.
proc datasheet::figure {value {rule measured}} {
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    if {$rule eq "drawn"} {
        set text [format %.3f $value]
        regsub {0+$} $text {} text
        regsub {\.$} $text {} text
        return $text
    }
    if {$value == 0} {
        return 0
    }
    set rounded [format %.2e $value]
    regexp {e([-+][0-9]+)$} $rounded -> exponent
    set places [expr {max(0, 2 - [scan $exponent %d])}]
    return [format %.${places}f $rounded]
}

# A Liberty expression in a table cell. A bar would end the cell, so it is escaped.
proc datasheet::expression {text} {
    return "`[string map {| \\|} $text]`"
}

proc datasheet::condition {when} {
    if {$when in {{} none}} {
        return always
    }
    return [expression $when]
}

proc datasheet::check_units {library path} {
    variable units
    dict for {key wanted} $units {
        set value [liberty::attribute $library $key]
        if {[string map {" " ""} [string tolower [join $value ,]]] ne $wanted} {
            fail "$path gives $key as '[join $value ,]', and the pages scale from $wanted"
        }
    }
}

proc datasheet::our_library {libdir corner} {
    set path [file join $libdir shd_$corner.lib]
    set library [liberty::read_file $path]
    check_units $library $path
    return $library
}

# The kit's files are large, so only the header up to the first cell is parsed
# now and each like cell's own block later. A file whose braces do not balance
# is refused here, since a cut through a cell we do not read would pass unseen.
proc datasheet::kit_library {kit corner} {
    set path [char::kit_path $kit $corner]
    set text [char::read_text $path "kit Liberty file"]
    set name [file tail $path]
    if {[regexp -all {\{} $text] != [regexp -all {\}} $text]} {
        fail "$name is garbled: its braces do not balance"
    }
    if {![regexp -indices {library\s*\(} $text library_at]} {
        fail "$name holds no library group"
    }
    if {![regexp -indices -start [lindex $library_at 0] {\scell\s*\(} $text cell_at]} {
        fail "$name holds no cell"
    }
    set header [liberty::parse "[string range $text [lindex $library_at 0] [lindex $cell_at 0]]\}" $name]
    check_units $header $name
    return [dict create kit $kit name $name text $text header $header]
}

# A cell's block, from its name to the brace that closes it.
proc datasheet::kit_cell {library cell} {
    set text [dict get $library text]
    set name [dict get $library name]
    if {![regexp -indices "\\scell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $text found]} {
        fail "$name holds no cell $cell"
    }
    set start [expr {[lindex $found 0] + 1}]
    set at [lindex $found 1]
    set depth 1
    while {$depth > 0} {
        set open [string first "\{" $text [expr {$at + 1}]]
        set close [string first "\}" $text [expr {$at + 1}]]
        if {$close < 0} {
            fail "$name ends inside cell $cell"
        }
        if {$open >= 0 && $open < $close} {
            incr depth
            set at $open
        } else {
            incr depth -1
            set at $close
        }
    }
    return [liberty::parse [string range $text $start $at] "$name, cell $cell"]
}

# TABLES
# A table's slew and load indexes, the load index empty for a table over slew
# alone. Templates name the axes, and a table whose axes come in another order
# is refused rather than read crosswise.
proc datasheet::axes {table library} {
    set template [lindex [dict get $table names] 0]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        lappend found {*}[liberty::children $library $kind $template]
    }
    if {[llength $found] != 1} {
        fail "the library holds [llength $found] templates named $template"
    }
    set template_group [lindex $found 0]
    set first [liberty::attribute $template_group variable_1]
    if {$first ni {input_net_transition input_transition_time}} {
        fail "template $template has $first as its first axis, not the input slew"
    }
    set slews [liberty::index $table 1 $library]
    if {![dict exists $template_group attributes variable_2]} {
        return [list $slews {}]
    }
    set second [liberty::attribute $template_group variable_2]
    if {$second ne "total_output_net_capacitance"} {
        fail "template $template has $second as its second axis, not the output load"
    }
    return [list $slews [liberty::index $table 2 $library]]
}

# Where a value lies along an index: the entry below it and the fraction of the
# step to the next. A point outside the index fails, as we do not extrapolate.
proc datasheet::bracket {index value axis} {
    foreach entry $index {
        if {![string is double -strict $entry]} {
            fail "the $axis index holds '$entry', not a number"
        }
    }
    if {[llength $index] == 1 && $value == [lindex $index 0]} {
        return {0 0}
    }
    for {set at 0} {$at < [llength $index] - 1} {incr at} {
        set low [lindex $index $at]
        set high [lindex $index $at+1]
        if {$high <= $low} {
            fail "the $axis index [join $index {, }] does not rise"
        }
        if {$value >= $low && $value <= $high} {
            return [list $at [expr {($value - $low) / double($high - $low)}]]
        }
    }
    fail "the $axis $value lies outside the table's index [lindex $index 0] to [lindex $index end]"
}

# At a fraction of 0 or 1 the entry itself is returned, so that a grid point
# gives the table's own figure.
proc datasheet::blend {low high fraction} {
    if {$fraction == 0} {
        return $low
    }
    if {$fraction == 1} {
        return $high
    }
    return [expr {(1 - $fraction) * $low + $fraction * $high}]
}

# Bilinear interpolation, rows along the slew and columns along the load.
proc datasheet::interpolate {slews loads rows slew load} {
    set width [expr {[llength $loads] > 0 ? [llength $loads] : [llength $slews]}]
    set height [expr {[llength $loads] > 0 ? [llength $slews] : 1}]
    if {[llength $rows] != $height} {
        fail "the table holds [llength $rows] rows, and its indexes ask for $height"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            fail "a row of the table holds [llength $row] values, and its indexes ask for $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "the table holds '$value', not a number"
            }
        }
    }
    lassign [bracket $slews $slew slew] row row_fraction
    if {[llength $loads] == 0} {
        set values [lindex $rows 0]
        return [blend [lindex $values $row] [lindex $values $row+1] $row_fraction]
    }
    lassign [bracket $loads $load load] column column_fraction
    set next_row [expr {$row_fraction == 0 ? $row : $row + 1}]
    set next_column [expr {$column_fraction == 0 ? $column : $column + 1}]
    set low [blend [lindex $rows $row $column] [lindex $rows $row $next_column] $column_fraction]
    set high [blend [lindex $rows $next_row $column] [lindex $rows $next_row $next_column] $column_fraction]
    return [blend $low $high $row_fraction]
}

# A figure of one of our tables, which must be a grid entry, or of a kit table,
# interpolated.
proc datasheet::value {mode table library slew load} {
    lassign [axes $table $library] slews loads
    if {$mode eq "grid"} {
        set on_grid [expr {[lsearch -exact -real $slews $slew] >= 0}]
        if {[llength $loads] > 0 && [lsearch -exact -real $loads $load] < 0} {
            set on_grid 0
        }
        if {!$on_grid} {
            fail "slew $slew and load $load are not a grid point of table [dict get $table kind]"
        }
    }
    return [interpolate $slews $loads [liberty::rows $table] $slew $load]
}

# One table of a group. A failure names the arc or energy the table belongs to.
proc datasheet::table {group kind what} {
    set found [liberty::children $group $kind]
    if {[llength $found] == 0} {
        fail "$what has no $kind table"
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] $kind tables"
    }
    return [lindex $found 0]
}

proc datasheet::reading {mode group kind library slew load what} {
    set table [table $group $kind $what]
    if {[catch {value $mode $table $library $slew $load} result]} {
        fail "$what, $kind: $result"
    }
    return $result
}

proc datasheet::arc_name {from to when} {
    if {$when in {{} none}} {
        return "$from to $to"
    }
    return "$from to $to when $when"
}

# FIGURES
# One corner's figures of one of our cells: pins, arcs, arc energies and
# leakage, keyed so that the corners can be set side by side.
proc datasheet::figures {cell library slew load} {
    set pins {}
    set arcs {}
    set energies {}
    foreach pin [liberty::pins $cell] {
        set name [lindex [dict get $pin names] 0]
        set direction [liberty::attribute $pin direction]
        set three_state [liberty::attribute $pin three_state none]
        set capacitance [liberty::attribute $pin capacitance none]
        dict set pins $name [dict create direction $direction \
            function [liberty::attribute $pin function none] \
            three_state $three_state capacitance $capacitance]

        # A three-state output loads the bus while it floats, so the page
        # prints its capacitance as it does an input's.
        if {$direction eq "input" || $three_state ne "none"} {
            if {$capacitance eq "none"} {
                fail "pin $name has no capacitance"
            }
            if {![string is double -strict $capacitance]} {
                fail "pin $name has the capacitance '$capacitance', not a number"
            }
        }
        if {$direction ne "output"} {
            continue
        }

        # ARCS
        foreach timing [liberty::children $pin timing] {
            set from [liberty::attribute $timing related_pin]
            set kind [liberty::attribute $timing timing_type combinational]
            set when [liberty::attribute $timing when none]
            set key [list $from $name $kind $when]
            set what "the $kind arc [arc_name $from $name $when]"
            if {[dict exists $arcs $key]} {
                fail "output $name holds $what twice"
            }
            set kinds {cell_rise cell_fall}
            if {$kind ne "three_state_disable"} {
                lappend kinds rise_transition fall_transition
            }
            foreach table_kind $kinds {
                dict set arcs $key $table_kind [reading grid $timing $table_kind $library $slew $load $what]
            }
        }

        # ENERGIES
        foreach power [liberty::children $pin internal_power] {
            set from [liberty::attribute $power related_pin]
            set when [liberty::attribute $power when none]
            set key [list $from $name $when]
            set what "the energy of [arc_name $from $name $when]"
            if {[dict exists $energies $key]} {
                fail "output $name holds $what twice"
            }
            set rise [reading grid $power rise_power $library $slew $load $what]
            set fall [reading grid $power fall_power $library $slew $load $what]
            dict set energies $key [expr {$rise + $fall}]
        }
    }

    # LEAKAGE
    set leakage {}
    if {[dict exists $cell attributes cell_leakage_power]} {
        set mean [liberty::attribute $cell cell_leakage_power]
        if {![string is double -strict $mean]} {
            fail "cell_leakage_power is '$mean', not a number"
        }
        set states {}
        foreach group [liberty::children $cell leakage_power] {
            set when [liberty::attribute $group when none]
            set value [liberty::attribute $group value]
            if {![string is double -strict $value]} {
                fail "the leakage of state $when is '$value', not a number"
            }
            lappend states $when $value
        }
        set leakage [dict create mean $mean states $states]
    }
    return [dict create pins $pins arcs $arcs energies $energies leakage $leakage]
}

# A list under a key of a key, lengthened by the values given.
proc datasheet::gather {collection key name args} {
    upvar 1 $collection gathered
    set values {}
    if {[dict exists $gathered $key $name]} {
        set values [dict get $gathered $key $name]
    }
    dict set gathered $key $name [concat $values $args]
}

proc datasheet::worst {values} {
    if {[llength $values] == 0} {
        fail "no figures to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# PAIRS
# One row per input and output pair. Each figure is the worst over the pair's
# conditions on its own, so a row's rise and fall may come from two conditions.
# A disable arc gives only a delay, the later of its two edges, and a pair
# without one has none.
proc datasheet::pairs {arcs energies} {
    set gathered {}
    set arc_energies {}
    dict for {key tables} $arcs {
        lassign $key from to kind when
        set pair [list $from $to]
        if {$kind eq "three_state_disable"} {
            gather gathered $pair disable [dict get $tables cell_rise] [dict get $tables cell_fall]
            continue
        }
        set energy_key [list $from $to $when]
        if {![dict exists $energies $energy_key]} {
            fail "the arc [arc_name $from $to $when] has no energy"
        }
        dict set arc_energies $energy_key {}
        foreach {figure_name table_kind} {
            delay_rise cell_rise delay_fall cell_fall slew_rise rise_transition slew_fall fall_transition
        } {
            gather gathered $pair $figure_name [dict get $tables $table_kind]
        }
        gather gathered $pair energy [dict get $energies $energy_key]
    }

    # An energy under no arc's condition would drop out of the worst unseen.
    foreach key [dict keys $energies] {
        if {![dict exists $arc_energies $key]} {
            fail "the energy of [arc_name {*}$key] belongs to no arc"
        }
    }

    set rows {}
    dict for {pair collected} $gathered {
        if {![dict exists $collected delay_rise]} {
            fail "the pair [join $pair { to }] has a disable arc and no other"
        }
        set row {}
        foreach figure_name {delay_rise delay_fall slew_rise slew_fall energy} {
            dict set row $figure_name [worst [dict get $collected $figure_name]]
        }
        dict set row disable none
        if {[dict exists $collected disable]} {
            dict set row disable [worst [dict get $collected disable]]
        }
        dict set rows $pair $row
    }
    return $rows
}

# One corner's figures and pairs. A failure names the cell and the corner.
proc datasheet::corner_figures {library name slew load corner} {
    if {[catch {
        set found [figures [liberty::cell $library $name] $library $slew $load]
        dict set found pairs [pairs [dict get $found arcs] [dict get $found energies]]
    } message]} {
        fail "$name at $corner: $message"
    }
    return $found
}

# Values of one kind at the three corners, keyed as at the typical corner. A
# key that one corner holds and another does not fails.
proc datasheet::side_by_side {cell by_corner kind} {
    variable corners
    set typical [dict get $by_corner [lindex $corners 0] $kind]
    foreach corner [lrange $corners 1 end] {
        set keys [dict keys [dict get $by_corner $corner $kind]]
        if {[lsort $keys] ne [lsort [dict keys $typical]]} {
            fail "$cell: the $kind at $corner are not those at [lindex $corners 0]"
        }
    }
    set merged {}
    foreach key [dict keys $typical] {
        dict set merged $key [lmap corner $corners {dict get $by_corner $corner $kind $key}]
    }
    return $merged
}

# The least and greatest state, the first of equal ones.
proc datasheet::extremes {states} {
    if {[llength $states] == 0} {
        fail "no leakage states"
    }
    lassign $states least_when least
    lassign $states greatest_when greatest
    foreach {when value} $states {
        if {$value < $least} {
            set least $value
            set least_when $when
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_when $when
        }
    }
    return [list $least_when $least $greatest_when $greatest]
}

# KIT
# The kit's worst delay from each like input over all its combinational arcs,
# read at our point by interpolation.
proc datasheet::kit_delays {cell library inputs slew load} {
    set gathered {}
    foreach pin [liberty::pins $cell] {
        if {[liberty::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex [dict get $pin names] 0]
        foreach timing [liberty::children $pin timing] {
            set from [liberty::attribute $timing related_pin]
            if {$from ni $inputs || [liberty::attribute $timing timing_type combinational] ne "combinational"} {
                continue
            }
            set what "the arc [arc_name $from $output [liberty::attribute $timing when none]]"
            foreach {edge table_kind} {rise cell_rise fall cell_fall} {
                gather gathered $from $edge [reading kit $timing $table_kind $library $slew $load $what]
            }
        }
    }
    set delays {}
    foreach input $inputs {
        if {![dict exists $gathered $input]} {
            fail "no combinational arc from $input"
        }
        dict set delays $input [dict create \
            rise [worst [dict get $gathered $input rise]] fall [worst [dict get $gathered $input fall]]]
    }
    return $delays
}

# MARKDOWN
proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::corner_header {words unit} {
    variable corners
    set header {}
    foreach word $words {
        foreach corner $corners {
            lappend header "$word [lindex [split $corner _] 0] ($unit)"
        }
    }
    return $header
}

proc datasheet::scaled {values factor} {
    return [lmap value $values {figure [expr {$value * $factor}]}]
}

# Words joined as a sentence lists them.
proc datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc datasheet::direction_name {pin} {
    if {[dict get $pin direction] eq "output" && [dict get $pin three_state] ne "none"} {
        return "three-state output"
    }
    return [dict get $pin direction]
}

proc datasheet::function_text {pin} {
    if {[dict get $pin direction] ne "output"} {
        return {}
    }
    if {[dict get $pin function] eq "none"} {
        return "no logic function"
    }
    set text [expression [dict get $pin function]]
    if {[dict get $pin three_state] ne "none"} {
        append text ", high impedance while [expression [dict get $pin three_state]]"
    }
    return $text
}

# One row of the pin table, capacitance in fF at the three corners. A plain
# output has none in the Liberty, and figures has already refused an input or
# three-state output without one.
proc datasheet::pin_row {name values} {
    set typical [lindex $values 0]
    set capacitances [lmap pin $values {dict get $pin capacitance}]
    if {"none" in $capacitances} {
        set capacitances [lrepeat [llength $values] none]
    } else {
        set capacitances [scaled $capacitances 1000]
    }
    return [list $name [direction_name $typical] [function_text $typical] {*}$capacitances]
}

proc datasheet::pin_header {} {
    return [list Pin Direction Function {*}[corner_header Capacitance fF]]
}

# SECTIONS
# Delays and slews in ps and energy in fJ, one row per pair and corner.
proc datasheet::timing_table {pairs} {
    variable corners
    set disable 0
    dict for {pair values} $pairs {
        foreach row $values {
            if {[dict get $row disable] ne "none"} {
                set disable 1
            }
        }
    }
    set header {From To Corner {Delay rise (ps)} {Delay fall (ps)} {Slew rise (ps)} {Slew fall (ps)} {Energy (fJ)}}
    if {$disable} {
        lappend header {Disable (ps)}
    }
    set rows {}
    dict for {pair values} $pairs {
        foreach corner $corners row $values {
            set cells [list {*}$pair $corner \
                {*}[scaled [lmap key {delay_rise delay_fall slew_rise slew_fall energy} {dict get $row $key}] 1000]]
            if {$disable} {
                set delay [dict get $row disable]
                lappend cells [expr {$delay eq "none" ? "none" : [figure [expr {$delay * 1000}]]}]
            }
            lappend rows $cells
        }
    }
    return [markdown_table $header $rows]
}

proc datasheet::leakage_table {leakages} {
    variable corners
    set rows {}
    foreach corner $corners leakage $leakages {
        lassign [extremes [dict get $leakage states]] least_when least greatest_when greatest
        lappend rows [list $corner [figure [expr {[dict get $leakage mean] / 1000.0}]] \
            [figure [expr {$least / 1000.0}]] [condition $least_when] \
            [figure [expr {$greatest / 1000.0}]] [condition $greatest_when]]
    }
    return [markdown_table {Corner {Mean (nW)} {Least (nW)} {Least state} {Greatest (nW)} {Greatest state}} $rows]
}

# A sensor's leakage state by state, with the mean below.
proc datasheet::state_table {name leakages} {
    variable corners
    set rows {}
    set typical [dict get [lindex $leakages 0] states]
    foreach {when value} $typical {
        set values {}
        foreach corner $corners leakage $leakages {
            set states [dict get $leakage states]
            if {![dict exists $states $when]} {
                fail "$name at $corner: the Liberty gives no leakage for state $when"
            }
            lappend values [dict get $states $when]
        }
        lappend rows [list [condition $when] {*}[scaled $values 0.001]]
    }
    lappend rows [list mean {*}[scaled [lmap leakage $leakages {dict get $leakage mean}] 0.001]]
    return [markdown_table [list State {*}[corner_header Leakage nW]] $rows]
}

# Our worst delay of each pair from a like input over the kit's worst from the
# same input, at each corner, and our area over the kit's in a row below.
proc datasheet::ratio_table {kit_name pairs kit_delays inputs our_area kit_area} {
    variable corners
    set rows {}
    dict for {pair values} $pairs {
        lassign $pair from to
        if {$from ni $inputs} {
            continue
        }
        foreach edge {rise fall} {
            set ratios {}
            foreach corner $corners ours $values theirs $kit_delays {
                set their_delay [dict get $theirs $from $edge]
                if {$their_delay <= 0} {
                    fail "$kit_name at $corner: the $edge delay from $from is $their_delay"
                }
                lappend ratios [figure [expr {[dict get $ours delay_$edge] / double($their_delay)}]]
            }
            lappend rows [list "$from to $to delay $edge" {*}$ratios]
        }
    }
    if {[llength $rows] == 0} {
        fail "no pair from [join $inputs {, }] to set beside $kit_name"
    }
    set area_ratio [figure [expr {$our_area / double($kit_area)}]]
    lappend rows [list Area {*}[lrepeat [llength $corners] $area_ratio]]
    return [markdown_table [list "Ours over $kit_name" {*}$corners] $rows]
}

proc datasheet::kit_section {like kit_libraries load pairs our_area} {
    variable corners
    variable slew
    set kit_name [dict get $like kit]
    set kit_delays {}
    foreach corner $corners {
        set library [dict get $kit_libraries $corner]
        set cell [kit_cell $library $kit_name]
        if {$corner eq [lindex $corners 0]} {
            set kit_area [liberty::attribute $cell area none]
            if {![string is double -strict $kit_area] || $kit_area <= 0} {
                fail "$kit_name has no area in [dict get $library name]"
            }
        }
        if {[catch {kit_delays $cell [dict get $library header] [dict get $like inputs] $slew $load} delays]} {
            fail "$kit_name at $corner: $delays"
        }
        lappend kit_delays $delays
    }
    return [list "## Beside $kit_name" \
        "Each delay ratio is our worst delay of the pair over the kit's worst from the same input at the same point, and the area ratio is our LEF's area over the kit's Liberty's." \
        [ratio_table $kit_name $pairs $kit_delays [dict get $like inputs] $our_area $kit_area]]
}

# The files a page's figures come from, by name alone, and the make step that
# writes ours.
proc datasheet::sources_text {name liberty kit_libraries} {
    variable corners
    variable library_step
    variable liberty_writer
    variable lef_writer
    if {!$liberty} {
        return "The size is from $name.lef, written by $library_step ($lef_writer)."
    }
    set files [lmap corner $corners {string cat shd_ $corner .lib}]
    set text "Our figures are from [series $files] and the size from $name.lef, all written by $library_step ($liberty_writer, $lef_writer for the LEF)."
    if {[dict size $kit_libraries] > 0} {
        set kit_files [lmap corner $corners {dict get $kit_libraries $corner name}]
        set kit [dict get $kit_libraries [lindex $corners 0] kit]
        append text " The kit's figures are from [series $kit_files] of $kit under PDK_ROOT, read at the same point by bilinear interpolation between their indexes."
    }
    return $text
}

# PAGE
# The point at which a cell's figures are read.
proc datasheet::load_of {record} {
    variable driver_load
    variable logic_load
    foreach port [dict get $record ports] {
        if {[dict get $port direction] eq "tristate"} {
            return $driver_load
        }
    }
    return $logic_load
}

proc datasheet::page {record config_name by_corner size kit_libraries} {
    variable slew
    variable driver_load
    variable like_cells
    variable sensors
    variable corners
    set name [dict get $record name]
    set family [dict get $record family]

    set notice [registry::notice char/datasheet.tcl [linsert [registry::sources $record $config_name] 0 gen/registry.tcl]]
    set blocks [list "<!-- $notice -->\n# $name" [config::printable [dict get $record about]]]

    # PINS AND SIZE
    # The registry gives the order and the supplies, the Liberty the rest.
    set signals [side_by_side $name $by_corner pins]
    set rows {}
    set supplies {}
    foreach port [dict get $record ports] {
        set port_name [dict get $port name]
        if {[dict get $port use] ne "signal"} {
            lappend supplies "$port_name for [dict get $port use]"
            continue
        }
        if {![dict exists $signals $port_name]} {
            fail "$name: the Liberty has no pin $port_name"
        }
        set values [dict get $signals $port_name]
        set liberty_direction [dict get [lindex $values 0] direction]
        set direction [dict get $port direction]
        set wanted [dict get {input input output output tristate output inout inout} $direction]
        set three_state [expr {[dict get [lindex $values 0] three_state] ne "none"}]
        if {$liberty_direction ne $wanted || $three_state != ($direction eq "tristate")} {
            fail "$name: pin $port_name is [direction_name [lindex $values 0]] in the Liberty and $direction in the registry"
        }
        lappend rows [pin_row $port_name $values]
    }
    if {[llength $rows] != [dict size $signals]} {
        fail "$name: the Liberty holds [dict size $signals] pins and the registry [llength $rows] signal ports"
    }
    lassign $size width height
    set area [expr {$width * $height}]
    set sentences {}
    if {[llength $rows] == 0} {
        lappend sentences "The cell has no signal pins."
    }
    if {[llength $supplies] > 0} {
        lappend sentences "The supply pins are [series $supplies]."
    }
    lappend sentences "The cell is [figure $width drawn] um wide and [figure $height drawn] um high, [figure $area drawn] um2."
    lappend blocks "## Pins and size"
    if {[llength $rows] > 0} {
        lappend blocks [markdown_table [pin_header] $rows]
    }
    lappend blocks [join $sentences]
    if {[llength $rows] == 0} {
        lappend blocks "## Sources" [sources_text $name 0 {}]
        return "[join $blocks \n\n]\n"
    }

    # LEAKAGE FIGURES
    set leakages {}
    foreach corner $corners {
        set leakage [dict get $by_corner $corner leakage]
        if {$leakage eq {}} {
            fail "$name at $corner: the Liberty gives no cell_leakage_power"
        }
        if {[llength [dict get $leakage states]] == 0} {
            fail "$name at $corner: the Liberty gives no leakage_power states"
        }
        lappend leakages $leakage
    }

    # SENSOR
    if {$family in $sensors} {
        set flags {}
        foreach port [dict get $record ports] {
            if {[dict get $port direction] eq "output"} {
                lappend flags [dict get $port name]
            }
        }
        foreach corner $corners {
            if {[dict size [dict get $by_corner $corner arcs]] > 0} {
                fail "$name at $corner: the sensor's Liberty holds timing arcs that its page has no table for"
            }
        }
        lappend blocks "## Leakage" [state_table $name $leakages] \
            "With RST high the sensor draws its static current, and the Liberty holds that current times the supply as the leakage of state `RST`. That row is the sensor's working power, not a leak." \
            "## Settle" \
            "[join $flags { and }] is no logic function of RST, so this page has no timing table. The flag settles after RST rises, and \"Corner sensor cells\", section \"Settle and current\", gives the settle time and the on and off currents at each corner." \
            "## Sources" [sources_text $name 1 {}]
        return "[join $blocks \n\n]\n"
    }

    # TIMING
    # Every corner must hold the same arcs and energies, or a pair's worst
    # would be taken over other conditions at one corner.
    side_by_side $name $by_corner arcs
    side_by_side $name $by_corner energies
    set pairs [side_by_side $name $by_corner pairs]
    if {[dict size $pairs] == 0} {
        fail "$name: the Liberty holds no timing arcs"
    }
    set load [load_of $record]
    set load_text "$load pF"
    if {$load == $driver_load} {
        append load_text ", the result bus load"
    }
    set table [timing_table $pairs]
    set text "We read every figure at an input slew of $slew ns into $load_text, and both are grid points of our tables. Each row gives the worst of the pair's conditions, each figure taken on its own, and the energy is the rise and fall tables added, one rising and one falling output."
    if {[string match "*Disable (ps)*" $table]} {
        append text " Disable is the slower edge of the disable arc, the time until the cell lets go of the output, and none where the pair has no disable arc."
    }
    lappend blocks "## Timing and energy" $text $table

    # LEAKAGE
    lappend blocks "## Leakage" [leakage_table $leakages]

    # KIT
    set kit_used {}
    if {[dict exists $like_cells $family]} {
        lappend blocks {*}[kit_section [dict get $like_cells $family] $kit_libraries $load $pairs $area]
        set kit_used $kit_libraries
    }

    # SOURCES
    lappend blocks "## Sources" [sources_text $name 1 $kit_used]
    return "[join $blocks \n\n]\n"
}

# The page's length as wc -l counts it. A page past the limit fails with its
# count.
proc datasheet::check_length {name text} {
    variable line_limit
    set count [regexp -all {\n} $text]
    if {$text ne {} && [string index $text end] ne "\n"} {
        incr count
    }
    if {$count > $line_limit} {
        fail "$name.md runs to $count lines, past the $line_limit that a page may hold"
    }
    return $count
}

# WRITE
# Every page is made and held to the limit before any is written, so a failure
# leaves the folder as it was.
proc datasheet::main {config_path libdir lefdir outdir {kit ihp-sg13g2}} {
    variable root
    variable corners
    variable slew
    set config [config::load $config_path]
    set config_name [config::name $config_path $root]

    # LIBRARIES
    set kit_libraries {}
    set libraries {}
    foreach corner $corners {
        dict set kit_libraries $corner [kit_library $kit $corner]
        dict set libraries $corner [our_library $libdir $corner]
    }

    # PAGES
    set pages {}
    foreach record [registry::cells $config] {
        set name [dict get $record name]
        if {[dict get $record layout] ne "drawn"
                || [llength [liberty::children [dict get $libraries [lindex $corners 0]] cell $name]] == 0} {
            continue
        }
        set load [load_of $record]
        set by_corner {}
        foreach corner $corners {
            set library [dict get $libraries $corner]
            if {[llength [liberty::children $library cell $name]] != 1} {
                fail "[file join $libdir shd_$corner.lib] holds no cell $name, which [lindex $corners 0] holds"
            }
            dict set by_corner $corner [corner_figures $library $name $slew $load $corner]
        }
        set text [page $record $config_name $by_corner [char::size [file join $lefdir $name.lef] $name] $kit_libraries]
        check_length $name $text
        dict set pages $name $text
    }
    if {[dict size $pages] == 0} {
        fail "[file join $libdir shd_[lindex $corners 0].lib] holds none of the drawn cells"
    }

    file mkdir $outdir
    dict for {name text} $pages {
        set channel [open [file join $outdir $name.md] w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
    }
}

# COMMAND LINE
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {4 5}} {
        puts stderr "usage: tclsh char/datasheet.tcl CONFIG LIBDIR LEFDIR OUTDIR ?KIT?"
        exit 2
    }
    if {[catch {datasheet::main {*}$::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
