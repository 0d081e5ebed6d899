# The drawing script and the schematic writer both read these widths, in micrometres.
namespace eval sizes {
    variable length 0.13

    # OUTPUT STAGE
    # One NMOS finger and two PMOS fingers per unit of weight. Two 0.75 um fingers
    # match the rise and fall slews of one 0.74 um NMOS at tt and 27 C.
    variable out_n_finger 0.74
    variable out_p_finger 0.75
    variable out_p_per_unit 2

    # PREDRIVER
    # Widths grow with the weight until a device fills its half of the row, which
    # caps the NMOS at 0.74 um and the PMOS at 0.75 um.
    variable unit_widths {
        nand_n 0.37
        nand_p 0.38
        nor_n  0.30
        nor_p  0.38
    }
    variable max_n 0.74
    variable max_p 0.75

    variable inv_n 0.42
    variable inv_p 0.55

    # The capped predriver must switch its leg's output gates in under a fifth of the
    # unit leg's output slew. A weight-5 leg does so at every signed-off corner and a
    # weight-6 leg misses at the fast corner ("Segmented driver", Heaviest leg), so
    # the parameter file refuses heavier legs.
    variable max_weight 5

    # GROWN PREDRIVER
    # The grown leg keeps the unit widths above at every weight, times the weight,
    # so that its predriver edges stay near the unit leg's. Each gate takes the
    # fewest fingers whose equal widths fit the row, and a count that would leave a
    # finger off the layout grid takes one more. A PMOS finger may take the
    # 0.765 um that the pads on T3 leave (Gat.d), which gives one finger up to
    # weight 2 and two at weight 4. The NMOS stops at the output finger's 0.74 um,
    # and the PMOS needs at least as many fingers at every weight.
    variable grown {
        max_n 0.74
        max_p 0.765
    }

    # STACKED LEG
    # Each device of a two-high stack is twice the split leg's single device, so a
    # unit of weight has 1.48 um of NMOS and 3.0 um of PMOS in each position, in
    # two NMOS and four PMOS fingers of the split leg's widths. In
    # bench/leg_study.tcl the unit leg's worse slew at 0.25 pF then comes within
    # 1 % of the split leg's at tt and 6 % under it at ss. The gate pads beside
    # the rows would take fingers of up to 0.765 um.
    # The A inverter drives the inner gates, 4.48 um per unit, and the EN inverter
    # the outer PMOS gates, 3.0 um per unit. Each has one finger per unit of
    # weight, with the PMOS as wide as the row holds, which loads it about four
    # times its own gate. The A inverter's NMOS of 0.55 um speeds the AB fall that
    # starts the rise of Z. In bench/leg_study.tcl at 100 fF, the unit leg's delay
    # times area over sg13g2_ebufn_2 came to 1.05 (tt) and 1.06 (ss) with 0.37 um,
    # 1.02 and 1.05 with 0.55 um, and 1.03 and 1.06 with 0.74 um, where the fall
    # of Z, which this NMOS does not drive, is the slower edge.
    variable stacked {
        n_finger    0.74
        p_finger    0.75
        n_per_unit  2
        p_per_unit  4
        a_n         0.55
        a_p         0.75
        en_n        0.37
        en_p        0.75
    }

    # SELECT
    # Widths of shd_mux2, in micrometres, all at the gate length above. The select
    # inverter makes SB, the stack is the two clocked inverters that share Y, and
    # the output inverter drives X. A wider NMOS lifts the poly contacts between
    # the rows and leaves less room for the PMOS, so an NMOS stack of 0.80 um allows
    # a PMOS of 1.10 um at most. Of the sizes tried against sg13g2_mux2_1
    # ("shd_mux2", Sizes) these left the widest margin to both ratio limits.
    variable mux2 {
        select_n 0.42
        select_p 0.70
        stack_n  0.80
        stack_p  1.10
        output_n 0.74
        output_p 1.10
    }

    # SENSOR
    # Fixed devices around each sensor's node, as width, length and fingers. Only
    # the node device, the sink and the skew inverters come from the parameter file.
    variable sensor_fixed {
        reset_n {0.42 0.13 1}
        reset_p {0.55 0.13 1}
        switch  {4 0.13 4}
        park    {0.3 0.13 1}
        sink_switch {1 0.13 2}
    }

    # An rppd sink keeps the kit's narrowest width (Rppd.a). The longest one
    # folds into a sensor cell of one row, about ten strips of 10 um.
    variable rppd_min_width 0.5
    variable rppd_max_length 100

    # Typical sheet resistance of each resistor body in ohms, from the kit's
    # cornerRES.lib (res_typ), for the value that CDL writes.
    variable sheet_ohms {rppd 260}

    # LIBRARY SENSOR
    # The candidate parameter file, relative to the repository, whose sensor keys
    # a parameter file takes for those it leaves out. Only this line names it.
    variable library_sensor configs/sensor_stage_n2_extremes.tcl
}

proc sizes::predriver {weight} {
    variable unit_widths
    variable max_n
    variable max_p
    set widths {}
    dict for {name width} $unit_widths {
        set cap [expr {[string match *_n $name] ? $max_n : $max_p}]
        set scaled [expr {min($cap, $width * $weight)}]
        dict set widths $name [expr {round($scaled * 100) / 100.0}]
    }
    return $widths
}

# Widths of a grown leg's NAND2 and NOR2 as for sizes::predriver, with the
# fingers of each gate. The NMOS and PMOS of a gate share their gates, so both
# take the count that the one needing more asks for.
proc sizes::grown_predriver {weight} {
    variable unit_widths
    variable grown
    set grid [expr {round([dict get $::template grid] * 1000)}]
    set widths {}
    foreach gate {nand nor} {
        set totals {}
        foreach side {n p} {
            set total [expr {round([dict get $unit_widths ${gate}_$side] * $weight * 1000)}]
            if {$total % $grid} {
                error "grown leg: $gate [string toupper $side]MOS of [expr {$total / 1000.0}] um is off the [expr {$grid / 1000.0}] um grid"
            }
            dict set totals $side $total
        }
        set fingers 1
        while 1 {
            set fits 1
            foreach side {n p} {
                set total [dict get $totals $side]
                set cap [expr {round([dict get $grown max_$side] * 1000)}]
                if {$total % ($fingers * $grid) || $total / $fingers > $cap} {
                    set fits 0
                }
            }
            if {$fits} {
                break
            }
            incr fingers
        }
        foreach side {n p} {
            dict set widths ${gate}_$side [expr {[dict get $totals $side] / 1000.0}]
        }
        dict set widths ${gate}_fingers $fingers
    }
    return $widths
}
