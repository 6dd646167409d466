module gray_count #(
    parameter int WIDTH = 9
) (
    input  logic             edge_clock,
    input  logic             step,
    input  logic             sample_clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    assign next = binary + 1'b1;

    // source side
    always_ff @(posedge edge_clock or negedge reset_n)
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else if (step) begin
            binary <= next;
            gray <= next ^ (next >> 1);
        end

    // the falling reference edge lies half a period from every feedback edge in lock, and
    // only one bit of the gray code can be moving when an edge does come close
    always_ff @(negedge sample_clock or negedge reset_n)
        if (!reset_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= gray;
            second <= first;
        end

    // back to binary
    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign count[i] = ^second[WIDTH-1:i];
    end

endmodule
