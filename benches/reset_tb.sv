`timescale 1ns / 1ps

module reset_tb;

    logic ref_clk = 1'b0;
    logic reset_n = 1'b1;
    logic fb = 1'b0;
    logic [7:0] read_data;
    logic [3:0] band;
    logic [4:0] p;
    logic preset;
    logic pd;
    logic bypass;
    logic hold;
    logic locked;

    always #20 ref_clk = ~ref_clk;

    pll_ctrl control (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .fb(fb),
        .write(1'b0),
        .address(2'd3),
        .write_data(8'd0),
        .read_data(read_data),
        .band(band),
        .p(p),
        .preset(preset),
        .pd(pd),
        .bypass(bypass),
        .hold(hold),
        .locked(locked)
    );

    // an output counts once if any of its bits is X or Z
    function automatic int unknown(input logic [7:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                return 1;
        return 0;
    endfunction

    // outputs sampled while reset is held and again after release, with no feedback edge
    task automatic sample(input string when);
        int count;
        count = unknown(read_data, 8) + unknown(8'(band), 4) + unknown(8'(p), 5) + unknown(8'(preset), 1)
                + unknown(8'(pd), 1) + unknown(8'(bypass), 1) + unknown(8'(hold), 1) + unknown(8'(locked), 1);
        $display("%s %0d of 8", when, count);
    endtask

    initial begin
        #7 reset_n = 1'b0;
        #1 sample("during");
        #100 reset_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1 sample("after");
        $finish(0);
    end

endmodule
