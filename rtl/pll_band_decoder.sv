// Band code to thermometer lines for the VCO capacitor bank
module pll_band_decoder (
  input  logic [3:0]  band,
  output logic [14:0] band_th
);

  always_comb begin
    for (int k = 0; k < 15; k++)
      band_th[k] = (band <= 4'(k));
  end

endmodule
