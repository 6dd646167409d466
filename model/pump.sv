`timescale 1ns/1fs
module pump #(
  parameter real LOW_LIMIT = 0.25,
  parameter real HIGH_LIMIT = 1.55,
  parameter real RESAMPLE = 1e-9
) (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] p,
  input  real        level,
  input  real        slope,
  input  real        decay,
  input  real        tau,
  input  real        start,
  input  real        unit0,
  input  real        unit1,
  input  real        unit2,
  input  real        unit3,
  input  real        base0,
  input  real        base1,
  input  real        base2,
  input  real        base3,
  input  real        unit_low,
  input  real        unit_high,
  input  real        mismatch0,
  input  real        mismatch1,
  input  real        mismatch2,
  input  real        mismatch3,
  input  real        mismatch_low,
  input  real        mismatch_high,
  output real        current = 0.0,
  output real        unit = 0.0
);
  import loop_pkg::*;

  real vctrl, base, mismatch, source, sink, now, next_sample = 0.0;
  int  tick = 0;

  // the unit is a copy of the ring current, so it follows the control voltage; a long pulse in
  // acquisition moves it, so the current is taken again every RESAMPLE while the pump is on
  always @(up or dn or p or tick) begin
    now = $realtime * 1e-9;
    vctrl = segment(level, slope, decay, tau, start, now);
    unit = cubic(unit0, unit1, unit2, unit3, unit_low, unit_high, vctrl);
    base = cubic(base0, base1, base2, base3, unit_low, unit_high, vctrl);
    mismatch = cubic(mismatch0, mismatch1, mismatch2, mismatch3, mismatch_low, mismatch_high, vctrl);
    source = (p * unit + base) * (1.0 + mismatch / 2.0);
    sink = (p * unit + base) * (1.0 - mismatch / 2.0);

    // the switches run out of headroom near the rails
    if (vctrl > HIGH_LIMIT) source = 0.0;
    if (vctrl < LOW_LIMIT) sink = 0.0;
    current = (up ? source : 0.0) - (dn ? sink : 0.0);
    if ((up || dn) && now >= next_sample) begin
      next_sample = now + RESAMPLE;
      tick <= #(RESAMPLE * 1e9) tick + 1;
    end

    if (up || dn) begin
      assert (p >= 8 && p <= 16)
        else fail($sformatf("pump: p = %0d outside 8 to 16", p));
      assert (unit > 0.0 && p * unit + base > 0.0)
        else fail($sformatf("pump: unit current %.3g A and base %.3g A at %.3f V", unit, base, vctrl));
      assert (mismatch > -1.0 && mismatch < 1.0)
        else fail($sformatf("pump: up/down mismatch %.3g at %.3f V", mismatch, vctrl));
    end
  end

endmodule
