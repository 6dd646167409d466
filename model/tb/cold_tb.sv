`timescale 1ns/1fs
module cold_tb;
  import loop_pkg::*;

  localparam real TREF_NS = 40.0;
  localparam logic [1:0] DIV = 2'd1;
  localparam logic [1:0] STATUS = 2'd3;

  logic       ref_clk = 1'b0, reset_n = 1'b1, write = 1'b0;
  logic [1:0] address = STATUS;
  logic [7:0] write_data = 8'd0, read_data;
  logic [3:0] band;
  logic [4:0] p;
  logic       preset, pd, bypass, hold, locked, fb;

  int  ratio, stop_us, hold_cycles;
  real released;

  // pll_core's own paths: the reference to its phase detector and to the logic's ref_clk, and the
  // phase detector's feedback to the logic's fb (ns)
  real reference_delay = 0.0, logic_reference_delay = 0.0, feedback_delay = 0.0;
  logic pfd_ref = 1'b0, logic_ref = 1'b0, logic_fb = 1'b0;

  always #(TREF_NS / 2.0) ref_clk = ~ref_clk;

  always @(ref_clk) pfd_ref <= #(reference_delay) ref_clk;
  always @(ref_clk) logic_ref <= #(logic_reference_delay) ref_clk;
  always @(fb) logic_fb <= #(feedback_delay) fb;

  pll_ctrl control (
    .ref_clk(logic_ref), .reset_n(reset_n), .fb(logic_fb), .write(write), .address(address),
    .write_data(write_data), .read_data(read_data), .band(band), .p(p), .preset(preset), .pd(pd),
    .bypass(bypass), .hold(hold), .locked(locked)
  );

  loop_model dut (.ref_clk(pfd_ref), .band(band), .p(p), .preset(preset), .pd(pd), .fb(fb));

  initial begin
    if (!$value$plusargs("n=%d", ratio) || !$value$plusargs("stop_us=%d", stop_us)
        || !$value$plusargs("hold_cycles=%d", hold_cycles)) begin
      fail("cold_tb: +n, +stop_us and +hold_cycles are needed");
      $finish(0);
    end
    void'($value$plusargs("reference_delay_ns=%f", reference_delay));
    void'($value$plusargs("logic_reference_delay_ns=%f", logic_reference_delay));
    void'($value$plusargs("feedback_delay_ns=%f", feedback_delay));

    // reset pulsed so that every asynchronous reset sees its edge, released between reference
    // edges, then DIV written during the bias wait
    #1 reset_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    #(TREF_NS / 4.0) reset_n = 1'b1;
    released = $realtime * 1e-9;
    repeat (4) @(negedge ref_clk);
    write = 1'b1;
    address = DIV;
    write_data = ratio;
    @(negedge ref_clk);
    write = 1'b0;
    address = STATUS;

    fork : run
      begin
        @(posedge locked);
        $display("lock_time = %.9e", $realtime * 1e-9 - released);
        $display("lock_error = %.6e", dut.phase_error);
        $display("lock_band = %0d", band);
        $display("lock_control = %.6f", dut.control_voltage());
        $display("lock_p = %0d", p);
        repeat (hold_cycles) begin
          @(posedge ref_clk);
          #1 if (!locked || dut.phase_error > 400e-12 || dut.phase_error < -400e-12) begin
            $display("held = 0");
            disable run;
          end
        end
        $display("held = 1");
        $display("final_error = %.6e", dut.phase_error);
      end
      begin
        #(stop_us * 1000.0);
        $display("lock_time = -1");
        $display("cal_fail = %0d", read_data[2]);
      end
    join_any
    disable run;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
