set slice_placement {
    {{slice[2].data_select} shd_mux2 5 2 R0}
}
