// Register block: ctrl, status, band, trim and the two gain counts
module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic        reg_wr,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // to the sequencer
  output logic [4:0]  n_target,
  output logic        start_request,
  output logic        start_write,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [10:0] count_lo,
  output logic [10:0] count_hi,

  // from the sequencer and its blocks
  input  logic        band_load,
  input  logic [3:0]  band_value,
  input  logic        trim_load,
  input  logic [4:0]  trim_value,
  input  logic        gain_load,
  input  logic [10:0] gain_lo_value,
  input  logic [10:0] gain_hi_value,
  input  logic        lost_lock_set,
  input  logic        calibrated,
  input  logic        locked,
  input  logic        err_range,
  input  logic        busy,
  input  logic        fast
);

  localparam logic [2:0] ADDR_CTRL    = 3'd0;
  localparam logic [2:0] ADDR_STATUS  = 3'd1;
  localparam logic [2:0] ADDR_BAND    = 3'd2;
  localparam logic [2:0] ADDR_TRIM    = 3'd3;
  localparam logic [2:0] ADDR_GAIN_LO = 3'd4;
  localparam logic [2:0] ADDR_GAIN_HI = 3'd5;

  logic lost_lock;

  assign start_write = reg_wr && reg_addr == ADDR_CTRL && reg_wdata[8];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_target      <= 5'd16;
      start_request <= 1'b0;
      band          <= '0;
      trim          <= '0;
      count_lo      <= '0;
      count_hi      <= '0;
      lost_lock     <= 1'b0;
    end else begin
      start_request <= start_write;

      if (reg_wr && reg_addr == ADDR_CTRL)
        n_target <= reg_wdata[4:0];

      // the sequencer wins over a test write in the same cycle
      if (band_load)                             band <= band_value;
      else if (reg_wr && reg_addr == ADDR_BAND)  band <= reg_wdata[3:0];

      if (trim_load)                             trim <= trim_value;
      else if (reg_wr && reg_addr == ADDR_TRIM)  trim <= reg_wdata[4:0];

      if (gain_load) begin
        count_lo <= gain_lo_value;
        count_hi <= gain_hi_value;
      end

      if (lost_lock_set)                                         lost_lock <= 1'b1;
      else if (reg_wr && reg_addr == ADDR_STATUS && reg_wdata[2]) lost_lock <= 1'b0;
    end

  // read
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {11'd0, n_target};
      ADDR_STATUS:  reg_rdata = {10'd0, fast, busy, err_range, lost_lock, locked, calibrated};
      ADDR_BAND:    reg_rdata = {12'd0, band};
      ADDR_TRIM:    reg_rdata = {11'd0, trim};
      ADDR_GAIN_LO: reg_rdata = {5'd0, count_lo};
      ADDR_GAIN_HI: reg_rdata = {5'd0, count_hi};
      default:      reg_rdata = 16'd0;
    endcase
  end

endmodule
