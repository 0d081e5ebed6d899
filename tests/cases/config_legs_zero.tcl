legs 0
leg_weights {}
mux_width 4
slices 8
