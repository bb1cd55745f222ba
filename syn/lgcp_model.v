// -----------------------------------------------------------------------------
// lgcp_model.v  Behavioural clock-gate model for gate-level runs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// The Liberty statetable of this cell does not import into Yosys.
module sg13g2_lgcp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);

    reg open;

    always @(CLK or GATE)
        if (!CLK)
            open <= GATE;

    assign GCLK = CLK & open;

endmodule
