# Magic's quit ends the process with status 0 whatever follows it, so a refusal
# leaves by exit alone, and bin/shard sees the failure.
proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

# Magic passes no arguments to a script, so bin/shard hands them over in SHARD_ variables.
if {[catch {
    set magdir [file normalize $env(SHARD_MAG)]
    set gdsdir [file normalize $env(SHARD_GDS)]
    set lefdir [file normalize $env(SHARD_LEF)]
    file mkdir $gdsdir $lefdir
    addpath $magdir

    # SHARD_CELLS names the drawn cells only, so schematic-only cells get no GDS or LEF.
    foreach cell $env(SHARD_CELLS) {
        if {![file isfile [file join $magdir $cell.mag]]} {
            fail "no layout $cell.mag in $magdir"
        }
        load $cell -silent
        select top cell

        # Labels become GDS text on the pin purpose, which the kit's LVS reads.
        gds write [file join $gdsdir $cell.gds]

        # With -nomaster Magic leaves GatPoly out of pins and OBS, as the kit's cells do.
        lef write [file join $lefdir $cell.lef] -nomaster
        puts "views: $cell"
    }
} message]} {
    puts $::errorInfo
    fail $message
}
quit -noprompt
