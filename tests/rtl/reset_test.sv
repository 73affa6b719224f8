// Reset test: unknown output bits of pll_logic after reset
`timescale 1ns/1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        reg_wr = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [14:0] band_th;
  logic [4:0]  icp;
  logic        cp_en, force_mid, force_lo, force_hi, oe;
  logic [3:0]  m;
  logic        s;
  logic        vwin_hi = 1'b0;
  logic        vwin_lo = 1'b0;
  logic        preset;
  logic [3:0]  preset_code;

  pll_logic dut (
    .ref_clk, .rst_n, .fb, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .band_th, .icp, .cp_en, .force_mid, .force_lo, .force_hi, .oe, .m, .s,
    .vwin_hi, .vwin_lo, .preset, .preset_code
  );

  // reference at 250 MHz, feedback free-running and unrelated
  always #2 ref_clk = ~ref_clk;
  always #1.37 fb = ~fb;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    int unknown;

    unknown = 0;
    repeat (10) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);

    // every output port, and the read port at every address
    @(negedge ref_clk);
    unknown += unknown_bits(16'(band_th), 15);
    unknown += unknown_bits(16'(icp), 5);
    unknown += unknown_bits(16'({cp_en, force_mid, force_lo, force_hi, oe}), 5);
    unknown += unknown_bits(16'({m, s}), 5);
    unknown += unknown_bits(16'({preset, preset_code}), 5);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1 unknown += unknown_bits(reg_rdata, 16);
    end

    $display("reset_unknown_bits = %0d", unknown);
    $finish;
  end

endmodule
