namespace eval rules {
    variable table {}
    variable derived {}
    variable ruleset {}

    # The rule table leaves out the Metal2 endcap over Via1. Its value is the one that
    # the kit's full deck, sg13g2_maximal.drc, checks as M2.c1.
    variable beyond_table {M2_c1 0.05}
}

# KIT RULES
# Values the kit's Magic start-up keeps in sg13g2::ruleset are read from there. The
# others come from the kit's KLayout rule table, which holds every rule of the
# design manual under its own name, such as Cnt_b for Cnt.b.
proc rules::table_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's rule table cannot be read"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
        sg13g2_tech_default.json]
}

proc rules::load_table {{path {}}} {
    variable table
    package require json
    if {$path eq {}} {
        set path [table_path]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} parsed] || ![dict exists $parsed drc_rules]} {
        error "$path is not the kit's rule table: no drc_rules"
    }
    set table [dict get $parsed drc_rules]
}

proc rules::nm {value name} {
    if {![string is double -strict $value]} {
        error "rule $name has no length: '$value'"
    }
    return [expr {round($value * 1000.0)}]
}

# A Magic ruleset name, such as contact_size, in integer nanometres.
proc rules::kit {name} {
    set ruleset [kit_ruleset]
    if {![dict exists $ruleset $name]} {
        error "sg13g2::ruleset has no rule $name"
    }
    return [nm [dict get $ruleset $name] $name]
}

# MAGIC RULESET OUTSIDE MAGIC
# Inside Magic the kit's start-up has loaded sg13g2::ruleset. bin/shard checks the
# drawn sizes in tclsh before Magic starts, so there the block of the kit's Magic
# script that sets the ruleset is run alone in a safe interpreter. The rest of
# that script needs Magic and is never run.
proc rules::kit_ruleset {} {
    variable ruleset
    if {[info exists ::sg13g2::ruleset]} {
        return $::sg13g2::ruleset
    }
    if {$ruleset eq {}} {
        set ruleset [read_ruleset [ruleset_path]]
    }
    return $ruleset
}

proc rules::ruleset_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's Magic ruleset cannot be read"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tcl]
}

proc rules::read_ruleset {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Whole commands, each gathered until Tcl reads it as complete.
    set command {}
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[regexp {^\s*namespace\s+eval\s+sg13g2\s} $command] && [regexp {\mset\s+ruleset\M} $command]} {
            set interpreter [interp create -safe]
            try {
                $interpreter eval $command
                set ruleset [$interpreter eval {set sg13g2::ruleset}]
            } on error {message} {
                error "$path: the sg13g2 ruleset block does not run alone: $message"
            } finally {
                interp delete $interpreter
            }
            if {![string is list $ruleset] || [llength $ruleset] % 2 || [llength $ruleset] == 0} {
                error "$path: the sg13g2 ruleset is not a dict of rules"
            }
            return $ruleset
        }
        set command {}
    }
    error "$path has no block that sets sg13g2::ruleset"
}

# A rule of the design manual by its written name, such as Cnt.b, in integer nanometres.
proc rules::rule {name} {
    return [nm [table_value $name] $name]
}

# An area rule, such as M1.d, in square nanometres.
proc rules::area {name} {
    set value [table_value $name]
    if {![string is double -strict $value]} {
        error "rule $name has no area: '$value'"
    }
    return [expr {round($value * 1e6)}]
}

proc rules::table_value {name} {
    variable table
    variable beyond_table
    if {$table eq {}} {
        load_table
    }
    set key [string map {. _} $name]
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    if {[dict exists $beyond_table $key]} {
        return [dict get $beyond_table $key]
    }
    error "the kit's rule table has no rule $name"
}

# DERIVED SPACINGS
# Centre-to-edge and centre-to-centre distances that the row cells draw with, each
# made from the kit rules it meets. The gate length comes from gen/sizes.tcl.
proc rules::derive {length} {
    variable derived
    set contact [kit contact_size]
    set via1 [rule V1.a]

    # GATES AND CONTACTS
    dict set derived gate_half [expr {$length / 2}]
    dict set derived gate_extension [kit gate_extension]                               ;# Gat.c
    dict set derived gate_to_contact [expr {$length / 2 + [kit gate_to_diffcont]}]     ;# Cnt.f
    dict set derived contact [kit contact_size]                                        ;# Cnt.a
    dict set derived contact_pitch [expr {$contact + [rule Cnt.b]}]                    ;# Cnt.b
    dict set derived diffusion_past_contact [expr {$contact / 2 + [kit diff_surround]}] ;# Cnt.c
    dict set derived poly_past_contact [expr {$contact / 2 + [kit poly_surround]}]     ;# Cnt.d
    dict set derived metal_past_contact [expr {$contact / 2 + [kit metal_surround]}]   ;# M1.c1
    dict set derived metal_half_width [expr {[rule M1.a] / 2}]                        ;# M1.a

    # DIFFUSION BREAK
    # Two contacts on either side of a gap in the diffusion.
    dict set derived diffusion_break [expr {2 * [dict get $derived diffusion_past_contact] \
        + [kit diff_spacing]}]                                                         ;# Act.b

    # Where two widths of diffusion meet at a shared contact, the step sits on the
    # contact's edge. The wider side keeps its gate_to_contact beyond its gate (Act.c)
    # and the step stays clear of the other gate (Gat.d).
    dict set derived diffusion_step [expr {$contact / 2}]

    # VIA1 AND METAL2
    # Magic draws via1 at its own via_size and writes a V1.a cut inside it, so the
    # landings are taken from the written cut.
    dict set derived via [kit via_size]
    dict set derived via_landing_side [expr {$via1 / 2 + [rule V1.c]}]                ;# V1.c
    dict set derived via_landing_end [expr {$via1 / 2 + [rule V1.c1]}]                ;# V1.c1
    dict set derived strap_past_via [expr {$via1 / 2 + [rule M2.c1]}]                 ;# M2.c1

    # A landing on a via alone is widened in 10 nm steps until it holds M1.d.
    set height [expr {2 * [dict get $derived via_landing_end]}]
    set width [expr {int(ceil(double([area M1.d]) / $height / 10.0)) * 10}]
    dict set derived lone_landing_half_width [expr {$width / 2}]                       ;# M1.d
    dict set derived lone_landing_half_height [dict get $derived via_landing_end]

    # A via on a local track beside a poly contact on the same track.
    dict set derived via_to_poly_contact [expr {[dict get $derived via_landing_end] \
        + [kit metal_spacing] + [dict get $derived metal_past_contact]}]               ;# M1.b
    dict set derived metal_spacing [kit metal_spacing]                                 ;# M1.b
    dict set derived diffusion_spacing [kit diff_spacing]                              ;# Act.b
    return $derived
}

proc rules::get {name} {
    variable derived
    if {![dict exists $derived $name]} {
        error "no derived spacing $name; rules::derive runs first"
    }
    return [dict get $derived $name]
}
