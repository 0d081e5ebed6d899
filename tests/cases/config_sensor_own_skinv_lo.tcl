legs        3
leg_weights {1 2 4}
mux_width   4
slices      8
skinv_lo    {p_width 0.6 p_length 0.4 p_fingers 2 n_width 1.5 n_length 0.4 n_fingers 1}
