// Ring oscillator: frequency against band and vctrl, from the vco bench table
package ring_vco;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int BANDS = 16;
  localparam int MAX_POINTS = 256;
  localparam int MAX_CONDITIONS = 16;

  int  points;
  real vctrl_v[MAX_POINTS];
  real freq_hz[BANDS][MAX_POINTS];

  // Temperature and supply gains of each band against the corner's own temperature and supply, measured at a few
  // control voltages given as fractions of the supply.
  int  vctrls;
  real vctrl_ratio[MAX_CONDITIONS];
  int  temps;
  real temp_c[MAX_CONDITIONS];
  real temp_ratio[BANDS][MAX_CONDITIONS][MAX_CONDITIONS];
  int  supplies;
  real supply_v[MAX_CONDITIONS];
  real supply_ratio[BANDS][MAX_CONDITIONS][MAX_CONDITIONS];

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

  // the point at or below x among the first count of at, and the weight of the one above, held beyond the ends
  function automatic int below(const ref real at[MAX_CONDITIONS], input int count, input real x);
    int low;
    if (count < 2 || x <= at[0]) return 0;
    if (x >= at[count-1]) return count - 2;
    low = 0;
    while (x > at[low+1]) low++;
    return low;
  endfunction

  function automatic real weight(const ref real at[MAX_CONDITIONS], input int count, input int low, input real x);
    if (count < 2 || x <= at[0]) return 0.0;
    if (x >= at[count-1]) return 1.0;
    return (x - at[low]) / (at[low+1] - at[low]);
  endfunction

  // one row of ratios at one vctrl point, linear between the conditions
  function automatic real along(real left, real right, real share);
    return left + share * (right - left);
  endfunction

  // gT(band, T, vctrl) and gV(band, V, vctrl): linear in the condition and in vctrl / V, held beyond the points
  function automatic real temp_gain(int band, real celsius, real position);
    int i, j, i2, j2;
    real u, w, low_row, high_row;
    i = below(vctrl_ratio, vctrls, position);
    u = weight(vctrl_ratio, vctrls, i, position);
    j = below(temp_c, temps, celsius);
    w = weight(temp_c, temps, j, celsius);
    i2 = vctrls < 2 ? i : i + 1;
    j2 = temps < 2 ? j : j + 1;
    low_row = along(temp_ratio[band][i][j], temp_ratio[band][i][j2], w);
    high_row = along(temp_ratio[band][i2][j], temp_ratio[band][i2][j2], w);
    return along(low_row, high_row, u);
  endfunction

  function automatic real supply_gain(int band, real volts, real position);
    int i, j, i2, j2;
    real u, w, low_row, high_row;
    i = below(vctrl_ratio, vctrls, position);
    u = weight(vctrl_ratio, vctrls, i, position);
    j = below(supply_v, supplies, volts);
    w = weight(supply_v, supplies, j, volts);
    i2 = vctrls < 2 ? i : i + 1;
    j2 = supplies < 2 ? j : j + 1;
    low_row = along(supply_ratio[band][i][j], supply_ratio[band][i][j2], w);
    high_row = along(supply_ratio[band][i2][j], supply_ratio[band][i2][j2], w);
    return along(low_row, high_row, u);
  endfunction
endpackage
