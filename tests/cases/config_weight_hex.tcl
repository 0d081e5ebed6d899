legs 3
leg_weights {1 2 0x4}
mux_width 4
slices 8
