// Preset DAC: a tap of the resistor string through r_ohm while preset is high
package vpreset;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int CODES = 16;

  real tap_v[CODES];
  real r_ohm;

  function automatic real conductance(bit preset);
    return preset ? 1.0 / r_ohm : 0.0;
  endfunction

  // taps were measured at the corner's supply and follow the supply as a ratio of it
  function automatic real tap(int code, real supply_scale);
    return tap_v[code] * supply_scale;
  endfunction
endpackage
