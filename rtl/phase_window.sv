module phase_window #(
    parameter int STAGES = 4
) (
    input  logic reference,
    input  logic feedback,
    input  logic reset_n,
    output logic late_feedback,
    output logic missed
);

    logic late_reference;
    logic window;
    logic first;
    logic centred;

    // the feedback is delayed by one line and the reference by two, so that the window
    // (reference high, its twice-delayed copy still low) is centred on the reference edge
    // as the delayed feedback sees it: in window means within one line's delay of the edge
    delay_line #(.STAGES(STAGES)) feedback_line (
        .in(feedback),
        .out(late_feedback)
    );

    delay_line #(.STAGES(2 * STAGES)) reference_line (
        .in(reference),
        .out(late_reference)
    );

    assign window = reference & ~late_reference;

    // two flip-flops, because an edge at the window's border can leave the first one undecided
    always_ff @(posedge late_feedback or negedge reset_n)
        if (!reset_n) begin
            first <= 1'b0;
            centred <= 1'b0;
        end else begin
            first <= window;
            centred <= first;
        end

    assign missed = ~centred;

endmodule
