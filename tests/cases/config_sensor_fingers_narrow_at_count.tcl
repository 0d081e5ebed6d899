legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
psens_f {diode_width 9.59 diode_length 0.3 diode_fingers 64 sink rppd sink_width 0.5 sink_length 30.6 sink_fingers 1}
