`timescale 1ns/1fs
module loop_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [4:0] p,
  input  logic       preset,
  input  logic       pd,
  output logic       fb
);
  import loop_pkg::*;

  localparam real LOCK_WINDOW = 400e-12;
  localparam int  LOCK_CYCLES = 16;

  real vmid = 0.0, preset_level = 0.0, window_low = 0.0, window_high = 0.0;
  real rz = 0.0, c1 = 0.0, c2 = 0.0;
  int  filter_first [0:2];
  real filter_rz [0:2];
  real filter_c1 [0:2];
  real filter_c2 [0:2];
  real pfd_delay = 0.0, pfd_skew = 0.0, pfd_reset = 0.0, divider_delay = 0.0, vi_pole = 0.0, bias_start = 0.0;
  real unit_c [0:3];
  real base_c [0:3];
  real unit_low = 0.0, unit_high = 0.0;
  real mismatch_c [0:3];
  real mismatch_low = 0.0, mismatch_high = 0.0;
  real ring_c [0:63];
  real ring_low [0:15];
  real ring_high [0:15];
  real f0 = 0.0, f1 = 0.0, f2 = 0.0, f3 = 0.0, fit_low = 0.0, fit_high = 0.0;
  logic loaded = 1'b0;

  logic up, dn, hold;
  real  current, unit;
  real  level, slope, decay, tau, start, vctrl, plate;
  real  frequency, vi, cycles;
  int   ratio, wraps;

  // parameter file
  int    fd;
  string word;

  task automatic expect_word(input string name);
    int code;
    code = $fscanf(fd, "%s", word);
    if (code != 1 || word != name) begin
      fail($sformatf("parameters: '%s' expected, '%s' found", name, word));
      $finish(0);
    end
  endtask

  function automatic real number(input string name);
    int  code;
    real value;
    code = $fscanf(fd, "%f", value);
    if (code != 1) begin
      fail($sformatf("parameters: no number for '%s'", name));
      $finish(0);
    end
    return value;
  endfunction

  task automatic read_parameters(input string path);
    int b;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("parameters: cannot open %s", path));
      $finish(0);
    end
    expect_word("vmid");           vmid = number("vmid");
    expect_word("window");         window_low = number("window"); window_high = number("window");
    for (int i = 0; i < 3; i++) begin
      expect_word("filter");
      filter_first[i] = $rtoi(number("filter"));
      filter_rz[i] = number("filter");
      filter_c1[i] = number("filter");
      filter_c2[i] = number("filter");
    end
    expect_word("pfd_delay");      pfd_delay = number("pfd_delay");
    expect_word("pfd_skew");       pfd_skew = number("pfd_skew");
    expect_word("pfd_reset");      pfd_reset = number("pfd_reset");
    expect_word("divider_delay");  divider_delay = number("divider_delay");
    expect_word("vi_pole");        vi_pole = number("vi_pole");
    expect_word("bias_start");     bias_start = number("bias_start");
    expect_word("pump_unit");
    for (int k = 0; k < 4; k++) unit_c[k] = number("pump_unit");
    unit_low = number("pump_unit");
    unit_high = number("pump_unit");
    expect_word("pump_base");
    for (int k = 0; k < 4; k++) base_c[k] = number("pump_base");
    expect_word("pump_mismatch");
    for (int k = 0; k < 4; k++) mismatch_c[k] = number("pump_mismatch");
    mismatch_low = number("pump_mismatch");
    mismatch_high = number("pump_mismatch");
    for (int i = 0; i < 16; i++) begin
      expect_word("ring");
      b = $rtoi(number("ring"));
      if (b != i) begin
        fail($sformatf("parameters: ring band %0d found where %0d was expected", b, i));
        $finish(0);
      end
      for (int k = 0; k < 4; k++) ring_c[4 * i + k] = number("ring");
      ring_low[i] = number("ring");
      ring_high[i] = number("ring");
    end
    expect_word("end");
    $fclose(fd);
  endtask

  function automatic real ring_frequency(input int b, input real v);
    return cubic(ring_c[4 * b], ring_c[4 * b + 1], ring_c[4 * b + 2], ring_c[4 * b + 3],
                 ring_low[b], ring_high[b], v);
  endfunction

  task automatic check_parameters();
    real v;
    for (int i = 0; i < 3; i++)
      assert (filter_rz[i] > 0.0 && filter_c1[i] > 0.0 && filter_c2[i] > 0.0
              && (i == 0 ? filter_first[i] <= 8 : filter_first[i] > filter_first[i - 1]))
        else fail($sformatf("parameters: filter setting %0d from P = %0d, rz %g, c1 %g, c2 %g",
                            i, filter_first[i], filter_rz[i], filter_c1[i], filter_c2[i]));
    assert (window_low < vmid && vmid < window_high)
      else fail($sformatf("parameters: vmid %.3f V outside the window", vmid));
    assert (window_low <= preset_level && preset_level <= window_high)
      else fail($sformatf("parameters: preset level %.3f V outside the window", preset_level));
    assert (pfd_delay >= 0.0 && pfd_skew <= pfd_delay && -pfd_skew <= pfd_delay && pfd_reset > 0.0 && divider_delay >= 0.0 && vi_pole >= 0.0 && bias_start > 0.0)
      else fail("parameters: a delay, the reset overlap, the pole or the bias start-up time is out of range");
    for (int i = 0; i <= 14; i++) begin
      v = window_low + i * (window_high - window_low) / 14.0;
      assert (cubic(unit_c[0], unit_c[1], unit_c[2], unit_c[3], unit_low, unit_high, v) > 0.0)
        else fail($sformatf("parameters: pump unit current not positive at %.3f V", v));
      assert (8.0 * cubic(unit_c[0], unit_c[1], unit_c[2], unit_c[3], unit_low, unit_high, v)
              + cubic(base_c[0], base_c[1], base_c[2], base_c[3], unit_low, unit_high, v) > 0.0)
        else fail($sformatf("parameters: pump current at p = 8 not positive at %.3f V", v));
      for (int b = 0; b < 16; b++) begin
        if (i > 0)
          assert (ring_frequency(b, v) > ring_frequency(b, v - (window_high - window_low) / 14.0))
            else fail($sformatf("parameters: band %0d frequency does not rise with control at %.3f V", b, v));
        if (b > 0)
          assert (ring_frequency(b, v) < ring_frequency(b - 1, v))
            else fail($sformatf("parameters: band %0d is not slower than band %0d at %.3f V", b, b - 1, v));
      end
    end
  endtask

  // the file is read 1 ps in, so that every block is waiting on its parameter inputs
  initial begin
    string path;
    for (int k = 0; k < 4; k++) begin
      unit_c[k] = 0.0;
      base_c[k] = 0.0;
      mismatch_c[k] = 0.0;
    end
    #0.001;
    if (!$value$plusargs("model_parameters=%s", path)) begin
      fail("parameters: no +model_parameters=FILE");
      $finish(0);
    end
    read_parameters(path);

    // a phase step from lock presets the filter at the lock voltage instead of vmid
    if (!$value$plusargs("preset_control=%f", preset_level)) preset_level = vmid;
    check_parameters();
    loaded = 1'b1;
  end

  // Rz setting of the divide ratio, as the filter decodes it from P
  always @(p or loaded) begin
    if (loaded) begin
      rz = filter_rz[0];
      c1 = filter_c1[0];
      c2 = filter_c2[0];
      for (int i = 1; i < 3; i++)
        if (p >= filter_first[i]) begin
          rz = filter_rz[i];
          c1 = filter_c1[i];
          c2 = filter_c2[i];
        end
    end
  end

  // selected band
  always @(band or loaded) begin
    f0 = ring_c[4 * band];
    f1 = ring_c[4 * band + 1];
    f2 = ring_c[4 * band + 2];
    f3 = ring_c[4 * band + 3];
    fit_low = ring_low[band];
    fit_high = ring_high[band];
  end

  assign hold = preset | pd;

  pfd phase_detector (
    .ref_clk(ref_clk), .fb(fb), .hold(hold), .delay(pfd_delay), .skew(pfd_skew), .reset_delay(pfd_reset), .up(up), .dn(dn)
  );

  pump charge_pump (
    .up(up), .dn(dn), .p(p),
    .level(level), .slope(slope), .decay(decay), .tau(tau), .start(start),
    .unit0(unit_c[0]), .unit1(unit_c[1]), .unit2(unit_c[2]), .unit3(unit_c[3]),
    .base0(base_c[0]), .base1(base_c[1]), .base2(base_c[2]), .base3(base_c[3]),
    .unit_low(unit_low), .unit_high(unit_high),
    .mismatch0(mismatch_c[0]), .mismatch1(mismatch_c[1]), .mismatch2(mismatch_c[2]), .mismatch3(mismatch_c[3]),
    .mismatch_low(mismatch_low), .mismatch_high(mismatch_high),
    .current(current), .unit(unit)
  );

  loop_filter filter (
    .current(current), .preset(preset), .pd(pd), .rz(rz), .c1(c1), .c2(c2), .preset_level(preset_level),
    .level(level), .slope(slope), .decay(decay), .tau(tau), .start(start), .vctrl(vctrl), .plate(plate)
  );

  vi_ring ring (
    .pd(pd), .level(level), .slope(slope), .decay(decay), .tau(tau), .start(start),
    .f0(f0), .f1(f1), .f2(f2), .f3(f3), .fit_low(fit_low), .fit_high(fit_high),
    .pole(vi_pole), .bias_start(bias_start), .ratio(ratio),
    .wraps(wraps), .frequency(frequency), .vi(vi), .cycles(cycles)
  );

  divider feedback_divider (.p(p), .wraps(wraps), .delay(divider_delay), .ratio(ratio), .fb(fb));

  function automatic real control_voltage();
    return segment(level, slope, decay, tau, start, $realtime * 1e-9);
  endfunction

  // phase error at every reference edge, fb minus ref, from the nearest feedback edge
  real  phase_error = 0.0, ref_time = -1.0, fb_time = -1.0, period = 40e-9;
  int   settled = 0;
  logic waiting = 1'b0;

  task automatic record(input real error);
    phase_error = error;
    settled = (error < LOCK_WINDOW && error > -LOCK_WINDOW) ? settled + 1 : 0;
    if (settled >= LOCK_CYCLES && !hold)
      assert (control_voltage() >= window_low && control_voltage() <= window_high)
        else fail($sformatf("loop: locked with control at %.3f V, outside %.2f to %.2f V",
                            control_voltage(), window_low, window_high));
  endtask

  always @(posedge ref_clk) begin
    if (ref_time > 0.0) period = $realtime * 1e-9 - ref_time;
    ref_time = $realtime * 1e-9;
    waiting = 1'b0;
    if (fb_time > 0.0 && ref_time - fb_time < period / 2.0) record(fb_time - ref_time);
    else waiting = 1'b1;
    if (loaded && pd === 1'b0)
      assert (!$isunknown(band) && !$isunknown(p) && !$isunknown(preset))
        else fail($sformatf("loop: band %b, p %b, preset %b while powered up", band, p, preset));
  end

  always @(posedge fb) begin
    fb_time = $realtime * 1e-9;
    if (waiting && fb_time - ref_time < period / 2.0) begin
      waiting = 1'b0;
      record(fb_time - ref_time);
    end
  end

endmodule
