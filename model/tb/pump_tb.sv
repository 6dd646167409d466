`timescale 1ns/1fs
module pump_tb;
  import loop_pkg::*;

  logic       up = 1'b0, dn = 1'b0;
  logic [4:0] p = 5'd8;
  real        level = 0.85, slope = 0.0, start = 0.0, current, unit;
  real        unit0 = 0.0, unit1 = 0.0, base0 = 0.0;

  pump dut (
    .up(up), .dn(dn), .p(p), .level(level), .slope(slope), .decay(0.0), .tau(0.0), .start(start),
    .unit0(unit0), .unit1(unit1), .unit2(0.0), .unit3(0.0), .base0(base0), .base1(0.0), .base2(0.0),
    .base3(0.0), .unit_low(0.4), .unit_high(1.3),
    .mismatch0(0.1), .mismatch1(0.0), .mismatch2(0.0), .mismatch3(0.0), .mismatch_low(0.4), .mismatch_high(1.3),
    .current(current), .unit(unit)
  );

  task automatic expect_current(input string name, input logic set_up, input logic set_dn,
                                input int code, input real v, input real want);
    level = v;
    p = code;
    up = set_up;
    dn = set_dn;
    #1;
    $display("%s = %.6f", name, current * 1e6);
    assert (current - want < 1e-15 && want - current < 1e-15)
      else fail($sformatf("pump_tb: %s %.4f uA, %.4f uA expected", name, current * 1e6, want * 1e6));
    up = 1'b0;
    dn = 1'b0;
    #1;
  endtask

  // unit 1.7 uA at 0.85 V and 2.21 uA at 1.15 V, up 10 % above down
  initial begin
    #0.001;
    unit0 = 0.255e-6;
    unit1 = 1.7e-6;
    #1;
    expect_current("up_p8_ua", 1, 0, 8, 0.85, 8 * 1.7e-6 * 1.05);
    expect_current("up_p16_ua", 1, 0, 16, 0.85, 16 * 1.7e-6 * 1.05);
    expect_current("down_p16_ua", 0, 1, 16, 0.85, -16 * 1.7e-6 * 0.95);
    expect_current("both_p16_ua", 1, 1, 16, 0.85, 16 * 1.7e-6 * 0.1);
    expect_current("up_p16_high_ua", 1, 0, 16, 1.15, 16 * 2.21e-6 * 1.05);
    expect_current("idle_ua", 0, 0, 16, 0.85, 0.0);

    // a base current adds once to every setting
    base0 = 0.3e-6;
    expect_current("base_p8_ua", 1, 0, 8, 0.85, (8 * 1.7e-6 + 0.3e-6) * 1.05);
    expect_current("base_p16_ua", 0, 1, 16, 0.85, -(16 * 1.7e-6 + 0.3e-6) * 0.95);
    base0 = 0.0;

    // the switches stop at the rails
    expect_current("up_at_rail_ua", 1, 0, 16, 1.6, 0.0);
    expect_current("down_at_rail_ua", 0, 1, 16, 0.2, 0.0);

    // during a long pulse the current follows the control voltage, 10 mV/ns here
    level = 0.85;
    slope = 1e7;
    start = $realtime * 1e-9;
    p = 16;
    up = 1'b1;
    #1.5;
    $display("resampled_ua = %.6f", current * 1e6);
    assert (current - 16 * 1.717e-6 * 1.05 < 1e-15 && 16 * 1.717e-6 * 1.05 - current < 1e-15)
      else fail($sformatf("pump_tb: %.4f uA 1.5 ns into the pulse", current * 1e6));
    up = 1'b0;

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
