# ROW ENDS
place_endcaps -left_edge shd_endcap -right_edge shd_endcap

# SLICES
# gen/block.tcl gives each slice cell a site column and a row. The row's own
# orientation must be the one the plan asks for, so that rails are shared.
source $::env(SLICE_PLACEMENT)

set block [ord::get_db_block]
set rows [$block getRows]
set core [$block getCoreArea]
set site_width [[[lindex $rows 0] getSite] getWidth]

foreach entry $slice_placement {
    lassign $entry name cell column row orientation
    # The database keeps the brackets of generated names escaped.
    set instance [$block findInst [string map {[ \\[ ] \\]} $name]]
    if {$instance eq "NULL"} {
        utl::error FLW 1 "the slice plan places $name, which the netlist does not hold"
    }
    if {[[$instance getMaster] getName] ne $cell} {
        utl::error FLW 1 "$name is a [[$instance getMaster] getName], and the slice plan places a $cell"
    }
    set found {}
    foreach candidate $rows {
        if {[lindex [$candidate getOrigin] 1] == [$core yMin] + $row * [[$candidate getSite] getHeight]} {
            set found $candidate
        }
    }
    if {$found eq {} || [$found getOrient] ne $orientation} {
        utl::error FLW 1 "row $row for $name is missing or is not $orientation"
    }
    set x [expr {[$core xMin] + $column * $site_width}]
    $instance setOrient $orientation
    $instance setLocation $x [lindex [$found getOrigin] 1]
    # FIRM is the database's name for DEF's FIXED.
    $instance setPlacementStatus FIRM
}
