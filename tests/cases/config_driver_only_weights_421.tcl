# Heaviest leg first.
legs        3
leg_weights {4 2 1}
mux_width   4
slices      8
