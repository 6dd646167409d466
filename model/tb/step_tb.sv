`timescale 1ns/1fs
module step_tb;
  import loop_pkg::*;

  localparam real TREF = 40e-9;

  logic       ref_clk = 1'b0, preset = 1'b1, pd = 1'b0;
  logic [3:0] band = 4'd0;
  logic [4:0] p = 5'd16;
  logic       fb;

  int  band_code, p_code, cycles, preset_cycles, count;
  real start_error, first, last, now, fb_period, due, release_time;

  loop_model dut (.ref_clk(ref_clk), .band(band), .p(p), .preset(preset), .pd(pd), .fb(fb));

  always @(posedge fb) if (release_time > 0.0) $display("fb %.15e", $realtime * 1e-9);

  always @(posedge ref_clk) $display("ref %.15e %.9f", $realtime * 1e-9, dut.control_voltage());

  initial begin
    release_time = -1.0;
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("p=%d", p_code)
        || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("start_error=%f", start_error)
        || !$value$plusargs("preset_cycles=%d", preset_cycles)) begin
      fail("step_tb: +band, +p, +cycles, +start_error and +preset_cycles are needed");
      $finish(0);
    end
    band = band_code;
    p = p_code;

    // preset: the ring runs at the preset level and its frequency is measured over the preset cycles
    @(posedge fb);
    first = $realtime * 1e-9;
    count = 0;
    while ($realtime * 1e-9 < first + preset_cycles * TREF) begin
      @(posedge fb);
      count = count + 1;
    end
    last = $realtime * 1e-9;
    fb_period = (last - first) / count;
    $display("preset_frequency = %.9e", 2 * p_code / fb_period);
    $display("preset_control = %.9f", dut.control_voltage());

    // release half a reference period before a reference edge that leads the feedback by the start error
    now = $realtime * 1e-9;
    due = last + fb_period;
    while (due - start_error - TREF / 2.0 < now + 1e-9) due = due + fb_period;
    release_time = due - start_error - TREF / 2.0;
    #((release_time - now) * 1e9);
    preset = 1'b0;
    $display("release = %.15e", release_time);
    repeat (cycles) begin
      #(TREF / 2.0 * 1e9) ref_clk = 1'b1;
      #(TREF / 2.0 * 1e9) ref_clk = 1'b0;
    end
    #1;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
