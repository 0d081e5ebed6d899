legs 3
leg_weights {1 0 4}
mux_width 4
slices 8
