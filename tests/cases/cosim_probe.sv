// -----------------------------------------------------------------------------
// cosim_probe.sv  Bit-order probe with the controller's vector widths
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module cosim_probe (
    input  wire [8:0]  din,
    output wire [22:0] dout
);

    assign dout = {1'b1, 13'd0, din};

endmodule
