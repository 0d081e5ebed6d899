set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval datasheet {
    variable root $::root

    # The corners in the order of every table's columns.
    variable corners [dict keys $char::corners]

    # POINT
    # Every timing and energy figure is read at this slew in ns, into the result
    # bus load in pF for a cell with a three-state output and into the logic
    # load for the others. All three are grid points of our tables.
    variable slew 0.1
    variable driver_load 0.25
    variable logic_load 0.02

    # KIT

    # The kit's like cells, with the data inputs whose arcs we compare. They are
    # keyed by family, so that the driver finds its like cell under whatever name
    # the parameter file gives it.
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
    # Pages name lib/ and lef/, the committed views, also when they are built
    # from build/, so that a committed page equals its rebuild.
    variable library_run {written by the characterisation run of `make char` (char/char.tcl) from the netlists that signoff extract writes}
    variable lef_run {which the views build of `make views` (gen/views.tcl) writes}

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

proc datasheet::table {group kind} {
    set found [liberty::children $group $kind]
    if {[llength $found] != 1} {
        fail "a [dict get $group kind] group of [liberty::attribute $group related_pin] holds [llength $found] $kind tables"
    }
    return [lindex $found 0]
}

# FIGURES
# One corner's figures of a cell: pins, arcs, arc energies and leakage, keyed so
# that the corners can be set side by side.
proc datasheet::figures {cell library mode slew load} {
    set cell_name [lindex [dict get $cell names] 0]
    set pins {}
    set arcs {}
    set energies {}
    foreach pin [liberty::pins $cell] {
        set name [lindex [dict get $pin names] 0]
        set direction [liberty::attribute $pin direction]
        dict set pins $name [dict create direction $direction \
            function [liberty::attribute $pin function none] \
            three_state [liberty::attribute $pin three_state none] \
            capacitance [liberty::attribute $pin capacitance none]]
        if {$direction eq "input" && [dict get $pins $name capacitance] eq "none"} {
            fail "$cell_name: input $name has no capacitance"
        }
        if {$direction ne "output"} {
            continue
        }

        # ARCS
        foreach timing [liberty::children $pin timing] {
            set kind [liberty::attribute $timing timing_type combinational]
            set key [list [liberty::attribute $timing related_pin] $name $kind \
                [liberty::attribute $timing when none]]
            if {[dict exists $arcs $key]} {
                fail "$cell_name: output $name holds the arc [join $key { }] twice"
            }
            set kinds {cell_rise cell_fall}
            if {$kind ne "three_state_disable"} {
                lappend kinds rise_transition fall_transition
            }
            foreach table_kind $kinds {
                dict set arcs $key $table_kind [value $mode [table $timing $table_kind] $library $slew $load]
            }
        }

        # ENERGIES
        foreach power [liberty::children $pin internal_power] {
            set key [list [liberty::attribute $power related_pin] $name [liberty::attribute $power when none]]
            if {[dict exists $energies $key]} {
                fail "$cell_name: output $name holds the energy of [join $key { }] twice"
            }
            set rise [value $mode [table $power rise_power] $library $slew $load]
            set fall [value $mode [table $power fall_power] $library $slew $load]
            dict set energies $key [expr {$rise + $fall}]
        }
    }
    set leakage {}
    if {[dict exists $cell attributes cell_leakage_power]} {
        set states {}
        foreach group [liberty::children $cell leakage_power] {
            lappend states [liberty::attribute $group when none] [liberty::attribute $group value]
        }
        set leakage [dict create mean [liberty::attribute $cell cell_leakage_power] states $states]
    }
    set area [liberty::attribute $cell area none]
    return [dict create pins $pins arcs $arcs energies $energies leakage $leakage area $area]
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

proc datasheet::kind_name {kind} {
    return [dict get {combinational combinational three_state_enable enable three_state_disable disable} $kind]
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

# One row of the pin table, capacitance in fF at the three corners.
proc datasheet::pin_row {name values} {
    set typical [lindex $values 0]
    set capacitances [lmap pin $values {dict get $pin capacitance}]
    if {"none" in $capacitances} {
        set capacitances {none none none}
    } else {
        set capacitances [scaled $capacitances 1000]
    }
    return [list $name [direction_name $typical] [function_text $typical] {*}$capacitances]
}

proc datasheet::pin_header {} {
    return [list Pin Direction Function {*}[corner_header Capacitance fF]]
}

# Delay and transition tables in ps, rise then fall at the three corners.
proc datasheet::arc_table {arcs rise fall} {
    set rows {}
    dict for {key values} $arcs {
        lassign $key from to kind when
        if {![dict exists [lindex $values 0] $rise]} {
            continue
        }
        set rises [lmap corner $values {dict get $corner $rise}]
        set falls [lmap corner $values {dict get $corner $fall}]
        lappend rows [list $from $to [kind_name $kind] [condition $when] \
            {*}[scaled $rises 1000] {*}[scaled $falls 1000]]
    }
    return [markdown_table [list From To Kind Condition {*}[corner_header {Rise Fall} ps]] $rows]
}

proc datasheet::energy_table {energies} {
    set rows {}
    dict for {key values} $energies {
        lassign $key from to when
        lappend rows [list $from $to [condition $when] {*}[scaled $values 1000]]
    }
    return [markdown_table [list From To Condition {*}[corner_header Energy fJ]] $rows]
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

proc datasheet::state_table {leakages} {
    set rows {}
    set typical [dict get [lindex $leakages 0] states]
    foreach {when value} $typical {
        set values {}
        foreach leakage $leakages {
            set states [dict get $leakage states]
            if {![dict exists $states $when]} {
                fail "a corner has no leakage state $when"
            }
            lappend values [dict get $states $when]
        }
        lappend rows [list [condition $when] {*}[scaled $values 0.001]]
    }
    lappend rows [list mean {*}[scaled [lmap leakage $leakages {dict get $leakage mean}] 0.001]]
    return [markdown_table [list State {*}[corner_header Leakage nW]] $rows]
}

# Delay, transition and energy, for our cell or the kit's.
proc datasheet::timing_sections {by_corner name source disable_note} {
    set arcs [side_by_side $name $by_corner arcs]
    set blocks {}
    if {[dict size $arcs] > 0} {
        set disable 0
        dict for {key values} $arcs {
            if {[lindex $key 2] eq "three_state_disable"} {
                set disable 1
            }
        }
        lappend blocks "### Delay" [arc_table $arcs cell_rise cell_fall] $source
        if {$disable} {
            lappend blocks $disable_note
        }
        lappend blocks "### Output transition" [arc_table $arcs rise_transition fall_transition] $source
    }
    set energies [side_by_side $name $by_corner energies]
    if {[dict size $energies] > 0} {
        lappend blocks "### Internal energy" \
            "The energy of an arc is its rise and fall tables added, so it is one rising and one falling output together." \
            [energy_table $energies] $source
    }
    return $blocks
}

# KIT COMPARISON
# A Liberty condition as its set of literals, so that (!A0 * A1) and !A0&A1 match.
proc datasheet::literals {when} {
    if {[regexp {[|+^]} $when]} {
        return [list $when]
    }
    return [lsort [regexp -all -inline {!?[A-Za-z0-9_\[\]]+} [string map {( "" ) "" " " ""} $when]]]
}

# The kit's arc for one of our data arcs: from the same input under the same
# condition where the kit has one, and otherwise its arc with no condition.
proc datasheet::kit_arc {kit_arcs from when} {
    set same {}
    set unconditional {}
    set candidates {}
    dict for {key values} $kit_arcs {
        lassign $key kit_from kit_to kind kit_when
        if {$kit_from ne $from || $kind ne "combinational"} {
            continue
        }
        lappend candidates $key
        if {$kit_when eq "none"} {
            lappend unconditional $key
        } elseif {$when ne "none" && [literals $kit_when] eq [literals $when]} {
            lappend same $key
        }
    }
    foreach found [list $same $unconditional $candidates] {
        if {[llength $found] == 1} {
            return [lindex $found 0]
        }
    }
    fail "the kit cell has [llength $candidates] arcs from $from and none matches the condition $when"
}

proc datasheet::ratio_table {ours kit inputs} {
    set rows {}
    dict for {key values} $ours {
        lassign $key from to kind when
        if {$kind ne "combinational" || $from ni $inputs} {
            continue
        }
        set kit_key [kit_arc $kit $from $when]
        set kit_values [dict get $kit $kit_key]
        set ratios {}
        foreach edge {cell_rise cell_fall} {
            foreach our $values their $kit_values {
                lappend ratios [figure [expr {[dict get $our $edge] / double([dict get $their $edge])}]]
            }
        }
        set kit_when [lindex $kit_key 3]
        lappend rows [list $from $to [condition $when] \
            [condition $kit_when] {*}$ratios]
    }
    if {[llength $rows] == 0} {
        fail "no data arc from [join $inputs {, }] to compare with the kit"
    }
    return [markdown_table [list From To Condition {Kit condition} {*}[corner_header {Rise Fall} ratio]] $rows]
}

proc datasheet::kit_sections {cell_name like kit_libraries slew load ours our_area} {
    variable corners
    set kit_name [dict get $like kit]
    set by_corner {}
    foreach corner $corners {
        set library [dict get $kit_libraries $corner]
        set cell [kit_cell $library $kit_name]
        dict set by_corner $corner [figures $cell [dict get $library header] kit $slew $load]
    }
    set source "Kit figures from sg13g2_stdcell_CORNER.lib of the kit [dict get $kit_libraries [lindex $corners 0] kit] in PDK_ROOT, interpolated at the same point."

    set blocks [list "## Beside $kit_name" \
        "The kit's $kit_name is the like cell of $cell_name. We read its tables at the same slew and load by bilinear interpolation between their indexes, and a point outside a table fails rather than being extrapolated."]

    # PINS
    set pins [side_by_side $kit_name $by_corner pins]
    set rows {}
    dict for {name values} $pins {
        lappend rows [pin_row $name $values]
    }
    lappend blocks "### Pins" [markdown_table [pin_header] $rows] $source

    # TIMING
    lappend blocks {*}[timing_sections $by_corner $kit_name $source \
        "A disable arc has no output transition, so it stands in the delay table alone."]

    # LEAKAGE
    set leakages [lmap corner $corners {dict get $by_corner $corner leakage}]
    if {"" in $leakages} {
        fail "$kit_name has no cell_leakage_power at every corner"
    }
    lappend blocks "### Leakage" [leakage_table $leakages] $source

    # RATIOS
    set kit_area [dict get $by_corner [lindex $corners 0] area]
    if {$kit_area eq "none"} {
        fail "$kit_name has no area in [dict get $kit_libraries [lindex $corners 0] name]"
    }
    lappend blocks "### Ours over kit" \
        "We set each data arc of $cell_name beside the kit's arc from the same input, under the same condition where the kit has one and its arc with no condition otherwise." \
        [ratio_table $ours [side_by_side $kit_name $by_corner arcs] [dict get $like inputs]] \
        [markdown_table {{} {Ours (um2)} {Kit (um2)} {Ours over kit}} \
            [list [list Area [figure $our_area drawn] [figure $kit_area drawn] [figure [expr {$our_area / double($kit_area)}]]]]] \
        "Ratios of our figures from lib/ over the kit figures above, read at the same point. Our area is the LEF's and the kit's its Liberty's."
    return $blocks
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
    variable library_run
    variable lef_run
    set name [dict get $record name]
    set family [dict get $record family]

    set notice [registry::notice char/datasheet.tcl [linsert [registry::sources $record $config_name] 0 gen/registry.tcl]]
    set blocks [list "<!-- $notice -->\n# $name" [config::printable [dict get $record about]]]
    set files [lmap corner $corners {string cat lib/shd_ $corner .lib}]
    set source "Figures from [join [lrange $files 0 end-1] {, }] and [lindex $files end], $library_run."

    # PINS
    # The registry gives the order and the supplies, the Liberty the rest.
    set signals [side_by_side $name $by_corner pins]
    set rows {}
    set signal_count 0
    foreach port [dict get $record ports] {
        set port_name [dict get $port name]
        if {[dict get $port use] ne "signal"} {
            lappend rows [list $port_name [dict get $port use]]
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
        incr signal_count
    }
    if {$signal_count != [dict size $signals]} {
        fail "$name: the Liberty holds [dict size $signals] pins and the registry $signal_count signal ports"
    }
    if {$signal_count == 0} {
        set rows [lmap row $rows {lrange $row 0 1}]
        lappend blocks "## Pins" [markdown_table {Pin Direction} $rows]
    } else {
        set rows [lmap row $rows {expr {[llength $row] == 2 ? [list {*}$row {} {} {} {}] : $row}}]
        lappend blocks "## Pins" [markdown_table [pin_header] $rows] $source
    }

    # SIZE
    lassign $size width height
    set area [expr {$width * $height}]
    lappend blocks "## Size" \
        [markdown_table {{Area (um2)} {Width by height (um)}} \
            [list [list [figure $area drawn] "[figure $width drawn] by [figure $height drawn]"]]] \
        "Size from lef/$name.lef, $lef_run."
    if {$signal_count == 0} {
        return "[join $blocks \n\n]\n"
    }

    set leakages [lmap corner $corners {dict get $by_corner $corner leakage}]
    if {"" in $leakages} {
        fail "$name has no cell_leakage_power at every corner"
    }

    # SENSOR
    if {$family in $sensors} {
        set flags {}
        foreach port [dict get $record ports] {
            if {[dict get $port direction] eq "output"} {
                lappend flags [dict get $port name]
            }
        }
        set flag [join $flags { and }]
        if {[dict size [dict get $by_corner [lindex $corners 0] arcs]] > 0} {
            fail "$name is a sensor, and its Liberty holds timing arcs that its page has no table for"
        }
        lappend blocks "## Leakage" [state_table $leakages] $source \
            "With RST high the sensor draws its static current, and the Liberty holds that current times the supply as the leakage of state `RST`. That row is the sensor's working power, not a leak." \
            "## Settle" \
            "$flag is no logic function of RST, so this page has no timing table. The flag settles after RST rises, and \"Corner sensor cells\", section \"Settle and current\", gives the settle time and the on and off currents at each corner."
        return "[join $blocks \n\n]\n"
    }

    # TIMING
    set load [load_of $record]
    set load_text "$load pF"
    if {$load == $driver_load} {
        append load_text ", the result bus load"
    }
    lappend blocks "## Timing and energy" \
        "We read every timing and energy figure at an input slew of $slew ns into a load of $load_text. Both are grid points of our tables, so our figures are table entries and not interpolations."
    lappend blocks {*}[timing_sections $by_corner $name $source \
        "A disable arc has no output transition, so it stands in the delay table alone. Its delay is the time until the leg lets go of the output, and its table is read over slew alone."]

    # LEAKAGE
    lappend blocks "## Leakage" \
        "Leakage is the cell's mean over its states, as cell_leakage_power gives it, with its least and greatest state." \
        [leakage_table $leakages] $source

    # KIT
    if {[dict exists $like_cells $family]} {
        set ours [side_by_side $name $by_corner arcs]
        lappend blocks {*}[kit_sections $name [dict get $like_cells $family] $kit_libraries $slew $load $ours $area]
    }
    return "[join $blocks \n\n]\n"
}

# WRITE
# Every page is made before any is written, so a failure leaves the folder as it was.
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
            dict set by_corner $corner [figures [liberty::cell $library $name] $library grid $slew $load]
        }
        dict set pages $name [page $record $config_name $by_corner [char::size [file join $lefdir $name.lef] $name] $kit_libraries]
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
