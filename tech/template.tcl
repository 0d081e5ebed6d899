# The NWell, pSD and tap figures, in micrometres, are those of the kit's own row,
# read from its cells, because a cell that differs there fails abutment with kit
# cells (pSD.b). An rppd takes pSD Rppd.b around its poly, beyond the rows.
set template [dict create \
    site_width      0.48 \
    height          3.78 \
    slice_pitch     3.78 \
    grid            0.005 \
    rail_width      0.44 \
    vss_y           0.0 \
    vdd_y           3.78 \
    nwell           {y0 1.75 y1 4.17 overhang 0.24} \
    psd_upper       {y0 1.76 y1 3.60 overhang 0.07} \
    psd_lower       {y0 -0.18 y1 0.18 overhang 0.07} \
    ptap            {y0 -0.15 y1 0.15} \
    ntap            {y0 3.63 y1 3.93} \
    tap_cont        {size 0.16 pitch 0.48 offset 0.24} \
    metal2_track    {pitch 0.48 offset 0.24 width 0.20} \
    rppd_psd        {enclosure 0.18} \
    pin_layer       metal1 \
    bus_pin_layer   metal2 \
]

# METAL2 BUS TRACKS
# Track k lies at x = 0.24 + 0.48 k from the left edge of the slice. The slice is
# shd_mux4, three shd_mux2 and shd_tbuf3 from left to right, and the select cells put
# their code and select pins on these tracks. The offsets reserve 24 sites for
# shd_mux4 and 12 for each shd_mux2, the area goals of those cells.
#
# The shd_mux2 in slot i takes NG[i] on A0 and PG[i] on A1, each a Metal2 pin that
# crosses the whole cell, so its enable is EN[i] = A ? PG[i] : NG[i]. Its S takes
# the slice's data bit A, the output of shd_mux4, on Metal1 like A of shd_tbuf3, and
# its X drives EN[i] of shd_tbuf3. The router joins those three nets in the slice.
dict set template slice_plan {
    shd_mux4   {offset 0  sites 24}
    shd_mux2_0 {offset 24 sites 12}
    shd_mux2_1 {offset 36 sites 12}
    shd_mux2_2 {offset 48 sites 12}
    shd_tbuf3  {offset 60}
}
dict set template bus_tracks {
    S[0]  5
    S[1]  9
    NG[0] 27
    PG[0] 29
    NG[1] 39
    PG[1] 41
    NG[2] 51
    PG[2] 53
}
