set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root gen registry.tcl]
source [file join $root gen rules.tcl]
source [file join $root gen row.tcl]
set row::template $template

# Magic's quit ends the process with status 0 whatever follows it, so a refusal
# leaves by exit alone, and bin/shard sees the failure.
proc fail {message} {
    puts stderr "leaves: $message"
    exit 1
}

# Magic's own DRC is a fast first look. The kit's deck in signoff is the rule.
proc draw_cell {cell config outdir notice} {
    set name [dict get $cell name]
    set row::record $cell
    set row::hints {}
    drc off
    load $name -silent
    select top cell
    erase *

    set width [[dict get $cell family]::draw $config]

    row::properties $width
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count != 0} {
        puts stderr [drc listall why]
        fail "$name has $count Magic DRC errors"
    }
    save [file join $outdir $name]
    row::finish_saved_layout [file join $outdir $name.mag] $width $notice
    puts "leaves: $name [expr {$width / 1000.0}] um wide, Magic DRC clean"
}

# MAIN
# Magic passes no arguments to a script, so bin/shard hands them over in SHARD_ variables.
if {[catch {
    set config [config::load $env(SHARD_CONFIG)]
    set outdir $env(SHARD_MAG)
    set config_name [config::name $env(SHARD_CONFIG) $root]
    rules::derive [row::nm $sizes::length]
    file mkdir $outdir
    foreach cell [registry::cells $config] {
        if {[dict get $cell layout] ne "drawn"} {
            continue
        }
        set sources [linsert [registry::sources $cell $config_name] 1 tech/template.tcl]
        set notice [registry::notice gen/leaves.tcl $sources]
        draw_cell $cell $config $outdir $notice
    }
} message]} {
    puts $::errorInfo
    fail $message
}
quit -noprompt
