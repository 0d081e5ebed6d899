legs 3
leg_weights {1 2 4}
mux_width 4
slices 99999999999999999999999
