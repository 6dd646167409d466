`timescale 1ns / 1ps

// pll_ctrl as the loop bench's settling run drives it through d_cosim, which takes one input vector
// and one output vector: in = {reset_n, ref_clk, fb} and out = {preset, locked}. The run
// starts from the preset with the bias already on, so the bias and preset counts are cut to three
// cycles and one, and the band is set by hand (+band=N), because the run's ring is fitted to that
// band alone.
module loop_logic (
    input  logic [2:0] in,
    output logic [1:0] out
);

    logic reset_n;
    logic ref_clk;
    logic fb;
    logic write;
    logic [1:0] address;
    logic [7:0] write_data;
    logic [7:0] read_data;
    logic [3:0] band;
    logic [4:0] p;
    logic preset;
    logic pd;
    logic bypass;
    logic hold;
    logic locked;
    logic [2:0] step;
    int code = -1;

    assign {reset_n, ref_clk, fb} = in;
    assign out = {preset, locked};

    initial
        if (!$value$plusargs("band=%d", code) || code < 0 || code > 15) begin
            $display("loop_logic: error: +band=N with N from 0 to 15 is required");
            $finish(1);
        end

    pll_ctrl #(.BIAS_CYCLES(3), .PRESET_CYCLES(1)) control (.*);

    // CTRL with enable and manual_band, then BAND, each set up on a falling edge; the first is
    // taken on the third rising edge, once the register block is out of reset
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            step <= '0;
            write <= 1'b0;
            address <= 2'd0;
            write_data <= 8'd0;
        end else begin
            if (step != '1)
                step <= step + 1'b1;
            write <= step == 3'd1 || step == 3'd2;
            address <= step == 3'd1 ? 2'd0 : 2'd2;
            write_data <= step == 3'd1 ? 8'b0000_1001 : 8'(code);
        end

    // the run holds N = 32, and the ring it fits is the one band
    always @(negedge preset)
        if (band != 4'(code) || p != 5'd16)
            $display("loop_logic: error: band %0d and P = %0d at the preset's release", band, p);

endmodule
