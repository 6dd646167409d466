`timescale 1ns / 1fs

module logic_tb;
    import loop_pkg::*;

    localparam real PERIOD = 40.0;
    localparam real LOCK_LIMIT_US = 25.0;
    localparam real PHASE_LIMIT_NS = 0.4;
    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] DIV = 2'd1;
    localparam logic [1:0] BAND = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;
    localparam logic [7:0] RUN = 8'b0000_0001;

    logic ref_clk = 1'b0;
    logic reset_n = 1'b1;
    logic write = 1'b0;
    logic [1:0] address = STATUS;
    logic [7:0] write_data = '0;
    logic [7:0] read_data;
    logic [3:0] band;
    logic [4:0] p;
    logic preset;
    logic pd;
    logic bypass;
    logic hold;
    logic locked;
    logic fb;
    logic model_fb;
    logic forced_fb = 1'b0;
    logic forcing = 1'b0;

    real forced_offset = 0.0;
    real forced_ratio = 1.0;
    real forced_jitter = 0.0;
    real forced_shift = 0.0;
    int forced_skip = -1;
    logic forced_dead = 1'b0;

    string suite;
    string case_name;
    int cases = 0;
    int misses = 0;
    int case_failures;
    real case_started;

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    pll_ctrl control (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .fb(fb),
        .write(write),
        .address(address),
        .write_data(write_data),
        .read_data(read_data),
        .band(band),
        .p(p),
        .preset(preset),
        .pd(pd),
        .bypass(bypass),
        .hold(hold),
        .locked(locked)
    );

    loop_model loop (
        .ref_clk(ref_clk),
        .band(band),
        .p(p),
        .preset(preset),
        .pd(pd),
        .fb(model_fb)
    );

    assign fb = forcing ? forced_fb & !forced_dead : model_fb;

    // bench feedback: an edge every ratio times the reference period, placed from the reference
    // edge, optionally alternating by the jitter either side, moved by the shift as it changes,
    // and with one edge left out
    initial
        forever begin
            real next;
            int count;
            while (!forcing)
                @(posedge ref_clk);
            @(posedge ref_clk);
            next = $realtime + forced_offset;
            count = 0;
            while (forcing) begin
                real edge_at;
                edge_at = next + forced_shift + ((count % 2) ? -forced_jitter : forced_jitter);
                if (edge_at > $realtime)
                    #(edge_at - $realtime);
                if (count != forced_skip)
                    forced_fb = 1'b1;
                #(PERIOD * forced_ratio / 2.0) forced_fb = 1'b0;
                next += PERIOD * forced_ratio;
                count++;
            end
        end

    // status through the register port
    logic [7:0] status;
    logic status_locked;
    logic lost_lock;
    logic cal_fail;
    logic bad_write;
    logic [3:0] band_found;
    assign status = address == STATUS ? read_data : 8'hxx;
    assign {band_found, bad_write, cal_fail, lost_lock, status_locked} = status;

    // the fabric sees the ring only while locked, and nothing on the ring's side moves unless
    // hold has been asserted for two reference cycles
    logic [3:0] band_seen;
    logic [6:0] pins_seen;
    int gate_errors = 0;
    int hold_age = 0;
    always @(posedge ref_clk) begin
        #1;
        if (reset_n) begin
            if (!hold && !locked)
                gate_errors++;
            if ((band !== band_seen || {preset, pd, p} !== pins_seen) && hold_age < 2 && (^pins_seen) !== 1'bx)
                gate_errors++;
        end
        hold_age = hold ? hold_age + 1 : 0;
        band_seen = band;
        pins_seen = {preset, pd, p};
    end

    // feedback edge minus the nearest reference edge
    real last_ref_edge = 0.0;
    real phase_ns = 0.0;
    always @(posedge ref_clk)
        last_ref_edge = $realtime;
    always @(posedge fb) begin
        phase_ns = $realtime - last_ref_edge;
        if (phase_ns > PERIOD / 2.0)
            phase_ns -= PERIOD;
    end

    task automatic check(input bit good, input string message);
        if (!good) begin
            case_failures++;
            $display("miss %s: %s at %0.3f us", case_name, message, $realtime / 1000.0);
        end
    endtask

    task automatic write_register(input logic [1:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        write = 1'b1;
        address = where;
        write_data = value;
        @(negedge ref_clk);
        write = 1'b0;
        address = STATUS;
        #1;
    endtask

    task automatic read_register(input logic [1:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        address = where;
        #1 value = read_data;
        address = STATUS;
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #2;
    endtask

    // reset pulsed so that every asynchronous reset sees its edge, then DIV written
    task automatic start(input string name, input int ratio);
        case_name = name;
        case_failures = 0;
        forcing = 1'b0;
        forced_offset = 0.0;
        forced_ratio = 1.0;
        forced_jitter = 0.0;
        forced_shift = 0.0;
        forced_skip = -1;
        forced_dead = 1'b0;
        @(negedge ref_clk);
        reset_n = 1'b0;
        cycles(3);
        #(PERIOD / 4.0) reset_n = 1'b1;
        case_started = $realtime;
        gate_errors = 0;
        cycles(4);
        if (ratio != 32)
            write_register(DIV, 8'(ratio));
    endtask

    task automatic finish();
        check(gate_errors == 0, $sformatf("%0d fabric gate errors", gate_errors));
        cases++;
        if (case_failures != 0)
            misses++;
        $display("case %s %s", case_name, case_failures == 0 ? "pass" : "fail");
    endtask

    task automatic wait_lock(input real limit_us, output real taken_us);
        real begun;
        begun = $realtime;
        fork : waiting
            while (!locked)
                @(posedge ref_clk);
            #(limit_us * 1000.0);
        join_any
        disable waiting;
        taken_us = ($realtime - begun) / 1000.0;
    endtask

    // locked within the limit, with the phase error within 400 ps then
    task automatic expect_lock(input real limit_us, input int ratio, input bit tight = 1'b1);
        real taken;
        wait_lock(limit_us, taken);
        check(locked, $sformatf("no lock within %0.1f us", limit_us));
        if (locked) begin
            @(posedge fb);
            #1 check(!tight || (phase_ns < PHASE_LIMIT_NS && phase_ns > -PHASE_LIMIT_NS),
                     $sformatf("phase %0.3f ns at lock", phase_ns));
            check(p == ratio / 2, $sformatf("p %0d at N = %0d", p, ratio));
            $display("lock %s band %0d us %0.3f phase %0.3f", case_name, band, taken, phase_ns);
        end
    endtask

    task automatic expect_held(input int windows);
        repeat (windows * 16) begin
            @(posedge ref_clk);
            #1 check(locked && !lost_lock, "lock lost");
            if (!locked)
                break;
        end
    endtask

    task automatic expect_no_lock(input real span_us);
        real taken;
        wait_lock(span_us, taken);
        check(!locked, "locked");
    endtask

    // bands that the search can end on at a ratio, as the bench reads them off the ring curves
    function automatic logic [15:0] search_bands(input int ratio);
        logic [15:0] bands;
        if (!$value$plusargs($sformatf("bands_n%0d=%%h", ratio), bands))
            bands = '0;
        return bands;
    endfunction

    task automatic check_band(input int ratio, input int expect_band);
        logic [15:0] bands;
        bands = search_bands(ratio);
        check(bands[band], $sformatf("band %0d, the ring curves give the bands %b (band 15 first)", band, bands));
        if (expect_band >= 0)
            check(band == expect_band, $sformatf("band %0d, expected %0d", band, expect_band));
    endtask

    task automatic cold(input string name, input int ratio, input int expect_band);
        start(name, ratio);
        expect_lock(LOCK_LIMIT_US, ratio);
        check_band(ratio, expect_band);
        check(band_found == band, "STATUS band differs from the band pins");
        expect_held(20);
        finish();
    endtask

    // a calibration that cannot succeed: the search ends on the end band, then no lock, cal_fail,
    // band kept, hold kept
    task automatic out_of_range(input string name, input int ratio, input int end_band);
        logic [3:0] kept;
        start(name, ratio);
        expect_no_lock(30.0);
        check(cal_fail, "cal_fail not set");
        check_band(ratio, end_band);
        kept = band;
        cycles(100);
        check(cal_fail && !locked && hold && band == kept, "cal_fail state not kept");
        $display("note %s: cal_fail %b in band %0d", case_name, cal_fail, band);
        finish();
    endtask

    // the model's loop is kept in a band that holds N = 32 inside the window at tt and at ff
    // (band 3: 574 to 875 MHz at tt, 735 to 1126 MHz at ff) while the logic sees the bench's feedback
    task automatic model_band();
        write_register(BAND, 8'd3);
        write_register(CTRL, RUN | 8'b0000_1000);
    endtask

    // bench feedback at the reference frequency, placed around the reference edge
    task automatic placed(input string name, input real offset, input real jitter, input bit should_lock);
        start(name, 32);
        model_band();
        forced_offset = offset;
        forced_jitter = jitter;
        forcing = 1'b1;
        if (should_lock) begin
            expect_lock(LOCK_LIMIT_US, 32, 1'b0);
            expect_held(40);
        end else begin
            expect_no_lock(30.0);
            check(cal_fail, "cal_fail not set");
        end
        finish();
    endtask

    // loop of the model locked, then the feedback moved 1 % fast from the reference edge
    task automatic slipping(input string name);
        start(name, 32);
        expect_lock(LOCK_LIMIT_US, 32);
        forced_ratio = 1.0 / 1.01;
        forcing = 1'b1;
        cycles(3 * 16);
        check(lost_lock && !locked, "1 % off not flagged within three windows");
        forced_ratio = 1.0;
        forcing = 1'b0;
        finish();
    endtask

    // time of the step into acquire, where the preset switches open
    task automatic acquire_start(output real at);
        @(negedge preset);
        at = $realtime;
    endtask

    // window w (from 1) of acquire counts the feedback edges at the reference edges 16 (w - 1) - 1
    // to 16 (w - 1) + 14 after the step into acquire. This waits until just before edge j (from 0)
    // of that window is placed.
    task automatic before_window_edge(input real acquire, input int window, input int index);
        real at;
        at = acquire + (16 * (window - 1) - 1 + index) * PERIOD - 0.75 * PERIOD;
        if (at > $realtime)
            #(at - $realtime);
    endtask

    // feedback at the reference rate but outside the phase window until past the count time-out,
    // then moved inside it, which must lock because the count was right all along
    task automatic phase_then_inside(input string name);
        real acquire;
        real remaining;
        start(name, 32);
        model_band();
        forced_offset = -0.62;
        forcing = 1'b1;
        acquire_start(acquire);
        before_window_edge(acquire, 19, 0);
        check(!cal_fail && !locked, "cal_fail or lock before the feedback came into phase");
        forced_shift = 0.42;
        remaining = LOCK_LIMIT_US - ($realtime - case_started) / 1000.0;
        expect_lock(remaining, 32, 1'b0);
        check(!cal_fail, "cal_fail with the loop locked");
        expect_held(10);
        finish();
    endtask

    // feedback at the reference rate that never comes inside the phase window, search included,
    // sets cal_fail only at the phase time-out, and that still ends within the cold-lock time
    task automatic phase_never_inside(input string name);
        real acquire;
        real failed_us;
        logic [3:0] kept;
        start(name, 32);
        forced_offset = -0.62;
        forcing = 1'b1;
        acquire_start(acquire);
        before_window_edge(acquire, 19, 0);
        check(!cal_fail, "cal_fail at the count time-out with the count right");
        wait_cal_fail(30.0);
        failed_us = ($realtime - case_started) / 1000.0;
        check(cal_fail && !locked && hold, "no cal_fail after the phase time-out");
        check(failed_us < LOCK_LIMIT_US, $sformatf("cal_fail %0.2f us after reset", failed_us));
        kept = band;
        cycles(100);
        check(cal_fail && !locked && hold && band == kept, "cal_fail state not kept");
        $display("note %s: cal_fail %0.2f us after reset", case_name, failed_us);
        finish();
    endtask

    task automatic wait_cal_fail(input real limit_us);
        fork : waiting
            while (!cal_fail)
                @(posedge ref_clk);
            #(limit_us * 1000.0);
        join_any
        disable waiting;
    endtask

    task automatic wait_lock_or_cal_fail(input real limit_us);
        fork : waiting
            while (!locked && !cal_fail)
                @(posedge ref_clk);
            #(limit_us * 1000.0);
        join_any
        disable waiting;
    endtask

    // feedback at the reference rate, search included, outside the phase window until the first
    // edge of the given acquire window and inside it from then on. The loop must lock within the
    // cold-lock time or end in cal_fail, and must not lock later.
    task automatic phase_inside_from(input string name, input int window);
        real acquire;
        real ended_us;
        start(name, 32);
        forced_offset = -0.62;
        forcing = 1'b1;
        acquire_start(acquire);
        before_window_edge(acquire, window, 0);
        check(!cal_fail && !locked, "cal_fail or lock before the feedback came into phase");
        forced_shift = 0.42;
        wait_lock_or_cal_fail(30.0 - ($realtime - case_started) / 1000.0);
        ended_us = ($realtime - case_started) / 1000.0;
        if (locked) begin
            check(ended_us < LOCK_LIMIT_US, $sformatf("locked %0.2f us after reset", ended_us));
            check(!cal_fail, "cal_fail with the loop locked");
            $display("note %s: locked %0.2f us after reset", case_name, ended_us);
            expect_held(10);
        end else if (cal_fail) begin
            check(ended_us < LOCK_LIMIT_US, $sformatf("cal_fail %0.2f us after reset", ended_us));
            $display("note %s: cal_fail %0.2f us after reset", case_name, ended_us);
            expect_no_lock(30.0 - ($realtime - case_started) / 1000.0);
            check(cal_fail && hold, "cal_fail state not kept");
        end else
            check(1'b0, "neither lock nor cal_fail 30 us after reset");
        finish();
    endtask

    // feedback 3 ns late from edge j of the fourth window on, the window that would set locked,
    // must not lock, and the loop locks once it is back in phase
    task automatic late_tail(input string name, input int index);
        real acquire;
        start(name, 32);
        model_band();
        forcing = 1'b1;
        acquire_start(acquire);
        before_window_edge(acquire, 4, index);
        check(!locked, "locked before the fourth window ended");
        forced_shift = 3.0;
        before_window_edge(acquire, 7, 0);
        check(!locked && !lost_lock, "locked on a window with late edges");
        forced_shift = 0.0;
        expect_lock(LOCK_LIMIT_US, 32, 1'b0);
        expect_held(10);
        finish();
    endtask

    // setting manual_band while locked puts the stored code on the band pins, and clearing it
    // starts the search again
    task automatic manual_band_locked(input string name, input logic [3:0] code);
        logic [3:0] searched;
        start(name, 32);
        write_register(BAND, 8'(code));
        expect_lock(LOCK_LIMIT_US, 32);
        searched = band;
        check(searched != code, $sformatf("search found band %0d, the stored code", searched));
        write_register(CTRL, RUN | 8'b0000_1000);
        cycles(2);
        check(!locked && hold, "still locked after manual_band was set");
        cycles(6);
        check(band == code, $sformatf("band %0d on the pins under manual band %0d", band, code));
        cycles(100);
        check(band == code, $sformatf("band %0d under manual band %0d", band, code));
        write_register(CTRL, RUN);
        cycles(2);
        check(!locked && hold, "still locked after manual_band was cleared");
        cycles(6);
        check(band == 4'd8, $sformatf("band %0d, not the search's first trial", band));
        expect_lock(LOCK_LIMIT_US, 32);
        check(band == searched, $sformatf("band %0d after the search, %0d before", band, searched));
        expect_held(10);
        finish();
    endtask

    // a DIV write in the second trial starts the search over at the new ratio
    task automatic div_during_search(input string name, input int ratio);
        start(name, 32);
        cycles(25 + 25 + 35 + 3 + 12);
        check(band[2:0] == 3'b100 && hold && preset, $sformatf("band %0d, not in the second trial", band));
        write_register(DIV, 8'(ratio));
        cycles(2);
        check(hold && !locked, "hold released after the DIV write");
        cycles(6);
        check(band == 4'd8 && p == ratio / 2 && preset,
              $sformatf("band %0d p %0d, not the search's first trial at N = %0d", band, p, ratio));
        expect_lock(LOCK_LIMIT_US, ratio);
        expect_held(10);
        finish();
    endtask

    // feedback that stops while locked is lost lock. The search then runs again, finds no edge
    // and ends on band 0 with cal_fail, which holds until a restart.
    task automatic feedback_stops(input string name);
        real stopped;
        start(name, 32);
        expect_lock(LOCK_LIMIT_US, 32);
        stopped = $realtime;
        forcing = 1'b1;
        forced_dead = 1'b1;
        cycles(2 * 16 + 8);
        check(lost_lock && !locked && hold, "stopped feedback not flagged within two windows");
        wait_cal_fail(30.0);
        check(cal_fail && !locked && hold && band == 4'd0,
              $sformatf("cal_fail %b band %0d after the search without feedback", cal_fail, band));
        $display("note %s: cal_fail %b in band %0d %0.2f us after the feedback stopped", case_name,
                 cal_fail, band, ($realtime - stopped) / 1000.0);
        forcing = 1'b0;
        forced_dead = 1'b0;
        cycles(100);
        check(cal_fail && !locked, "cal_fail state left without a restart");
        write_register(CTRL, RUN | 8'b0001_0000);
        expect_lock(LOCK_LIMIT_US, 32);
        check(!cal_fail, "cal_fail kept after the restart");
        finish();
    endtask

    task automatic refuse(input logic [7:0] ratio);
        logic [7:0] value;
        write_register(DIV, ratio);
        read_register(DIV, value);
        check(value == 8'd32, $sformatf("DIV reads %0d after a write of %0d", value, ratio));
    endtask

    task automatic suite_typical();
        logic [7:0] value;
        real taken;
        real marks[3];

        for (int ratio = 16; ratio <= 32; ratio += 2)
            cold($sformatf("cold_tt_n%0d", ratio), ratio, -1);

        // stuck 1 % off frequency from reset: counts mostly right, phase never
        start("offset_1pct_cold", 32);
        model_band();
        forced_ratio = 1.0 / 1.01;
        forcing = 1'b1;
        expect_no_lock(30.0);
        check(cal_fail, "cal_fail not set at the time-out");
        forcing = 1'b0;
        write_register(CTRL, RUN | 8'b0001_1000);
        cycles(6);
        check(!cal_fail, "cal_fail kept after restart");
        expect_lock(LOCK_LIMIT_US, 32);
        finish();

        slipping("offset_1pct_locked");

        // one feedback edge lost while locked
        start("missing_edge", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        @(posedge ref_clk);
        forced_offset = phase_ns;
        forced_skip = 5;
        forcing = 1'b1;
        cycles(3 * 16);
        check(lost_lock, "missing edge not flagged");
        forcing = 1'b0;
        expect_lock(LOCK_LIMIT_US, 32);
        check(lost_lock, "lost_lock not sticky");
        write_register(STATUS, 8'b0000_0010);
        cycles(1);
        check(!lost_lock, "lost_lock not cleared by writing one");
        finish();

        // writes while locked restart the sequence at the new ratio
        start("div_write_locked", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        write_register(DIV, 8'd30);
        cycles(2);
        check(!locked && hold, "still locked after the DIV write");
        expect_lock(LOCK_LIMIT_US, 30);
        expect_held(10);
        finish();

        start("div_plus2_locked", 30);
        expect_lock(LOCK_LIMIT_US, 30);
        write_register(DIV, 8'd32);
        cycles(2);
        check(!locked && hold, "still locked after DIV + 2");
        expect_lock(LOCK_LIMIT_US, 32);
        expect_held(10);
        finish();

        // refused ratios leave the loop alone
        start("bad_div_write", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        refuse(8'd17);
        refuse(8'd34);
        refuse(8'd14);
        refuse(8'd0);
        check(bad_write, "bad_write not set");
        expect_held(4);
        write_register(STATUS, 8'b0000_1000);
        cycles(1);
        check(!bad_write, "bad_write not cleared by writing one");
        finish();

        // feedback edges at, just before and just after the reference edge, and either side
        placed("edge_at_reference", 0.0, 0.0, 1'b1);
        placed("edge_before_reference", -0.2, 0.0, 1'b1);
        placed("edge_after_reference", 0.2, 0.0, 1'b1);
        placed("edge_either_side", 0.0, 0.2, 1'b1);
        placed("edge_inside_window", 0.3, 0.0, 1'b1);
        placed("edge_outside_window", 0.8, 0.0, 1'b0);

        // manual band, search left out
        start("manual_band", 16);
        expect_lock(LOCK_LIMIT_US, 16);
        write_register(CTRL, RUN | 8'b0000_1000);
        write_register(BAND, 8'd11);
        write_register(DIV, 8'd32);
        write_register(BAND, 8'd2);
        cycles(5);
        fork : watch
            forever begin
                @(posedge ref_clk);
                #1 check(band == 4'd2, $sformatf("band %0d under manual band 2", band));
            end
        join_none
        expect_lock(LOCK_LIMIT_US, 32);
        disable watch;
        check(band == 4'd2 && band_found == 4'd2, "manual band not kept");
        finish();

        // bypass while locked
        start("bypass_locked", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        write_register(CTRL, RUN | 8'b0000_0010);
        cycles(1);
        check(bypass, "bypass not set");
        expect_held(8);
        write_register(CTRL, RUN);
        cycles(1);
        check(!bypass && locked, "bypass not cleared");
        finish();

        // bypass during the search, and the sequence stopped and started through enable
        start("bypass_during_search", 32);
        cycles(80);
        write_register(CTRL, RUN | 8'b0000_0010);
        cycles(1);
        check(bypass && hold && !locked, "bypass not set during the search");
        write_register(CTRL, RUN);
        expect_lock(LOCK_LIMIT_US, 32);
        check(!bypass, "bypass not cleared");
        finish();

        start("enable_cleared", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        write_register(CTRL, 8'd0);
        cycles(10);
        check(!locked && hold && preset && !pd, "not waiting with the bias on and the preset closed");
        cycles(100);
        check(!locked && hold, "locked while disabled");
        write_register(CTRL, RUN);
        expect_lock(LOCK_LIMIT_US, 32);
        finish();

        // power-down order, then wake-up and a whole sequence
        start("power_down_wake", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        write_register(CTRL, RUN | 8'b0000_0100);
        fork
            begin @(posedge hold); marks[0] = $realtime; end
            begin @(posedge pd); marks[1] = $realtime; end
            begin @(posedge preset); marks[2] = $realtime; end
        join
        check(marks[0] < marks[1] && marks[1] < marks[2], "power-down out of order");
        $display("note %s: pd %0.0f ns and preset %0.0f ns after hold", case_name,
                 marks[1] - marks[0], marks[2] - marks[0]);
        cycles(50);
        check(!locked && hold && pd && preset, "not powered down");
        write_register(CTRL, RUN);
        expect_lock(LOCK_LIMIT_US, 32);
        expect_held(10);
        finish();

        phase_then_inside("phase_late_then_inside");
        phase_never_inside("phase_never_inside");
        for (int window = 22; window <= 26; window++)
            phase_inside_from($sformatf("phase_inside_from_window_%0d", window), window);
        late_tail("late_from_twelfth_edge", 11);
        late_tail("late_last_two_edges", 14);
        late_tail("late_last_edge", 15);
        manual_band_locked("manual_band_set_locked", 4'd6);
        div_during_search("div_write_search", 24);

        // restart through CTRL
        start("restart_locked", 32);
        expect_lock(LOCK_LIMIT_US, 32);
        write_register(CTRL, RUN | 8'b0001_0000);
        cycles(2);
        check(!locked && hold, "still locked after restart");
        expect_lock(LOCK_LIMIT_US, 32);
        finish();
    endtask

    initial begin
        if (!$value$plusargs("suite=%s", suite)) begin
            $display("logic_tb: +suite is needed");
            $finish(1);
        end
        #10;

        if (suite == "tt")
            suite_typical();
        else if (suite == "ss") begin
            for (int ratio = 16; ratio <= 30; ratio += 2)
                cold($sformatf("cold_ss_n%0d", ratio), ratio, -1);
            cold("end_band_ss_n32", 32, 0);
            slipping("offset_1pct_locked_ss");
            // the model's own loop runs on in the band of cal_fail, band 0, which holds N = 32
            // inside the window at ss only
            feedback_stops("feedback_stops_locked_ss");
        end else if (suite == "ff") begin
            for (int ratio = 16; ratio <= 32; ratio += 2)
                cold($sformatf("cold_ff_n%0d", ratio), ratio, -1);
            slipping("offset_1pct_locked_ff");
            placed("edge_either_side_ff", 0.0, 0.2, 1'b1);
        end else if (suite == "above_range")
            out_of_range("cal_fail_above_range", 32, 0);
        else if (suite == "below_range")
            out_of_range("cal_fail_below_range", 16, 15);
        else begin
            $display("logic_tb: no suite %s", suite);
            $finish(1);
        end

        $display("cases = %0d", cases);
        $display("misses = %0d", misses);
        $display("model_checks = %0d", failures);
        $finish(0);
    end

endmodule
