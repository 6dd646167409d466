module pll_ctrl #(
    parameter int WINDOW_STAGES = 1,
    parameter int BIAS_CYCLES = 25,
    parameter int PRESET_CYCLES = 25
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       fb,

    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    output logic [3:0] band,
    output logic [4:0] p,
    output logic       preset,
    output logic       pd,
    output logic       bypass,
    output logic       hold,
    output logic       locked
);

    logic [1:0] reset_sync;
    logic ref_reset_n;
    logic enable;
    logic power_down;
    logic manual_band;
    logic [3:0] manual_code;
    logic [4:0] half_ratio;
    logic restart;
    logic rewrite;
    logic cal_fail;
    logic lock_lost;
    logic late_fb;
    logic missed;
    logic [8:0] edges;
    logic [8:0] misses;
    logic preset_open;

    // reset asserted at once, released on the reference clock
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign ref_reset_n = reset_sync[1];

    ctrl_regs registers (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .write(write),
        .address(address),
        .write_data(write_data),
        .read_data(read_data),
        .locked(locked),
        .cal_fail(cal_fail),
        .lock_lost(lock_lost),
        .band(band),
        .enable(enable),
        .bypass(bypass),
        .power_down(power_down),
        .manual_band(manual_band),
        .manual_code(manual_code),
        .half_ratio(half_ratio),
        .restart(restart),
        .rewrite(rewrite)
    );

    // feedback edges and phase misses, counted on the feedback and read on the reference
    gray_count #(.WIDTH(9)) edge_counter (
        .edge_clock(fb),
        .step(1'b1),
        .sample_clock(ref_clk),
        .reset_n(reset_n),
        .count(edges)
    );

    phase_window #(.STAGES(WINDOW_STAGES)) phase (
        .reference(ref_clk),
        .feedback(fb),
        .reset_n(reset_n),
        .late_feedback(late_fb),
        .missed(missed)
    );

    gray_count #(.WIDTH(9)) miss_counter (
        .edge_clock(late_fb),
        .step(missed),
        .sample_clock(ref_clk),
        .reset_n(reset_n),
        .count(misses)
    );

    sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .PRESET_CYCLES(PRESET_CYCLES)) control (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .enable(enable),
        .power_down(power_down),
        .manual_band(manual_band),
        .manual_code(manual_code),
        .restart(restart),
        .rewrite(rewrite),
        .half_ratio(half_ratio),
        .edges(edges),
        .misses(misses),
        .band(band),
        .p(p),
        .preset(preset_open),
        .pd(pd),
        .hold(hold),
        .locked(locked),
        .cal_fail(cal_fail),
        .lock_lost(lock_lost)
    );

    // the preset opens on the falling reference edge, half a period from the phase detector's
    // rising edges, so that the first edge after it is a whole one
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n)
            preset <= 1'b1;
        else
            preset <= preset_open;

endmodule
