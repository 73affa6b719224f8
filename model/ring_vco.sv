// Ring oscillator: frequency against band and vctrl, from the vco bench table
package ring_vco;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int BANDS = 16;
  localparam int MAX_POINTS = 256;

  int  points;
  real vctrl_v[MAX_POINTS];
  real freq_hz[BANDS][MAX_POINTS];

  // Linear in vctrl between table points, held at the table's ends.
  function automatic real frequency(int band, real vctrl);
    int low, high, middle;
    real x;
    if (vctrl <= vctrl_v[0]) return freq_hz[band][0];
    if (vctrl >= vctrl_v[points-1]) return freq_hz[band][points-1];
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (vctrl_v[middle] <= vctrl) low = middle;
      else high = middle;
    end
    x = (vctrl - vctrl_v[low]) / (vctrl_v[high] - vctrl_v[low]);
    return freq_hz[band][low] + x * (freq_hz[band][high] - freq_hz[band][low]);
  endfunction
endpackage
