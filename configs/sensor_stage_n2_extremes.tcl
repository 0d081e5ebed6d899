legs        3
leg_weights {1 2 4}
mux_width   4
slices      8

# CORNER SENSOR
# Second-round candidate O: candidate G with the PMOS sensors' thresholds midway
# between tt and ff or ss over the three temperatures, so that they read sf and fs
# as a typical PMOS, whose code the table gives them anyway.
# The inverters' fingers were raised so that each finger fits its half of the row.
skinv_hi    {p_width 9 p_length 1 p_fingers 8 n_width 2 n_length 2 n_fingers 4}
skinv_lo    {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 4}
psens_f     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 30.6 sink_fingers 1}
psens_s     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 46.7 sink_fingers 1}
nsens_f     {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink rppd sink_width 0.5 sink_length 41.6 sink_fingers 1}
nsens_s     {diode_width 2.4 diode_length 0.5 diode_fingers 16 sink rppd sink_width 0.5 sink_length 49 sink_fingers 1}
