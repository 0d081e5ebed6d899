legs        3
# weights of legs 0, 1 and 2
leg_weights {1 2 4}

  mux_width 4
slices      8
