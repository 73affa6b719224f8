// Window comparators on vctrl, clocked on the falling reference edge
package vwin;
  timeunit 1ps;
  timeprecision 1fs;

  real hi_ratio, lo_ratio, decision_s;

  function automatic bit above(real vctrl, real supply);
    return vctrl > hi_ratio * supply;
  endfunction

  function automatic bit below(real vctrl, real supply);
    return vctrl < lo_ratio * supply;
  endfunction
endpackage
