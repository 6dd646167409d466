module delay_line #(
    parameter int STAGES = 4
) (
    input  logic in,
    output logic out
);

    logic [STAGES:0] tap;

    assign tap[0] = in;
    assign out = tap[STAGES];

    // kit delay cells, placed by name so that synthesis keeps the chain
    for (genvar i = 0; i < STAGES; i++) begin : stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay (
            .A(tap[i]),
            .X(tap[i+1])
        );
    end

endmodule
