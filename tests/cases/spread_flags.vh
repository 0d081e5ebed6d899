// Flag senses for the spread tests, those of the shared format.
`define SHD_PF_ASSERTED 1'b0
`define SHD_PS_ASSERTED 1'b1
`define SHD_NF_ASSERTED 1'b0
`define SHD_NS_ASSERTED 1'b1
