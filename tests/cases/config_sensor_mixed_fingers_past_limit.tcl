legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
nsens_s {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink mixed sink_width 0.5 sink_length 0.5 sink_fingers 1 mos_width 9.75 mos_length 4 mos_fingers 65}
