legs 2
leg_weights {1 3}
mux_width 4
slices 8
