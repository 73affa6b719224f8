// Pulse-swallow divider: input cycles per fb period as counted on the transistor divider
package divider;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int MAX_TESTED = 64;
  localparam int N_LOW = 10;
  localparam int N_HIGH = 20;

  int  tested;
  real tested_hz[MAX_TESTED];
  int  counts[N_LOW:N_HIGH][MAX_TESTED];
  real fmax_hz;

  // Cycles of the VCO in the next fb period for code n, at the test frequency nearest f. Above fmax_hz the
  // prescaler drops every other input edge. 0 means the divider gave no fb edge on its bench.
  function automatic int effective_n(int n, real f);
    int nearest;
    if (n < N_LOW || n > N_HIGH) return n;
    if (f > fmax_hz) return 2 * n;
    nearest = 0;
    for (int i = 1; i < tested; i++)
      if ((tested_hz[i] - f) ** 2 < (tested_hz[nearest] - f) ** 2) nearest = i;
    if (counts[n][nearest] < 0) return 0;
    return counts[n][nearest];
  endfunction
endpackage
