legs 3
leg_weights {1 2 4}
mux_width 4
slices 8
skinv_hi {p_width 9.96 p_length 1 p_fingers 8 n_width 2 n_length 2 n_fingers 4}
