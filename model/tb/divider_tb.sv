`timescale 1ns/1fs
module divider_tb;
  import loop_pkg::*;

  logic [4:0] p = 5'd8;
  int         wraps = 0, ratio;
  real        delay = 0.0, rise, fall, wrap_at;
  logic       fb;

  divider dut (.p(p), .wraps(wraps), .delay(delay), .ratio(ratio), .fb(fb));

  always @(posedge fb) rise = $realtime * 1e-9;
  always @(negedge fb) fall = $realtime * 1e-9;

  task automatic expect_near(input string name, input real value, input real want);
    $display("%s = %.6f", name, value * 1e12);
    assert (value - want < 2e-15 && want - value < 2e-15)
      else fail($sformatf("divider_tb: %s %.4f ps, %.4f ps expected", name, value * 1e12, want * 1e12));
  endtask

  initial begin
    #0.001;
    delay = 1.2e-9;
    for (int code = 8; code <= 16; code += 4) begin
      p = code;
      #1;
      assert (ratio == 2 * code)
        else fail($sformatf("divider_tb: ratio %0d at p = %0d", ratio, code));
      $display("ratio_p%0d = %0d", code, ratio);
    end

    // wraps 40 ns apart: fb follows each after the delay and is high for half the period
    repeat (3) begin
      #40;
      wraps = wraps + 1;
      wrap_at = $realtime * 1e-9;
    end
    #30;
    expect_near("fb_delay_ps", rise - wrap_at, 1.2e-9);
    expect_near("fb_high_ps", fall - rise, 20e-9);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
