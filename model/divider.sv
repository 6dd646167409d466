`timescale 1ns/1fs
module divider (
  input  logic [4:0] p,
  input  int         wraps,
  input  real        delay,
  output int         ratio,
  output logic       fb = 1'b0
);
  import loop_pkg::*;

  real last = -1.0, period = 40e-9, now;

  // the 2/3 chain takes P at the end of a count, which the ring latches at each wrap
  always_comb
    if (p >= 8 && p <= 16) ratio = 2 * p;
    else ratio = p < 8 ? 16 : 32;

  always @(wraps) begin
    now = $realtime * 1e-9;
    assert (p >= 8 && p <= 16)
      else fail($sformatf("divider: p = %0d outside 8 to 16", p));
    if (last >= 0.0) period = now - last;
    last = now;
    fb <= #(delay * 1e9) 1'b1;
    fb <= #((delay + period / 2.0) * 1e9) 1'b0;
  end

endmodule
