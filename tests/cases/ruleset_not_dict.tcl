namespace eval sg13g2 {
    set ruleset {contact_size 0.16 via_size}
}
