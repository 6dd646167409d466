`timescale 1ns/1fs
module pfd_tb;
  import loop_pkg::*;

  logic ref_clk = 1'b0, fb = 1'b0, hold = 1'b0;
  logic up, dn;
  real  delay = 0.0, skew = 0.0, reset_delay = 0.0;
  real  up_rise, up_fall, dn_rise, dn_fall, ref_time, fb_time;
  int   up_pulses = 0, dn_pulses = 0;

  pfd dut (.ref_clk(ref_clk), .fb(fb), .hold(hold), .delay(delay), .skew(skew), .reset_delay(reset_delay), .up(up), .dn(dn));

  always @(posedge up) begin up_rise = $realtime * 1e-9; up_pulses++; end
  always @(negedge up) up_fall = $realtime * 1e-9;
  always @(posedge dn) begin dn_rise = $realtime * 1e-9; dn_pulses++; end
  always @(negedge dn) dn_fall = $realtime * 1e-9;

  task automatic edges(input real ref_at, input real fb_at);
    fork
      begin #(ref_at) ref_clk = 1'b1; ref_time = $realtime * 1e-9; #5 ref_clk = 1'b0; end
      begin #(fb_at) fb = 1'b1; fb_time = $realtime * 1e-9; #5 fb = 1'b0; end
    join
    #20;
  endtask

  task automatic expect_near(input string name, input real value, input real want);
    $display("%s = %.6f", name, value * 1e12);
    assert (value - want < 1e-15 && want - value < 1e-15)
      else fail($sformatf("pfd_tb: %s %.4f ps, %.4f ps expected", name, value * 1e12, want * 1e12));
  endtask

  initial begin
    #0.001;
    delay = 150e-12;
    reset_delay = 490e-12;

    // reference 2 ns ahead
    edges(1.0, 3.0);
    expect_near("lead_up_ps", up_fall - up_rise, 2e-9 + 490e-12);
    expect_near("lead_dn_ps", dn_fall - dn_rise, 490e-12);
    expect_near("up_delay_ps", up_rise - ref_time, 150e-12);
    expect_near("dn_delay_ps", dn_rise - fb_time, 150e-12);

    // feedback 1 ns ahead
    edges(2.0, 1.0);
    expect_near("lag_up_ps", up_fall - up_rise, 490e-12);
    expect_near("lag_dn_ps", dn_fall - dn_rise, 1e-9 + 490e-12);

    // together
    edges(1.0, 1.0);
    expect_near("equal_up_ps", up_fall - up_rise, 490e-12);
    expect_near("equal_dn_ps", dn_fall - dn_rise, 490e-12);

    // a hold during the reset drops it, so a pulse set after the hold runs to its own reset
    fork
      begin #1.0 ref_clk = 1'b1; #0.5 ref_clk = 1'b0; #0.1 ref_clk = 1'b1; #5 ref_clk = 1'b0; end
      begin #1.2 fb = 1'b1; #0.1 fb = 1'b0; #3.7 fb = 1'b1; #1 fb = 1'b0; end
      begin #1.4 hold = 1'b1; #0.1 hold = 1'b0; end
    join
    #20;
    expect_near("after_hold_up_ps", up_fall - up_rise, 3.4e-9 + 490e-12);

    // a slower dn path: dn keeps the delay, up comes 40 ps sooner, so equal edges leave up 40 ps wider
    skew = 40e-12;
    edges(1.0, 1.0);
    expect_near("skew_up_delay_ps", up_rise - ref_time, 110e-12);
    expect_near("skew_dn_delay_ps", dn_rise - fb_time, 150e-12);
    expect_near("skew_up_ps", up_fall - up_rise, 530e-12);
    skew = -40e-12;
    edges(1.0, 1.0);
    expect_near("skew_dn_ps", dn_fall - dn_rise, 530e-12);
    skew = 0.0;

    // held: no pulse at all
    hold = 1'b1;
    edges(1.0, 3.0);
    assert (up_pulses == 7 && dn_pulses == 7)
      else fail($sformatf("pfd_tb: %0d up and %0d dn pulses while held", up_pulses - 7, dn_pulses - 7));
    $display("held_pulses = %0d", up_pulses + dn_pulses - 14);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
