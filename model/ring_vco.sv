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

  // temperature and supply gains of each band, relative to the corner's own temperature and supply
  int  temps;
  real temp_c[MAX_CONDITIONS];
  real temp_ratio[BANDS][MAX_CONDITIONS];
  int  supplies;
  real supply_v[MAX_CONDITIONS];
  real supply_ratio[BANDS][MAX_CONDITIONS];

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

  // gT(band, T) and gV(band, V), linear between the measured points and held beyond them
  function automatic real temp_gain(int band, real celsius);
    if (celsius <= temp_c[0]) return temp_ratio[band][0];
    for (int i = 1; i < temps; i++) begin
      if (celsius == temp_c[i]) return temp_ratio[band][i];
      if (celsius < temp_c[i])
        return temp_ratio[band][i-1] + (celsius - temp_c[i-1]) / (temp_c[i] - temp_c[i-1])
               * (temp_ratio[band][i] - temp_ratio[band][i-1]);
    end
    return temp_ratio[band][temps-1];
  endfunction

  function automatic real supply_gain(int band, real volts);
    if (volts <= supply_v[0]) return supply_ratio[band][0];
    for (int i = 1; i < supplies; i++) begin
      if (volts == supply_v[i]) return supply_ratio[band][i];
      if (volts < supply_v[i])
        return supply_ratio[band][i-1] + (volts - supply_v[i-1]) / (supply_v[i] - supply_v[i-1])
               * (supply_ratio[band][i] - supply_ratio[band][i-1]);
    end
    return supply_ratio[band][supplies-1];
  endfunction
endpackage
