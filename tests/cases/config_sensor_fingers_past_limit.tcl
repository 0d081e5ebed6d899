legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
skinv_hi {p_width 9 p_length 1 p_fingers 8 n_width 2 n_length 2 n_fingers 4}
skinv_lo {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 4}
psens_f {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 30.6 sink_fingers 1}
psens_s {diode_width 9.75 diode_length 1 diode_fingers 65 sink rst sink_width 1.1 sink_length 8 sink_fingers 1}
