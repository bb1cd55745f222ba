// -----------------------------------------------------------------------------
// varlift_cosim.sv  Controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// The shim lists a vector MSB first, so each concatenation below reads in the
// same order as the nodes of the XSPICE instance.
module varlift_cosim (
    input  wire [8:0]  din,
    output wire [22:0] dout
);

    wire       clk, rst_n, bias_ok, peak, dec, done;
    wire [2:0] precharge;

    wire       gt_on, gb_on, bt_on, bb_on, tie_on, clk_req;
    wire       sen_en, sen_az, sen_sela, sen_side, stb_en;
    wire [1:0] tap;
    wire       blank, settle_start, settle_short, ready;
    wire [5:0] te_code;

    // An adc bridge reports a level between its two thresholds as unknown, and
    // 0 to x to 1 would be two rising edges. Each input keeps its last known
    // level instead, which is the hysteresis that the thresholds stand for.
    logic [8:0] held;

    always_latch
        for (int i = 0; i < 9; i++)
            if (din[i] === 1'b0 || din[i] === 1'b1)
                held[i] = din[i];

    assign {clk, rst_n, bias_ok, precharge, peak, dec, done} = held;

    assign dout = {gt_on, gb_on, bt_on, bb_on, tie_on, clk_req, sen_en, sen_az, sen_sela,
                   sen_side, stb_en, tap, blank, settle_start, settle_short, te_code, ready};

    varlift_ctrl ctrl (
        .clk          (clk),
        .rst_n        (rst_n),
        .bias_ok      (bias_ok),
        .precharge    (precharge),
        .peak         (peak),
        .dec          (dec),
        .done         (done),
        .gt_on        (gt_on),
        .gb_on        (gb_on),
        .bt_on        (bt_on),
        .bb_on        (bb_on),
        .tie_on       (tie_on),
        .clk_req      (clk_req),
        .sen_en       (sen_en),
        .sen_az       (sen_az),
        .sen_sela     (sen_sela),
        .sen_side     (sen_side),
        .stb_en       (stb_en),
        .tap          (tap),
        .blank        (blank),
        .settle_start (settle_start),
        .settle_short (settle_short),
        .te_code      (te_code),
        .ready        (ready)
    );

endmodule
