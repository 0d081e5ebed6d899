# KIT LAYERS
layer prBoundary  189 4
layer Activ       1 0
layer GatPoly     5 0
layer Cont        6 0
layer Metal1      8 0
layer Metal1.pin  8 2
layer Metal1.text 8 25
layer Metal2      10 0
layer Metal2.pin  10 2
layer pSD         14 0
layer NWell       31 0

# CLEAN LEAF
# Two sites wide and drawn as Magic writes shd_endcap, with one Metal2 strap on
# track 1 added so that the track rule has a shape to hold.
leaf case_endcap {
    {prBoundary 0 0 0.96 3.78}
    {NWell -0.24 1.75 1.20 4.17}
    {pSD -0.07 1.76 1.03 3.60}
    {pSD -0.07 -0.18 1.03 0.18}
    {Activ 0 -0.15 0.96 0.15}
    {Activ 0 3.63 0.96 3.93}
    {Cont 0.16 -0.08 0.32 0.08}
    {Cont 0.64 -0.08 0.80 0.08}
    {Cont 0.16 3.70 0.32 3.86}
    {Cont 0.64 3.70 0.80 3.86}
    {Metal1 0 -0.22 0.96 0.22}
    {Metal1 0 3.56 0.96 4.00}
    {Metal1.pin 0 -0.22 0.96 0.22}
    {Metal1.pin 0 3.56 0.96 4.00}
    {Metal1.text text VSS 0.48 0}
    {Metal1.text text VDD 0.48 3.78}
    {Metal2 0.62 0.60 0.82 3.20}
}

# CLEAN VARIANTS
clean as_drawn {}

clean vss_rail_two_boxes {
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0 -0.22 0.40 0.22}
    add {Metal1 0.40 -0.22 0.96 0.22}
}

clean vss_rail_two_boxes_reversed {
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0.30 -0.22 0.96 0.22}
    add {Metal1 0 -0.22 0.50 0.22}
}

clean vdd_rail_split_at_centre {
    replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.78 0.96 4.00}
    add {Metal1 0 3.56 0.96 3.78}
}

clean metal1_strap_on_rail {
    add {Metal1 0.20 0.22 0.40 1.00}
    add {Metal1 0.50 2.80 0.70 3.56}
}

clean magic_psd_inside_boxes {
    add {pSD 0 -0.15 0.96 0.15}
    add {pSD 0.10 1.90 0.80 3.40}
}

clean nwell_as_polygon {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell polygon -0.24 1.75 1.20 1.75 1.20 4.17 0.48 4.17 -0.24 4.17}
}

clean nwell_in_two_pieces {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell polygon -0.24 1.75 1.20 1.75 1.20 3.00 0.48 3.00 0.48 4.17 -0.24 4.17}
    add {NWell 0.40 2.90 1.20 4.17}
}

clean metal2_at_track_edges {
    replace {Metal2 0.62 0.60 0.82 3.20} {Metal2 0.14 0.60 0.34 3.20}
    add {Metal2 0.62 1.00 0.82 2.00}
    add {Metal2.pin 0.62 1.00 0.82 2.00}
}

clean metal2_path_on_track {
    replace {Metal2 0.62 0.60 0.82 3.20} {Metal2 path 0.20 0.72 0.60 0.72 3.20}
}

clean poly_is_not_checked {
    add {GatPoly 0.40 0.50 0.53 3.30}
}

clean database_unit_5nm {
    units 5e-9
}

clean database_unit_half_nm {
    units 5e-10
}

# JUST PAST EACH LIMIT
violation vss_rail_5nm_narrow {
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0 -0.22 0.96 0.215}
} {
    {VSS rail spans y -0.220..0.215, template -0.220..0.220}
}

violation vss_rail_5nm_wide {
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0 -0.225 0.96 0.22}
} {
    {VSS rail spans y -0.225..0.220, template -0.220..0.220}
}

violation vdd_rail_5nm_narrow {
    replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.565 0.96 4.00}
} {
    {VDD rail spans y 3.565..4.000, template 3.560..4.000}
}

violation vdd_rail_5nm_wide {
    replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.56 0.96 4.005}
} {
    {VDD rail spans y 3.560..4.005, template 3.560..4.000}
}

violation vss_rail_5nm_short {
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0 -0.22 0.955 0.22}
} {
    {VSS rail does not span x 0.000..0.960 at y 0.000}
}

violation vdd_rail_5nm_gap {
    replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.56 0.40 4.00}
    add {Metal1 0.405 3.56 0.96 4.00}
} {
    {VDD rail does not span x 0.000..0.960 at y 3.780}
}

violation nwell_bottom_5nm_low {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell -0.24 1.745 1.20 4.17}
} {
    {NWell at x -0.240..1.200 y 1.745..4.170 lies outside the template}
}

violation nwell_bottom_5nm_high {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell -0.24 1.755 1.20 4.17}
} {
    {NWell leaves x -0.240..1.200 y 1.750..1.755 of its template box uncovered}
}

violation nwell_side_5nm_short {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell -0.24 1.75 1.195 4.17}
} {
    {NWell leaves x 1.195..1.200 y 1.750..4.170 of its template box uncovered}
}

violation nwell_side_5nm_long {
    replace {NWell -0.24 1.75 1.20 4.17} {NWell -0.245 1.75 1.20 4.17}
} {
    {NWell at x -0.245..1.200 y 1.750..4.170 lies outside the template}
}

violation nwell_stray_piece {
    add {NWell 0.20 0.60 0.60 1.00}
} {
    {NWell at x 0.200..0.600 y 0.600..1.000 lies outside the template}
}

violation psd_upper_edge_5nm_high {
    replace {pSD -0.07 1.76 1.03 3.60} {pSD -0.07 1.76 1.03 3.605}
} {
    {pSD at x -0.070..1.030 y 1.760..3.605 lies outside the template}
}

violation psd_upper_edge_5nm_low {
    replace {pSD -0.07 1.76 1.03 3.60} {pSD -0.07 1.76 1.03 3.595}
} {
    {pSD leaves x -0.070..1.030 y 3.595..3.600 of its template box uncovered}
}

violation psd_lower_edge_5nm_low {
    replace {pSD -0.07 -0.18 1.03 0.18} {pSD -0.07 -0.185 1.03 0.18}
} {
    {pSD at x -0.070..1.030 y -0.185..0.180 lies outside the template}
}

violation psd_lower_edge_5nm_high {
    replace {pSD -0.07 -0.18 1.03 0.18} {pSD -0.07 -0.18 1.03 0.175}
} {
    {pSD leaves x -0.070..1.030 y 0.175..0.180 of its template box uncovered}
}

violation psd_side_5nm_short {
    replace {pSD -0.07 1.76 1.03 3.60} {pSD -0.065 1.76 1.03 3.60}
} {
    {pSD leaves x -0.070..-0.065 y 1.760..3.600 of its template box uncovered}
}

violation ptap_cont_missing {
    remove {Cont 0.64 -0.08 0.80 0.08}
} {
    {ptap Cont missing at x 0.720 y 0.000}
}

violation ntap_cont_missing {
    remove {Cont 0.16 3.70 0.32 3.86}
} {
    {ntap Cont missing at x 0.240 y 3.780}
}

violation ptap_cont_5nm_off_centre {
    replace {Cont 0.64 -0.08 0.80 0.08} {Cont 0.645 -0.08 0.805 0.08}
} {
    {ptap Cont missing at x 0.720 y 0.000}
}

violation ntap_cont_5nm_large {
    replace {Cont 0.16 3.70 0.32 3.86} {Cont 0.155 3.695 0.32 3.86}
} {
    {ntap Cont missing at x 0.240 y 3.780}
}

violation ptap_strip_5nm_narrow {
    replace {Activ 0 -0.15 0.96 0.15} {Activ 0 -0.15 0.96 0.145}
} {
    {ptap strip spans y -0.150..0.145, template -0.150..0.150}
}

violation ntap_strip_5nm_short {
    replace {Activ 0 3.63 0.96 3.93} {Activ 0.005 3.63 0.96 3.93}
} {
    {ntap strip does not span x 0.000..0.960 at y 3.780}
}

# Every full-width shape follows the boundary, so only the width is wrong.
violation width_5nm_past_two_sites {
    replace {prBoundary 0 0 0.96 3.78} {prBoundary 0 0 0.965 3.78}
    replace {NWell -0.24 1.75 1.20 4.17} {NWell -0.24 1.75 1.205 4.17}
    replace {pSD -0.07 1.76 1.03 3.60} {pSD -0.07 1.76 1.035 3.60}
    replace {pSD -0.07 -0.18 1.03 0.18} {pSD -0.07 -0.18 1.035 0.18}
    replace {Activ 0 -0.15 0.96 0.15} {Activ 0 -0.15 0.965 0.15}
    replace {Activ 0 3.63 0.96 3.93} {Activ 0 3.63 0.965 3.93}
    replace {Metal1 0 -0.22 0.96 0.22} {Metal1 0 -0.22 0.965 0.22}
    replace {Metal1 0 3.56 0.96 4.00} {Metal1 0 3.56 0.965 4.00}
} {
    {width 0.965 is not a whole number of 0.480 sites}
}

violation metal2_5nm_right_of_track {
    replace {Metal2 0.62 0.60 0.82 3.20} {Metal2 0.625 0.60 0.825 3.20}
} {
    {Metal2 at x 0.625..0.825 y 0.600..3.200 is off every track}
}

violation metal2_5nm_left_of_track {
    replace {Metal2 0.62 0.60 0.82 3.20} {Metal2 0.615 0.60 0.815 3.20}
} {
    {Metal2 at x 0.615..0.815 y 0.600..3.200 is off every track}
}

violation metal2_pin_5nm_off_track {
    add {Metal2.pin 0.135 1.00 0.335 2.00}
} {
    {Metal2 at x 0.135..0.335 y 1.000..2.000 is off every track}
}

violation metal2_track_outside_cell {
    add {Metal2 1.10 0.60 1.30 3.20}
} {
    {Metal2 at x 1.100..1.300 y 0.600..3.200 is off every track}
}

violation height_5nm_short {
    replace {prBoundary 0 0 0.96 3.78} {prBoundary 0 0 0.96 3.775}
} {
    {height 3.775, template 3.780}
}

violation height_5nm_tall {
    replace {prBoundary 0 0 0.96 3.78} {prBoundary 0 0 0.96 3.785}
} {
    {height 3.785, template 3.780}
}

violation boundary_missing {
    remove {prBoundary 0 0 0.96 3.78}
} {
    {no cell boundary on GDS layer 189/4}
}

violation boundary_off_origin {
    replace {prBoundary 0 0 0.96 3.78} {prBoundary 0.005 0 0.965 3.78}
} {
    {cell boundary starts at (0.005, 0.000), not at the origin}
}

violation metal2_diagonal_edge {
    replace {Metal2 0.62 0.60 0.82 3.20} {Metal2 polygon 0.62 0.60 0.82 0.60 0.82 3.20 0.62 3.00}
} {
    {Metal2 shape at (0.620, 0.600) cannot be checked: non-Manhattan edge*}
}

# UNREADABLE INPUTS
# Byte edits apply to the written file. Byte 0 starts the HEADER record:
# two bytes of length, one of record type, one of data type.
broken truncated_inside_record {cut 10} {*truncated*}

broken truncated_inside_header {keep 2} {*truncated*}

broken endlib_missing {cut 4} {*without ENDLIB}

broken record_length_odd {poke 0 {0 5}} {*bad record length 5 at byte 0}

broken record_length_below_header {poke 0 {0 2}} {*bad record length 2 at byte 0}

broken record_type_unknown {poke 2 {0x7F}} {*unknown record type 0x7F at byte 0}

broken record_data_type_wrong {poke 3 {3}} {*record HEADER at byte 0 carries data type 3, expected 2}

broken data_after_endlib {append {0 4 4 0}} {*data after ENDLIB*}

broken sref_in_leaf {place case_child} {*places another cell (SREF at byte*), and a leaf must be flat}

broken no_cell {empty} {*no top cell}

broken two_cells {second_cell case_other} {*2 cells (case_endcap, case_other), a leaf holds one}

broken file_missing {missing} {couldn't open *}
