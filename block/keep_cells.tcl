# Repair may resize a cell or swap it for one of equal function, and the two
# skew inverters have equal functions, so our cells are marked do not touch.
# Global connection skips such cells, so their rails are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach instance [[ord::get_db_block] getInsts] {
    if {[string match shd_* [[$instance getMaster] getName]]} {
        $instance setDoNotTouch 1
    }
}
