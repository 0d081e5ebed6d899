# One leg of weight 1.
legs        1
leg_weights {1}
mux_width   4
slices      8
