module sequencer #(
    parameter int BIAS_CYCLES = 25,
    parameter int PRESET_CYCLES = 25,
    parameter int SETTLE_CYCLES = 3,
    parameter int TRIAL_CYCLES = 32,
    parameter int WINDOW_CYCLES = 16,
    parameter int LOCK_WINDOWS = 4,
    parameter int ACQUIRE_WINDOWS = 15,
    // the last window of the phase time-out is judged 24.6 us after reset release with the
    // search, just inside the cold-lock time, and no lock comes after it
    parameter int PHASE_WINDOWS = 26,
    parameter int JUDGE_CYCLES = 5,
    parameter int STOP_CYCLES = 3
) (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       enable,
    input  logic       power_down,
    input  logic       manual_band,
    input  logic [3:0] manual_code,
    input  logic       restart,
    input  logic       rewrite,
    input  logic [4:0] half_ratio,

    input  logic [8:0] edges,
    input  logic [8:0] misses,

    output logic [3:0] band,
    output logic [4:0] p,
    output logic       preset,
    output logic       pd,
    output logic       hold,
    output logic       locked,
    output logic       cal_fail,
    output logic       lock_lost
);

    typedef enum logic [3:0] {
        DOWN,
        BIAS,
        PRESET,
        SETTLE,
        TRIAL,
        ACQUIRE,
        LOCKED,
        FAILED,
        STOP,
        CUT_BIAS
    } state_t;

    state_t state;
    logic [5:0] timer;
    logic [1:0] bit_index;
    logic [4:0] windows;
    logic [2:0] streak;
    logic [8:0] edges_start;
    logic [8:0] misses_start;
    logic [8:0] edge_count;
    logic judging;
    logic closed_count;
    logic [8:0] closed_edges;
    logic [8:0] closed_misses;
    logic count_good;
    logic window_good;
    logic running;

    assign edge_count = edges - edges_start;

    // the miss flag of an edge reaches its counter two feedback edges later, so a closed window is
    // judged a few cycles on, and only once three more edges have been counted, with every miss
    // since its start. A window whose feedback stops before then is bad.
    assign count_good = closed_count && 9'(edges - closed_edges) >= 9'd3;
    assign window_good = count_good && misses == closed_misses;
    assign running = state == PRESET || state == SETTLE || state == TRIAL || state == ACQUIRE
                     || state == LOCKED || state == FAILED;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= DOWN;
            timer <= '0;
            bit_index <= 2'd3;
            windows <= '0;
            streak <= '0;
            edges_start <= '0;
            misses_start <= '0;
            judging <= 1'b0;
            closed_count <= 1'b0;
            closed_edges <= '0;
            closed_misses <= '0;
            band <= 4'd8;
            p <= 5'd16;
            preset <= 1'b1;
            pd <= 1'b1;
            hold <= 1'b1;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            lock_lost <= 1'b0;
            if (state == DOWN || state == BIAS)
                p <= half_ratio;
            if (timer != '1)
                timer <= timer + 1'b1;

            // hold goes up first, and the band, pump and bias change only after STOP
            if (running && (power_down || !enable || restart || rewrite)) begin
                state <= STOP;
                timer <= '0;
                hold <= 1'b1;
                locked <= 1'b0;
            end else begin
                // count windows of acquire and lock
                if ((state == ACQUIRE || state == LOCKED) && timer == 6'(WINDOW_CYCLES - 1)) begin
                    timer <= '0;
                    edges_start <= edges;
                    misses_start <= misses;
                    judging <= 1'b1;
                    closed_count <= edge_count == 9'(WINDOW_CYCLES);
                    closed_edges <= edges;
                    closed_misses <= misses_start;
                end

                case (state)
                    DOWN:
                        if (!power_down) begin
                            state <= BIAS;
                            timer <= '0;
                            pd <= 1'b0;
                        end

                    BIAS:
                        if (power_down) begin
                            state <= CUT_BIAS;
                            pd <= 1'b1;
                        end else if (timer >= 6'(BIAS_CYCLES - 1) && enable) begin
                            state <= PRESET;
                            timer <= '0;
                            cal_fail <= 1'b0;
                            band <= manual_band ? manual_code : 4'd8;
                            bit_index <= 2'd3;
                        end

                    PRESET:
                        if (timer == 6'(PRESET_CYCLES - 1)) begin
                            timer <= '0;
                            if (manual_band) begin
                                state <= ACQUIRE;
                                preset <= 1'b0;
                                windows <= '0;
                                streak <= '0;
                                judging <= 1'b0;
                                edges_start <= edges;
                                misses_start <= misses;
                            end else
                                state <= SETTLE;
                        end

                    SETTLE:
                        if (timer == 6'(SETTLE_CYCLES - 1)) begin
                            state <= TRIAL;
                            timer <= '0;
                            edges_start <= edges;
                        end

                    // a count of 32 or more is fast or on target, so the trial bit stays set
                    TRIAL:
                        if (timer == 6'(TRIAL_CYCLES - 1)) begin
                            timer <= '0;
                            band[bit_index] <= edge_count >= 9'(TRIAL_CYCLES);
                            if (bit_index != 0) begin
                                state <= SETTLE;
                                band[bit_index-1] <= 1'b1;
                                bit_index <= bit_index - 1'b1;
                            end else begin
                                state <= ACQUIRE;
                                preset <= 1'b0;
                                windows <= '0;
                                streak <= '0;
                                judging <= 1'b0;
                                edges_start <= edges;
                                misses_start <= misses;
                            end
                        end

                    // an end band goes on to acquire like any other. The calibration fails on a count
                    // still wrong at the acquire time-out, or on no lock by the longer phase time-out,
                    // even when that window is good, so that no lock comes after the time-out
                    ACQUIRE:
                        if (judging && timer == 6'(JUDGE_CYCLES - 1)) begin
                            judging <= 1'b0;
                            if (windows != '1)
                                windows <= windows + 1'b1;
                            if (window_good) begin
                                streak <= streak + 1'b1;
                                if (streak == 3'(LOCK_WINDOWS - 1)) begin
                                    state <= LOCKED;
                                    locked <= 1'b1;
                                    hold <= 1'b0;
                                end else if (windows >= 5'(PHASE_WINDOWS - 1)) begin
                                    state <= FAILED;
                                    cal_fail <= 1'b1;
                                end
                            end else begin
                                streak <= '0;
                                if ((!count_good && windows >= 5'(ACQUIRE_WINDOWS - 1))
                                    || windows >= 5'(PHASE_WINDOWS - 1)) begin
                                    state <= FAILED;
                                    cal_fail <= 1'b1;
                                end
                            end
                        end

                    LOCKED:
                        if (judging && timer == 6'(JUDGE_CYCLES - 1)) begin
                            judging <= 1'b0;
                            if (!window_good) begin
                                state <= STOP;
                                timer <= '0;
                                hold <= 1'b1;
                                locked <= 1'b0;
                                lock_lost <= 1'b1;
                            end
                        end

                    FAILED: ;

                    STOP:
                        if (timer == 6'(STOP_CYCLES - 1)) begin
                            timer <= '0;
                            if (power_down) begin
                                state <= CUT_BIAS;
                                pd <= 1'b1;
                            end else if (!enable) begin
                                state <= BIAS;
                                preset <= 1'b1;
                            end else begin
                                state <= PRESET;
                                preset <= 1'b1;
                                p <= half_ratio;
                                cal_fail <= 1'b0;
                                band <= manual_band ? manual_code : 4'd8;
                                bit_index <= 2'd3;
                            end
                        end

                    // the pump opens one cycle after the bias stops
                    CUT_BIAS: begin
                        state <= DOWN;
                        preset <= 1'b1;
                    end

                    default: state <= DOWN;
                endcase
            end
        end

endmodule
