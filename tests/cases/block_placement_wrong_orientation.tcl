set slice_placement {
    {{slice[1].data_select} shd_mux2 9 1 R0}
}
