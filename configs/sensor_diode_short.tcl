legs        3
leg_weights {1 2 4}
mux_width   4
slices      8

# CORNER SENSOR
# Study candidate B: one diode of another length than the first stage's, 0.35 um, over an NMOS sink on RST.
skinv_hi    {p_width 9 p_length 1 p_fingers 6 n_width 1 n_length 1 n_fingers 1}
skinv_lo    {p_width 0.5 p_length 0.5 p_fingers 1 n_width 2 n_length 0.5 n_fingers 2}
psens_f     {diode_width 10 diode_length 0.35 diode_fingers 8 sink rst sink_width 1.3 sink_length 4 sink_fingers 1}
psens_s     {diode_width 10 diode_length 0.35 diode_fingers 8 sink rst sink_width 1.3 sink_length 4 sink_fingers 1}
nsens_f     {diode_width 10 diode_length 0.35 diode_fingers 8 sink rst sink_width 3.2 sink_length 4 sink_fingers 3}
nsens_s     {diode_width 10 diode_length 0.35 diode_fingers 8 sink rst sink_width 2.53 sink_length 4 sink_fingers 2}
