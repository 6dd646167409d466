`timescale 1ns/1fs
module filter_tb;
  import loop_pkg::*;

  localparam real RZ = 10e3, C1 = 111.5e-12, C2 = 8.6e-12, VMID = 0.85;

  real  current = 0.0, rz = 0.0, c1 = 0.0, c2 = 0.0, vmid = 0.0;
  logic preset = 1'b1, pd = 1'b0;
  real  level, slope, decay, tau, start, vctrl, plate;

  loop_filter dut (
    .current(current), .preset(preset), .pd(pd), .rz(rz), .c1(c1), .c2(c2), .preset_level(vmid),
    .level(level), .slope(slope), .decay(decay), .tau(tau), .start(start), .vctrl(vctrl), .plate(plate)
  );

  function automatic real voltage();
    return segment(level, slope, decay, tau, start, $realtime * 1e-9);
  endfunction

  // the same network by fourth-order Runge-Kutta, 1 ps steps
  real v, v1, held;
  task automatic integrate(input real i, input real length);
    real h, k1, k2, k3, k4, l1, l2, l3, l4;
    int  steps;
    steps = $rtoi(length / 1e-12 + 0.5);
    h = length / steps;
    for (int k = 0; k < steps; k++) begin
      k1 = (i - (v - v1) / RZ) / C2;              l1 = (v - v1) / RZ / C1;
      k2 = (i - (v + h * k1 / 2 - v1 - h * l1 / 2) / RZ) / C2;
      l2 = (v + h * k1 / 2 - v1 - h * l1 / 2) / RZ / C1;
      k3 = (i - (v + h * k2 / 2 - v1 - h * l2 / 2) / RZ) / C2;
      l3 = (v + h * k2 / 2 - v1 - h * l2 / 2) / RZ / C1;
      k4 = (i - (v + h * k3 - v1 - h * l3) / RZ) / C2;
      l4 = (v + h * k3 - v1 - h * l3) / RZ / C1;
      v = v + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6;
      v1 = v1 + h * (l1 + 2 * l2 + 2 * l3 + l4) / 6;
    end
  endtask

  task automatic expect_near(input string name, input real value, input real want, input real tolerance);
    $display("%s = %.9f", name, value);
    assert (value - want <= tolerance && want - value <= tolerance)
      else fail($sformatf("filter_tb: %s %.9f, %.9f expected", name, value, want));
  endtask

  task automatic drive(input real i, input real length);
    current = i;
    integrate(i, length);
    #(length * 1e9);
  endtask

  initial begin
    #0.001;
    rz = RZ;
    c1 = C1;
    c2 = C2;
    vmid = VMID;
    #10 preset = 1'b0;
    expect_near("preset_v", voltage(), VMID, 1e-12);
    v = VMID;
    v1 = VMID;

    #10 drive(20e-6, 1e-9);
    expect_near("after_up_v", voltage(), v, 1e-9);
    held = v1;
    drive(0.0, 9e-9);
    expect_near("after_up_plate_v", plate, held, 1e-9);
    drive(-5e-6, 3e-9);
    drive(0.0, 7e-9);
    expect_near("after_down_v", voltage(), v, 1e-9);

    // the charge stays, shared over both capacitors
    #10000;
    expect_near("final_v", voltage(), VMID + (20e-6 * 1e-9 - 5e-6 * 3e-9) / (C1 + C2), 1e-12);

    // power-down pulls both plates low and the preset returns them to vmid
    pd = 1'b1;
    #1 expect_near("down_v", voltage(), 0.0, 1e-12);
    pd = 1'b0;
    preset = 1'b1;
    #1 expect_near("preset_again_v", voltage(), VMID, 1e-12);
    expect_near("preset_plate_v", plate, VMID, 1e-12);

    // at first the current charges C2 alone
    preset = 1'b0;
    #1 current = 1e-6;
    #0.001 expect_near("start_slope_v_per_us", (voltage() - VMID) / 1e-6, 1e-6 / C2 * 1e-6, 1e-5 * 1e-6 / C2 * 1e-6);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
