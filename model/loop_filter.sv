`timescale 1ns/1fs
module loop_filter (
  input  real  current,
  input  logic preset,
  input  logic pd,
  input  real  rz,
  input  real  c1,
  input  real  c2,
  input  real  preset_level,
  output real  level = 0.0,
  output real  slope = 0.0,
  output real  decay = 0.0,
  output real  tau = 0.0,
  output real  start = 0.0,
  output real  vctrl = 0.0,
  output real  plate = 0.0
);
  import loop_pkg::*;

  // charge on both capacitors and the drop across rz, at the start of the segment
  real charge = 0.0, drop = 0.0, drop_final = 0.0;
  real held_current = 0.0, r = 0.0, ca = 0.0, cb = 0.0;
  real now, s, e;

  // between events the current is constant, so the charge ramps and the drop relaxes exactly
  always @(current or preset or pd or rz or c1 or c2 or preset_level) begin
    now = $realtime * 1e-9;
    if (ca > 0.0 && cb > 0.0 && r > 0.0) begin
      s = now - start;
      e = $exp(-s / tau);
      charge = charge + held_current * s;
      drop = drop_final + (drop - drop_final) * e;
    end

    r = rz;
    ca = c1;
    cb = c2;
    held_current = current;
    if (pd) begin
      charge = 0.0;
      drop = 0.0;
      held_current = 0.0;
    end else if (preset) begin
      charge = (ca + cb) * preset_level;
      drop = 0.0;
      held_current = 0.0;
    end

    if (ca > 0.0 && cb > 0.0 && r > 0.0) begin
      tau = r * ca * cb / (ca + cb);
      drop_final = held_current * r * ca / (ca + cb);
      level = (charge + ca * drop_final) / (ca + cb);
      slope = held_current / (ca + cb);
      decay = ca * (drop - drop_final) / (ca + cb);
      start = now;
      vctrl = (charge + ca * drop) / (ca + cb);
      plate = vctrl - drop;
      assert (vctrl > -0.05 && vctrl < 1.85)
        else fail($sformatf("filter: control voltage %.3f V outside the supply", vctrl));
    end
  end

endmodule
