legs 3
leg_weights {1 1 1}
mux_width 4
slices 8
