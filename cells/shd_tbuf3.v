// Segmented driver of three legs: Z follows A while any EN bit is high and floats otherwise.
`timescale 1ns/1ps

module shd_tbuf3 (A, EN, Z, VDD, VSS);
    input A;
    input [2:0] EN;
    output Z;
    inout VDD;
    inout VSS;

    assign Z = (|EN) ? A : 1'bz;
endmodule
