legs        3
leg_weights {1 2 4}
mux_width   4
slices      8

# CORNER SENSOR
# Second-round candidate I: candidate G with its thresholds 2 mV past the absorbed corner.
skinv_hi    {p_width 9 p_length 1 p_fingers 6 n_width 2 n_length 2 n_fingers 1}
skinv_lo    {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 2}
psens_f     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 34.9 sink_fingers 1}
psens_s     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink rppd sink_width 0.5 sink_length 37.5 sink_fingers 1}
nsens_f     {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink rppd sink_width 0.5 sink_length 40.9 sink_fingers 1}
nsens_s     {diode_width 2.4 diode_length 0.5 diode_fingers 16 sink rppd sink_width 0.5 sink_length 48.4 sink_fingers 1}
