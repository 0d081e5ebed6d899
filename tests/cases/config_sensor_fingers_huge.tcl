legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
nsens_s {diode_width 15000 diode_length 0.5 diode_fingers 100000 sink rppd sink_width 0.5 sink_length 49 sink_fingers 1}
