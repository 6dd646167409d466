`timescale 1ns/1fs
module ring_tb;
  import loop_pkg::*;

  localparam real FA = 317.2e6, FB = 568e6, POLE = 50e6, BIAS = 100e-9;
  localparam real TP = 1.0 / (2.0 * 3.141592653589793 * POLE);

  logic pd = 1'b1;
  real  level = 0.85, slope = 0.0, decay = 0.0, tau = 0.0, start = 0.0;
  real  f0 = 0.0, f1 = 0.0, pole = 0.0, bias_start = 0.0;
  int   wraps;
  real  frequency, vi, cycles;
  real  wrap_time [0:63];

  vi_ring dut (
    .pd(pd), .level(level), .slope(slope), .decay(decay), .tau(tau), .start(start),
    .f0(f0), .f1(f1), .f2(0.0), .f3(0.0), .fit_low(0.4), .fit_high(1.3),
    .pole(pole), .bias_start(bias_start), .ratio(32),
    .wraps(wraps), .frequency(frequency), .vi(vi), .cycles(cycles)
  );

  always @(wraps) wrap_time[wraps] = $realtime * 1e-9;

  // ring cycles from the segment start, for a step (kind 0) or a ramp (kind 1) through the pole
  real c, k, s0, step_tau, ramp;
  int  kind;
  function automatic real progress(input real s);
    if (kind == 0)
      return FA * s + FB * (0.9 * s + c * step_tau * (1.0 - $exp(-s / step_tau)) + k * TP * (1.0 - $exp(-s / TP)));
    return (FA + FB * 0.85) * s + FB * ramp * (s * s / 2.0 - TP * s + TP * TP * (1.0 - $exp(-s / TP)));
  endfunction

  function automatic real time_of(input real cycles_wanted);
    real low, high, middle;
    low = 0.0;
    high = 1e-6;
    repeat (200) begin
      middle = (low + high) / 2.0;
      if (progress(middle) < cycles_wanted) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  task automatic expect_near(input string name, input real value, input real want, input real tolerance);
    $display("%s = %.6f", name, value * 1e12);
    assert (value - want <= tolerance && want - value <= tolerance)
      else fail($sformatf("ring_tb: %s %.4f ps, %.4f ps expected", name, value * 1e12, want * 1e12));
  endtask

  real t0, done;
  int  first;

  initial begin
    #0.001;
    f0 = FA;
    f1 = FB;
    pole = POLE;
    bias_start = BIAS;

    // steady at 0.85 V: 800 MHz, once the bias has started
    #1 pd = 1'b0;
    wait (wraps == 3);
    expect_near("first_wrap_ps", wrap_time[1], 1.001e-9 + BIAS + 32 / 800e6, 2e-15);
    expect_near("period_ps", wrap_time[3] - wrap_time[2], 32 / 800e6, 2e-15);

    // a filter segment relaxing from 0.85 V to 0.90 V, seen through the V/I pole
    #13;
    t0 = $realtime * 1e-9;
    done = 800e6 * (t0 - wrap_time[3]);
    kind = 0;
    step_tau = 79.5e-9;
    c = -0.05 * step_tau / (step_tau - TP);
    k = 0.85 - 0.9 - c;
    level = 0.9;
    decay = -0.05;
    tau = step_tau;
    start = t0;
    first = wraps + 1;
    wait (wraps == first + 2);
    #1;
    for (int i = 0; i < 3; i++)
      expect_near($sformatf("step_wrap%0d_ps", i), wrap_time[first + i] - t0, time_of(32 * (i + 1) - done), 2e-15);
    assert (frequency > 800e6)
      else fail($sformatf("ring_tb: %.1f MHz at 0.9 V is not above 800 MHz", frequency / 1e6));

    // a ramp of 1 mV/ns from 0.85 V, as a pump pulse makes it
    level = 0.85;
    decay = 0.0;
    #200;
    wait (wraps == first + 8);
    #7;
    t0 = $realtime * 1e-9;
    done = 800e6 * (t0 - wrap_time[first + 8]);
    kind = 1;
    ramp = 1e6;
    start = t0;
    slope = ramp;
    first = wraps + 1;
    wait (wraps == first + 2);
    #1;
    for (int i = 0; i < 3; i++)
      expect_near($sformatf("ramp_wrap%0d_ps", i), wrap_time[first + i] - t0, time_of(32 * (i + 1) - done), 2e-15);

    // below the threshold the ring stops, and a 10 MHz ring takes longer than one plan looks ahead
    slope = 0.0;
    level = -0.6;
    #20;
    first = wraps;
    #1000;
    assert (wraps == first)
      else fail($sformatf("ring_tb: %0d wraps below the threshold", wraps - first));
    $display("wraps_stopped = %0d", wraps - first);
    level = (10e6 - FA) / FB;
    wait (wraps == first + 3);
    #1;
    expect_near("slow_period_ps", wrap_time[first + 3] - wrap_time[first + 2], 32 / 10e6, 2e-15);

    // power-down stops it
    pd = 1'b1;
    first = wraps;
    #500;
    assert (wraps == first)
      else fail($sformatf("ring_tb: %0d wraps in power-down", wraps - first));
    $display("wraps_in_power_down = %0d", wraps - first);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
