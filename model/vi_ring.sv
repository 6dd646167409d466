`timescale 1ns/1fs
module vi_ring (
  input  logic pd,
  input  real  level,
  input  real  slope,
  input  real  decay,
  input  real  tau,
  input  real  start,
  input  real  f0,
  input  real  f1,
  input  real  f2,
  input  real  f3,
  input  real  fit_low,
  input  real  fit_high,
  input  real  pole,
  input  real  bias_start,
  input  int   ratio,
  output int   wraps = 0,
  output real  frequency = 0.0,
  output real  vi = 0.0,
  output real  cycles = 0.0
);
  import loop_pkg::*;

  localparam real PIECE = 4e-9;
  localparam real HORIZON = 2e-6;
  localparam real RETRY = 100e-9;
  localparam real PI = 3.141592653589793;

  // copies of the inputs, so the phase up to an event is integrated with what held before it
  real seg_level = 0.0, seg_slope = 0.0, seg_decay = 0.0, seg_tau = 0.0, seg_start = 0.0;
  real k0 = 0.0, k1 = 0.0, k2 = 0.0, k3 = 0.0, k_low = 0.0, k_high = 0.0;

  // V/I output: vi(t) = pa + pb (t - seg_start) + pc exp(-(t - seg_start) / seg_tau) + pk exp(-(t - pk_time) / tp)
  real tp = 0.0, pa = 0.0, pb = 0.0, pc = 0.0, pk = 0.0, pk_time = 0.0;

  logic running = 1'b0;
  real  last = 0.0, phase = 0.0, target = 0.0, pd_low_since = 0.0;
  int   plan = 0, fired = 0, wake = 0;

  function automatic real vi_at(input real t);
    real value;
    value = pa + pb * (t - seg_start);
    if (pc != 0.0) value = value + pc * $exp(-(t - seg_start) / seg_tau);
    if (pk != 0.0) value = value + pk * $exp(-(t - pk_time) / tp);
    return value;
  endfunction

  function automatic real rate(input real t);
    real f;
    if (!running) return 0.0;
    f = cubic(k0, k1, k2, k3, k_low, k_high, vi_at(t));
    return f > 0.0 ? f : 0.0;
  endfunction

  // ring cycles from ta to tb, four-point Gauss-Legendre on pieces of at most 4 ns
  function automatic real advance(input real ta, input real tb);
    int   pieces;
    real  h, mid, sum;
    if (tb < ta) return -advance(tb, ta);
    if (tb == ta) return 0.0;
    pieces = $rtoi((tb - ta) / PIECE) + 1;
    h = (tb - ta) / pieces;
    sum = 0.0;
    for (int i = 0; i < pieces; i++) begin
      mid = ta + (i + 0.5) * h;
      sum = sum + 0.6521451548625461 * (rate(mid - 0.1699905217924281 * h) + rate(mid + 0.1699905217924281 * h))
                + 0.3478548451374538 * (rate(mid - 0.4305681557970263 * h) + rate(mid + 0.4305681557970263 * h));
    end
    return sum * h / 2.0;
  endfunction

  // Newton's method on the phase, whose slope is the ring frequency
  function automatic real crossing();
    real t, c, f, step;
    t = last;
    c = phase;
    for (int i = 0; i < 40; i++) begin
      f = rate(t);
      if (f <= 0.0) return -1.0;
      step = (target - c) / f;
      if (t + step > last + HORIZON) return -1.0;
      c = c + advance(t, t + step);
      t = t + step;
      if (step < 1e-16 && step > -1e-16) return t;
    end
    fail($sformatf("ring: no feedback edge found from %.3f ns", last * 1e9));
    return -1.0;
  endfunction

  task automatic update();
    real now, vi_now, due;
    logic enabled;
    now = $realtime * 1e-9;

    // advance with the held segment
    phase = phase + advance(last, now);
    vi_now = vi_at(now);
    last = now;

    // take the new segment and band
    seg_level = level;
    seg_slope = slope;
    seg_decay = decay;
    seg_tau = tau;
    seg_start = start;
    k0 = f0;
    k1 = f1;
    k2 = f2;
    k3 = f3;
    k_low = fit_low;
    k_high = fit_high;
    tp = pole > 0.0 ? 1.0 / (2.0 * PI * pole) : 0.0;
    if (seg_decay != 0.0 && seg_tau > 0.0 && tp > 0.0)
      // equal time constants need the secular solution; a 1e-6 shift of the pole is far below any fit error
      if (seg_tau - tp < 1e-6 * tp && tp - seg_tau < 1e-6 * tp) tp = tp * (1.0 + 1e-6);
    pa = seg_level - seg_slope * tp;
    pb = seg_slope;
    pc = seg_tau > 0.0 ? seg_decay * seg_tau / (seg_tau - tp) : 0.0;
    pk = 0.0;
    pk_time = now;
    if (tp > 0.0) pk = vi_now - vi_at(now);

    // the ring runs once the bias has started
    enabled = pd === 1'b0 && now - pd_low_since >= bias_start - 2e-15 && bias_start > 0.0;
    if (enabled && !running) begin
      phase = 0.0;
      target = ratio;
    end
    running = enabled;
    if (pd === 1'b0 && !enabled && bias_start > 0.0)
      wake <= #((pd_low_since + bias_start - now) * 1e9) wake + 1;

    vi = vi_at(now);
    frequency = rate(now);
    cycles = phase;
    if (running && vi > k_low && vi < k_high)
      assert (cubic_slope(k1, k2, k3, k_low, k_high, vi) > 0.0)
        else fail($sformatf("ring: frequency falls with control at %.3f V", vi));

    plan = plan + 1;
    // a count already reached at this event fires at once; a ring too slow to finish its count
    // within the horizon is planned again later
    if (running) begin
      due = crossing();
      if (due > now) fired <= #((due - now) * 1e9) plan;
      else if (due >= 0.0) fired <= plan;
      else wake <= #(RETRY * 1e9) wake + 1;
    end
  endtask

  always @(pd) begin
    if (!pd) pd_low_since = $realtime * 1e-9;
    update();
  end

  always @(level or slope or decay or tau or start or f0 or f1 or f2 or f3 or fit_low or fit_high or pole
           or bias_start or wake)
    update();

  always @(fired)
    if (fired == plan) begin
      target = target + ratio;
      wraps = wraps + 1;
      update();
    end

endmodule
