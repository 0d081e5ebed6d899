legs        3
leg_weights {1 2 4}
mux_width   4
slices      8

# CORNER SENSOR
# Second-round candidate N: candidate G with mixed sinks in the PMOS sensors, an
# NMOS on RST of 0.3 by 4 um beside a longer rppd.
skinv_hi    {p_width 9 p_length 1 p_fingers 6 n_width 2 n_length 2 n_fingers 1}
skinv_lo    {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 2}
psens_f     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink mixed sink_width 0.5 sink_length 48.9 sink_fingers 1 mos_width 0.3 mos_length 4 mos_fingers 1}
psens_s     {diode_width 4.8 diode_length 0.3 diode_fingers 32 sink mixed sink_width 0.5 sink_length 60.8 sink_fingers 1 mos_width 0.3 mos_length 4 mos_fingers 1}
nsens_f     {diode_width 2.4 diode_length 0.15 diode_fingers 16 sink rppd sink_width 0.5 sink_length 41.6 sink_fingers 1}
nsens_s     {diode_width 2.4 diode_length 0.5 diode_fingers 16 sink rppd sink_width 0.5 sink_length 49 sink_fingers 1}
