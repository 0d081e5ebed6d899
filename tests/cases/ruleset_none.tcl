namespace eval sg13g2 {
    set other [dict create]
    dict set other poly_surround 0.07
}
