legs        3
leg_weights {1 2 4}
slices      8
