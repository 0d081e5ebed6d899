// Two bus slices, the VALID strobe and the PMOS fast sensor, the first routed block.
`default_nettype none

module shd_first_block (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       MEAS_N,
    input  wire       S,
    input  wire [1:0] A0,
    input  wire [1:0] A1,
    input  wire [2:0] PG,
    input  wire [2:0] NG,
    input  wire       STROBE,
    input  wire       OE,
    output wire [1:0] Z,
    output wire       VALID,
    output wire       PFAST
);

    // SLICES
    // Each slice selects its data bit and gives every leg the code of the edge it
    // drives, EN[i] = A ? PG[i] : NG[i]. gen/block.tcl places these instances by name.
    genvar bit_index, leg;
    generate
        for (bit_index = 0; bit_index < 2; bit_index = bit_index + 1) begin : slice
            wire       data;
            wire [2:0] enable;

            shd_mux2 data_select (
                .A0(A0[bit_index]),
                .A1(A1[bit_index]),
                .S(S),
                .X(data)
            );

            for (leg = 0; leg < 3; leg = leg + 1) begin : leg_select
                shd_mux2 select (
                    .A0(NG[leg]),
                    .A1(PG[leg]),
                    .S(data),
                    .X(enable[leg])
                );
            end

            shd_tbuf3 driver (
                .A(data),
                .EN(enable),
                .Z(Z[bit_index])
            );
        end
    endgenerate

    // VALID STROBE
    shd_tbuf_leg strobe (
        .A(STROBE),
        .EN(OE),
        .Z(VALID)
    );

    // CORNER SENSOR
    // MEAS_N low holds RST high and the sensor measures. The skew-high inverter
    // squares up the settling flag, so the flip-flop stores PF inverted and its
    // Q_N gives PF.
    wire measure;
    wire fast;
    wire fast_inverted;

    shd_skinv_lo sensor_reset (
        .A(MEAS_N),
        .ZN(measure)
    );

    shd_psens_f sensor (
        .RST(measure),
        .PF(fast)
    );

    shd_skinv_hi sensor_stage (
        .A(fast),
        .ZN(fast_inverted)
    );

    sg13g2_dfrbp_1 sensor_flag (
        .CLK(CLK),
        .D(fast_inverted),
        .RESET_B(RST_N),
        .Q(),
        .Q_N(PFAST)
    );

endmodule

`default_nettype wire
