# Default SHARD build with the grown leg: three legs of weights 1, 2 and 4, four data inputs per bit.
legs         3
leg_weights  {1 2 4}
mux_width    4
slices       8
leg_topology grown

# CORNER SENSOR
# The sensor comes from the library's sensor file, named in gen/sizes.tcl.
