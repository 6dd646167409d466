`timescale 1ns/1fs
module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic hold,
  input  real  delay,
  input  real  skew,
  input  real  reset_delay,
  output logic up = 1'b0,
  output logic dn = 1'b0
);
  import loop_pkg::*;

  real both_since = 0.0;
  int  clears = 0, armed = 0;

  // each edge sets its flip-flop after its clock-to-output delay; skew is the dn path's delay
  // less the up path's, and the slower path takes delay
  always @(posedge ref_clk)
    if (!hold && !up) up <= #((skew > 0.0 ? delay - skew : delay) * 1e9) 1'b1;

  always @(posedge fb)
    if (!hold && !dn) dn <= #((skew < 0.0 ? delay + skew : delay) * 1e9) 1'b1;

  // both set starts the reset, which clears them after the reset delay
  always @(posedge up or posedge dn)
    if (up && dn) begin
      both_since = $realtime * 1e-9;
      armed = armed + 1;
      clears <= #(reset_delay * 1e9) armed;
    end

  // a reset still in flight when the hold clears the flip-flops is dropped
  always @(clears)
    if (clears == armed) begin
      assert ($realtime * 1e-9 - both_since <= reset_delay + 1e-15)
        else fail($sformatf("pfd: up and dn overlap for %.1f ps", ($realtime * 1e-9 - both_since) * 1e12));
      up = 1'b0;
      dn = 1'b0;
    end

  // held in reset by the preset and power-down
  always @(hold or up or dn)
    if (hold) begin
      armed = armed + 1;
      up = 1'b0;
      dn = 1'b0;
    end

endmodule
