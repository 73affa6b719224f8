// Stored calibration, one entry per N = 10..20: band, trim and the gain counts times N.
// A count times N does not depend on N, so any entry's counts describe its band at every N.
// The find port returns the entry of lowest N that holds a given band.
module pll_store (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        write,
  input  logic [4:0]  write_n,
  input  logic [3:0]  write_band,
  input  logic [4:0]  write_trim,
  input  logic [15:0] write_f_lo,
  input  logic [15:0] write_f_hi,
  input  logic [10:0] clear,

  input  logic [4:0]  read_n,
  output logic        read_valid,
  output logic [3:0]  read_band,
  output logic [4:0]  read_trim,
  output logic [15:0] read_f_lo,
  output logic [15:0] read_f_hi,

  input  logic [3:0]  find_band,
  output logic        found,
  output logic [4:0]  found_n,
  output logic [4:0]  found_trim,
  output logic [15:0] found_f_lo,
  output logic [15:0] found_f_hi,

  output logic [10:0] valid
);

  localparam int ENTRIES = 11;
  localparam int N_LOW   = 10;

  logic [3:0]  band [ENTRIES];
  logic [4:0]  trim [ENTRIES];
  logic [15:0] f_lo [ENTRIES];
  logic [15:0] f_hi [ENTRIES];
  logic [4:0]  read_index;
  logic        read_inside;

  // a clear in the same cycle as a write wins
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid <= '0;
      for (int k = 0; k < ENTRIES; k++) begin
        band[k] <= '0;
        trim[k] <= '0;
        f_lo[k] <= '0;
        f_hi[k] <= '0;
      end
    end else begin
      for (int k = 0; k < ENTRIES; k++)
        if (write && write_n == 5'(k + N_LOW)) begin
          valid[k] <= !clear[k];
          band[k]  <= write_band;
          trim[k]  <= write_trim;
          f_lo[k]  <= write_f_lo;
          f_hi[k]  <= write_f_hi;
        end else if (clear[k]) begin
          valid[k] <= 1'b0;
        end
    end

  // entry of the target N
  assign read_inside = read_n >= 5'(N_LOW) && read_n < 5'(N_LOW + ENTRIES);
  assign read_index  = read_inside ? read_n - 5'(N_LOW) : '0;
  assign read_valid  = read_inside && valid[read_index[3:0]];
  assign read_band   = band[read_index[3:0]];
  assign read_trim   = trim[read_index[3:0]];
  assign read_f_lo   = f_lo[read_index[3:0]];
  assign read_f_hi   = f_hi[read_index[3:0]];

  // lowest N holding find_band
  always_comb begin
    found      = 1'b0;
    found_n    = '0;
    found_trim = '0;
    found_f_lo = '0;
    found_f_hi = '0;
    for (int k = ENTRIES - 1; k >= 0; k--)
      if (valid[k] && band[k] == find_band) begin
        found      = 1'b1;
        found_n    = 5'(k + N_LOW);
        found_trim = trim[k];
        found_f_lo = f_lo[k];
        found_f_hi = f_hi[k];
      end
  end

endmodule
