`timescale 1ns / 1ps

// simulation stand-in for the kit delay cell: its Liberty rise delay at the smallest load, 0.50 ns
// in tt_025C_1v80, unless +kit_delay_ns gives another corner's
module sky130_fd_sc_hd__dlygate4sd3_1 (
    input  wire A,
    output reg  X
);

    real rise = 0.5;

    initial
        if ($value$plusargs("kit_delay_ns=%f", rise) && rise <= 0.0) begin
            $display("kit delay cell: +kit_delay_ns must be positive");
            $finish(1);
        end

    always @(A)
        X <= #(rise) A;

endmodule
