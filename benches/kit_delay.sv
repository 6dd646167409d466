`timescale 1ns / 1ps

// simulation stand-in for the kit delay cell: 0.50 ns, the tt_025C_1v80 Liberty rise delay at
// its smallest load
module sky130_fd_sc_hd__dlygate4sd3_1 (
    input  wire A,
    output wire X
);

    assign #0.5 X = A;

endmodule
