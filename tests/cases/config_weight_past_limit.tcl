legs 3
leg_weights {1 2 6}
mux_width 4
slices 8
