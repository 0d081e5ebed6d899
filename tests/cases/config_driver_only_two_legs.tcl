# Two legs of weights 1 and 3, with the library's sensor.
legs        2
leg_weights {1 3}
mux_width   4
slices      8
