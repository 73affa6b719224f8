// Feedback edge counter, read in the reference domain.
// A Gray counter runs on fb, so only one bit moves per edge and its lowest bit
// toggles at fb/4. Each bit passes a two-flop synchroniser into ref_clk and is
// converted back to binary there, so window counts are taken as differences.
module pll_fb_counter #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             fb,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [1:0]       fb_reset_sync;
  logic             fb_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary_sync;

  // reset release retimed to fb
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign fb_rst_n = fb_reset_sync[1];

  // Gray counter on fb
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // two-flop synchroniser
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < WIDTH; i++)
      binary_sync[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) count <= '0;
    else            count <= binary_sync;

endmodule
