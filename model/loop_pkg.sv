`timescale 1ns/1fs
package loop_pkg;

  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    $display("check failed: %s", message);
  endfunction

  // cubic inside [low, high], continued along its tangent outside
  function automatic real cubic(input real c0, input real c1, input real c2, input real c3,
                                input real low, input real high, input real v);
    real x;
    x = v < low ? low : (v > high ? high : v);
    return c0 + x * (c1 + x * (c2 + x * c3)) + (v - x) * (c1 + x * (2.0 * c2 + 3.0 * c3 * x));
  endfunction

  function automatic real cubic_slope(input real c1, input real c2, input real c3,
                                      input real low, input real high, input real v);
    real x;
    x = v < low ? low : (v > high ? high : v);
    return c1 + x * (2.0 * c2 + 3.0 * c3 * x);
  endfunction

  // filter segment: v(t) = level + slope (t - start) + decay exp(-(t - start) / tau)
  function automatic real segment(input real level, input real slope, input real decay, input real tau,
                                  input real start, input real t);
    real s;
    s = t - start;
    if (decay == 0.0 || tau <= 0.0)
      return level + slope * s;
    return level + slope * s + decay * $exp(-s / tau);
  endfunction

endpackage
