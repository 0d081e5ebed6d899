legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
psens_f {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rst sink_width 1 sink_length 1 sink_fingers 1}
