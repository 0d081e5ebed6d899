namespace eval sg13g2 {
    set ruleset [dict create]
    dict set ruleset contact_size [magic::tech lambda]
}
