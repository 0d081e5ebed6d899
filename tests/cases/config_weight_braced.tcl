legs 2
leg_weights {{1 2} 4}
mux_width 4
slices 8
