// Loop filter: R1 in series with C1, C2 across them, both from vctrl to ground
package loop_filter;
  timeunit 1ps;
  timeprecision 1fs;

  real r1_ohm, c1_f, c2_f;

  // Exact update of vctrl (v2) and the C1 node (v1) over h for a constant current i into vctrl and a
  // conductance g from vctrl to vtap.
  function automatic void advance(inout real v2, inout real v1, input real i, input real g, input real vtap,
                                  input real h);
    real total, charge_mean, difference, tau, final_difference;
    real a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, equilibrium, x2, x1;

    // no conductance: the mean ramps, the difference settles with R1 and C1 in series with C2
    if (g == 0.0) begin
      total = c1_f + c2_f;
      charge_mean = (c1_f * v1 + c2_f * v2) / total + i * h / total;
      tau = r1_ohm * c1_f * c2_f / total;
      final_difference = i * r1_ohm * c1_f / total;
      difference = final_difference + (v2 - v1 - final_difference) * $exp(-h / tau);
      v2 = charge_mean + difference * c1_f / total;
      v1 = charge_mean - difference * c2_f / total;
      return;
    end

    // with a conductance: two real poles, both nodes settle to vtap + i/g
    a11 = -(g + 1.0 / r1_ohm) / c2_f;
    a12 = 1.0 / (r1_ohm * c2_f);
    a21 = 1.0 / (r1_ohm * c1_f);
    a22 = -1.0 / (r1_ohm * c1_f);
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);
    equilibrium = vtap + i / g;
    x2 = v2 - equilibrium;
    x1 = v1 - equilibrium;
    v2 = equilibrium + (e1 * ((a11 - l2) * x2 + a12 * x1) - e2 * ((a11 - l1) * x2 + a12 * x1)) / (l1 - l2);
    v1 = equilibrium + (e1 * (a21 * x2 + (a22 - l2) * x1) - e2 * (a21 * x2 + (a22 - l1) * x1)) / (l1 - l2);
  endfunction
endpackage
