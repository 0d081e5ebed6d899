# Second build of CI: two legs of weights 1 and 3, held to drc, lvs and lef.
legs        2
leg_weights {1 3}
mux_width   4
slices      8
