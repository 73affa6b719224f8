// Register block: ctrl, status, band, trim, the two gain counts, the tracking count and the stored entries
module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic        reg_wr,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // to the sequencer and the store
  output logic [4:0]  n_target,
  output logic        recal,
  output logic        start_request,
  output logic        start_write,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [10:0] count_lo,
  output logic [10:0] count_hi,
  output logic [10:0] cal_clear,

  // from the sequencer and its blocks
  input  logic        band_load,
  input  logic [3:0]  band_value,
  input  logic        trim_load,
  input  logic [4:0]  trim_value,
  input  logic        gain_load,
  input  logic [10:0] gain_lo_value,
  input  logic [10:0] gain_hi_value,
  input  logic        lost_lock_set,
  input  logic        range_lost_set,
  input  logic        track_step,
  input  logic        calibrated,
  input  logic        locked,
  input  logic        err_range,
  input  logic        busy,
  input  logic        fast,
  input  logic        tracking,
  input  logic        stored,
  input  logic [10:0] cal_valid
);

  localparam logic [2:0] ADDR_CTRL        = 3'd0;
  localparam logic [2:0] ADDR_STATUS      = 3'd1;
  localparam logic [2:0] ADDR_BAND        = 3'd2;
  localparam logic [2:0] ADDR_TRIM        = 3'd3;
  localparam logic [2:0] ADDR_GAIN_LO     = 3'd4;
  localparam logic [2:0] ADDR_GAIN_HI     = 3'd5;
  localparam logic [2:0] ADDR_TRACK_COUNT = 3'd6;
  localparam logic [2:0] ADDR_CAL_VALID   = 3'd7;

  logic       lost_lock;
  logic       range_lost;
  logic [7:0] track_count;

  assign start_write = reg_wr && reg_addr == ADDR_CTRL && reg_wdata[8];
  assign cal_clear   = (reg_wr && reg_addr == ADDR_CAL_VALID) ? reg_wdata[10:0] : 11'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_target      <= 5'd16;
      recal         <= 1'b0;
      start_request <= 1'b0;
      band          <= '0;
      trim          <= '0;
      count_lo      <= '0;
      count_hi      <= '0;
      lost_lock     <= 1'b0;
      range_lost    <= 1'b0;
      track_count   <= '0;
    end else begin
      start_request <= start_write;

      if (reg_wr && reg_addr == ADDR_CTRL) begin
        n_target <= reg_wdata[4:0];
        recal    <= reg_wdata[9];
      end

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

      if (range_lost_set)                                         range_lost <= 1'b1;
      else if (reg_wr && reg_addr == ADDR_STATUS && reg_wdata[8]) range_lost <= 1'b0;

      if (track_step && track_count != 8'hff) track_count <= track_count + 1'b1;
    end

  // read
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:        reg_rdata = {6'd0, recal, 4'd0, n_target};
      ADDR_STATUS:      reg_rdata = {7'd0, range_lost, stored, tracking, fast, busy, err_range, lost_lock, locked,
                                     calibrated};
      ADDR_BAND:        reg_rdata = {12'd0, band};
      ADDR_TRIM:        reg_rdata = {11'd0, trim};
      ADDR_GAIN_LO:     reg_rdata = {5'd0, count_lo};
      ADDR_GAIN_HI:     reg_rdata = {5'd0, count_hi};
      ADDR_TRACK_COUNT: reg_rdata = {8'd0, track_count};
      default:          reg_rdata = {5'd0, cal_valid};
    endcase
  end

endmodule
