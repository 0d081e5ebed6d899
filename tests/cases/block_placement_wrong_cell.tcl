set slice_placement {
    {{slice[0].driver} shd_mux2 62 0 R0}
}
