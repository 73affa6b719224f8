// Stored calibration, one entry per N = 10..20: the band and its two gain counts at the entry's own N.
// The trim and the counts times N are derived from these where an entry is read.
module pll_store (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        write,
  input  logic [4:0]  write_n,
  input  logic [3:0]  write_band,
  input  logic [10:0] write_count_lo,
  input  logic [10:0] write_count_hi,
  input  logic [10:0] clear,

  input  logic [4:0]  read_n,
  output logic        read_valid,
  output logic [3:0]  read_band,
  output logic [10:0] read_count_lo,
  output logic [10:0] read_count_hi,

  output logic [10:0] valid
);

  localparam int ENTRIES = 11;
  localparam int N_LOW   = 10;

  logic [3:0]  band     [ENTRIES];
  logic [10:0] count_lo [ENTRIES];
  logic [10:0] count_hi [ENTRIES];
  logic [4:0]  read_index;
  logic        read_inside;

  // Only the valid bits are reset. An entry's data is read only while its valid bit is set, so the data flops
  // go without reset, which keeps them the kit's plain flip-flop. A clear in the same cycle as a write wins.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) valid <= '0;
    else
      for (int k = 0; k < ENTRIES; k++)
        if (write && write_n == 5'(k + N_LOW)) valid[k] <= !clear[k];
        else if (clear[k])                     valid[k] <= 1'b0;

  always_ff @(posedge clk)
    for (int k = 0; k < ENTRIES; k++)
      if (write && write_n == 5'(k + N_LOW)) begin
        band[k]     <= write_band;
        count_lo[k] <= write_count_lo;
        count_hi[k] <= write_count_hi;
      end

  // entry of the read N
  assign read_inside   = read_n >= 5'(N_LOW) && read_n < 5'(N_LOW + ENTRIES);
  assign read_index    = read_inside ? read_n - 5'(N_LOW) : '0;
  assign read_valid    = read_inside && valid[read_index[3:0]];
  assign read_band     = band[read_index[3:0]];
  assign read_count_lo = count_lo[read_index[3:0]];
  assign read_count_hi = count_hi[read_index[3:0]];

endmodule
