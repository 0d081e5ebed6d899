set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench tables.tcl]

proc fail {message} {
    puts stderr "latched_spread: $message"
    exit 1
}

if {$argc != 4} {
    fail "usage: tclsh bench/latched_spread.tcl DRIVER.csv CODES.vh FLAGS.vh FLAGTABLE.csv"
}
lassign $argv driver_path codes_path senses_path table_path

# READ
if {[catch {
    set driver [tables::read_driver $driver_path]
    set codes [tables::read_codes $codes_path]
    set senses [tables::read_senses $senses_path]
    set table [tables::read_flag_table $table_path]
} message]} {
    fail $message
}

# SPREADS
set states [tables::latched_states $table $senses]
if {[catch {
    set figures [tables::figures $driver $codes $states]
    set perfect [tables::figures $driver $codes [tables::perfect_states]]
} message]} {
    fail $message
}

# FIGURES
# Figures are name = value lines that sim::read_figures can read. The state
# lines have a blank before their equals sign, so that reader passes over them.
foreach name {rise_fixed_spread fall_fixed_spread rise_latched_spread fall_latched_spread
        rise_ratio fall_ratio worst_ratio} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
foreach name {rise_latched_spread fall_latched_spread rise_ratio fall_ratio worst_ratio} {
    puts [format "perfect_%s = %.4f" $name [dict get $perfect $name]]
}

set missed {}
foreach corner $sim::corners {
    foreach temperature $tables::temperatures {
        set state [dict get $states $corner $temperature]
        if {$state ne [tables::corner_state $corner]} {
            lappend missed "latched [tables::point $corner $temperature] as $state"
        }
    }
}
puts "missed_points = [llength $missed]"
foreach corner $sim::corners {
    foreach temperature $tables::temperatures {
        puts "state [tables::point $corner $temperature] = [dict get $states $corner $temperature]"
    }
}
foreach line $missed {
    puts $line
}
