set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen sim.tcl]

namespace eval select_vs_kit {
    # Each select cell of the deck, the kit's cell it is held against, and the
    # arcs of both, named by input and edge.
    variable pairs {
        shd_mux2 {
            kit sg13g2_mux2_1
            arcs {a0_rise a0_fall a1_rise a1_fall s_fall_x_fall s_rise_x_rise s_fall_x_rise s_rise_x_fall}
        }
    }

    # Each quantity's prefix and unit in the deck's figure names.
    variable quantities {delay ps energy fj}

    # The select rows take the worst over these cells. Until the deck holds all
    # of them, the rows' figures are not printed and the rows stay open.
    variable covered {shd_mux2 shd_mux4 shd_tinv}
}

proc select_vs_kit::fail {message} {
    return -code error -level 2 -errorcode {SHARD SELECT_VS_KIT} $message
}

# READING
# Returns a dict of cells, each a dict of quantities, each a dict of arcs.
proc select_vs_kit::reading {text {source output}} {
    variable pairs
    variable quantities

    if {[catch {sim::post_figures $text $source} figures]} {
        fail [regsub {^sim: } $figures {}]
    }

    set readings {}
    dict for {cell pair} $pairs {
        foreach name [list $cell [dict get $pair kit]] {
            foreach {quantity unit} $quantities {
                foreach arc [dict get $pair arcs] {
                    set figure ${quantity}_${name}_${arc}_$unit
                    if {![dict exists $figures $figure]} {
                        fail "no figure $figure in $source"
                    }
                    set value [dict get $figures $figure]
                    if {$value <= 0} {
                        fail "$figure is $value in $source, so the edge or the charge went the wrong way"
                    }
                    dict set readings $name $quantity $arc $value
                }
            }
        }
    }
    return $readings
}

# RATIOS
# Each arc's figure of a cell over the kit cell's, and the greatest of them with
# its arc. The first arc in the pair's order wins a tie.
proc select_vs_kit::worst {readings cell quantity} {
    variable pairs
    set kit [dict get $pairs $cell kit]
    set worst {}
    set where {}
    foreach arc [dict get $pairs $cell arcs] {
        set ratio [expr {double([dict get $readings $cell $quantity $arc]) \
            / [dict get $readings $kit $quantity $arc]}]
        if {$where eq {} || $ratio > $worst} {
            set worst $ratio
            set where $arc
        }
    }
    return [list $worst $where]
}

# Each pair's worst ratios, and the rows' worst over every pair once the pairs
# hold every covered cell.
proc select_vs_kit::report {readings} {
    variable pairs
    variable covered
    set lines {}
    set greatest {delay {} energy {}}
    dict for {cell pair} $pairs {
        set kit [dict get $pair kit]
        foreach quantity {delay energy} {
            lassign [worst $readings $cell $quantity] ratio arc
            set unit [dict get {delay ps energy fJ} $quantity]
            lappend lines [format "%s_%s_ratio = %.4f" $cell $quantity $ratio]
            lappend lines [format "  at %s, %s against %s %s of %s" $arc \
                [dict get $readings $cell $quantity $arc] [dict get $readings $kit $quantity $arc] $unit $kit]
            if {[dict get $greatest $quantity] eq {} || $ratio > [dict get $greatest $quantity]} {
                dict set greatest $quantity $ratio
            }
        }
    }
    set absent {}
    foreach cell $covered {
        if {![dict exists $pairs $cell]} {
            lappend absent $cell
        }
    }
    if {[llength $absent] > 0} {
        lappend lines "the worst ratios of the select rows wait for [join $absent { and }], which the deck does not hold yet"
        return $lines
    }
    lappend lines [format "worst_delay_ratio = %.4f" [dict get $greatest delay]]
    lappend lines [format "worst_energy_ratio = %.4f" [dict get $greatest energy]]
    return $lines
}

# RUN
# Under signoff the deck's output is run.log in SIGNOFF_DIR. A path given reads
# another output.
proc select_vs_kit::main {arguments} {
    set path [sim::post_log select_vs_kit $arguments]
    if {[catch {report [reading [sim::read_log $path] $path]} lines]} {
        puts stderr "select_vs_kit: [regsub {^sim: } $lines {}]"
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    select_vs_kit::main $::argv
}
