# Two data inputs per bit over a 16-bit bus.
legs        3
leg_weights {1 2 4}
mux_width   2
slices      16
