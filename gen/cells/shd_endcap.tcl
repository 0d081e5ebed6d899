namespace eval shd_endcap {}

proc shd_endcap::devices {config} {
    return {}
}

# DRAW
# Two sites of rails, taps and wells close a row.
proc shd_endcap::draw {config} {
    set width [expr {2 * [row::t site_width]}]
    row::frame $width
    row::rail_pins $width
    return $width
}
