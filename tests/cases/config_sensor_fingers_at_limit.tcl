legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
skinv_hi {p_width 9.6 p_length 1 p_fingers 64 n_width 2 n_length 2 n_fingers 4}
skinv_lo {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 4}
psens_f {diode_width 9.6 diode_length 0.3 diode_fingers 64 sink rppd sink_width 10 sink_length 10 sink_fingers 1}
psens_s {diode_width 10 diode_length 1 diode_fingers 8 sink rst sink_width 640 sink_length 8 sink_fingers 64}
nsens_f {diode_width 10 diode_length 1 diode_fingers 8 sink rst sink_width 1.1 sink_length 8 sink_fingers 1}
nsens_s {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink mixed sink_width 0.5 sink_length 0.5 sink_fingers 1 mos_width 9.6 mos_length 4 mos_fingers 64}
