// Tri-state detector and steering pump: code current times compliance at vctrl
package pfd_pump;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int CODES = 32;
  localparam int MAX_POINTS = 256;

  real code_up_a[CODES];
  real code_dn_a[CODES];
  int  points;
  real compliance_v[MAX_POINTS];
  real compliance_up[MAX_POINTS];
  real compliance_dn[MAX_POINTS];
  real reset_s;

  // detector state
  bit  up, dn, resetting;
  real reset_at;

  function automatic real interpolate(bit upper, real vctrl);
    int i;
    real x, low, high;
    if (vctrl <= compliance_v[0]) return upper ? compliance_up[0] : compliance_dn[0];
    if (vctrl >= compliance_v[points-1]) return upper ? compliance_up[points-1] : compliance_dn[points-1];
    i = 0;
    while (compliance_v[i+1] < vctrl) i++;
    x = (vctrl - compliance_v[i]) / (compliance_v[i+1] - compliance_v[i]);
    low = upper ? compliance_up[i] : compliance_dn[i];
    high = upper ? compliance_up[i+1] : compliance_dn[i+1];
    return low + x * (high - low);
  endfunction

  // Current into vctrl. With the pump disabled both halves go to the dump node. The source half's compliance is
  // its headroom under the supply, so a supply below the corner's moves its curve down by supply_drop, and it
  // never drives vctrl past the supply. The sink half works from ground and stays put.
  function automatic real current(int code, bit enable, real vctrl, real supply_drop);
    real total;
    if (!enable) return 0.0;
    total = 0.0;
    if (up) total += code_up_a[code] * interpolate(1, vctrl + supply_drop);
    if (dn) total -= code_dn_a[code] * interpolate(0, vctrl);
    return total;
  endfunction

  // Up from the ref edge, dn from the fb edge, both cleared reset_s after the later one. Edges that come
  // while a flop is already set or the reset is running are lost, as in the NAND detector.
  function automatic void ref_edge(real t);
    if (resetting || up) return;
    up = 1;
    if (dn) begin
      resetting = 1;
      reset_at = t + reset_s;
    end
  endfunction

  function automatic void fb_edge(real t);
    if (resetting || dn) return;
    dn = 1;
    if (up) begin
      resetting = 1;
      reset_at = t + reset_s;
    end
  endfunction

  function automatic void clear();
    up = 0;
    dn = 0;
    resetting = 0;
  endfunction
endpackage
