legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
psens_s {diode_width 10 diode_length 1 diode_fingers 8 sink rst sink_width 640.32 sink_length 8 sink_fingers 64}
