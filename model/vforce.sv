// Forcing switches: a tap of the ladder through r_ohm while its line is high
package vforce;
  timeunit 1ps;
  timeprecision 1fs;

  real mid_v, lo_v, hi_v, r_ohm;

  function automatic int lines_high(bit mid, bit lo, bit hi);
    int lines;
    lines = 0;
    if (mid) lines++;
    if (lo) lines++;
    if (hi) lines++;
    return lines;
  endfunction

  function automatic real conductance(bit mid, bit lo, bit hi);
    return lines_high(mid, lo, hi) / r_ohm;
  endfunction

  // Thevenin tap of the lines that are high (their mean when more than one is, which the model flags).
  function automatic real tap(bit mid, bit lo, bit hi);
    real sum;
    if (lines_high(mid, lo, hi) == 0) return 0.0;
    sum = 0.0;
    if (mid) sum += mid_v;
    if (lo) sum += lo_v;
    if (hi) sum += hi_v;
    return sum / lines_high(mid, lo, hi);
  endfunction
endpackage
