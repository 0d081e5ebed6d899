legs 3
leg_weights {5 5 5}
mux_width 4
slices 8
