legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
psens_s {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 10.005 sink_length 20 sink_fingers 1}
