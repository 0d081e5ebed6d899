// Row end cap, with supply ports and no function.
`timescale 1ns/1ps

module shd_endcap (VDD, VSS);
    inout VDD;
    inout VSS;
endmodule
