// Unit driver leg: Z follows A while EN is high and floats otherwise.
`timescale 1ns/1ps

module shd_tbuf_leg (A, EN, Z, VDD, VSS);
    input A;
    input EN;
    output Z;
    inout VDD;
    inout VSS;

    assign Z = EN ? A : 1'bz;
endmodule
