// Preset code for a predicted lock point: round(8 p + 4) clamped to 0..15, with
// p = (F_target - F_lo) / (F_hi - F_lo) in tap units. The target comes in as 16 F_target,
// so the thresholds of the window comparators (26/16 and -10/16) stay exact. The code is
// floor((2 T + 18 F_hi - 50 F_lo) / (4 (F_hi - F_lo))) for T = 16 F_target, found by a
// restoring division of five quotient bits, one a cycle.
module pll_predict (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               cancel,
  input  logic signed [23:0] target,
  input  logic [15:0]        f_lo,
  input  logic [15:0]        f_hi,
  output logic [3:0]         code,
  output logic               done
);

  // The numerator stays within 24 signed bits for every target and 16-bit F the sequencer gives, and it is
  // divided only once it lies below 64 (F_hi - F_lo), which takes 22.
  localparam int WIDTH        = 24;
  localparam int DIVIDE_WIDTH = 22;

  logic signed [WIDTH-1:0]  numerator;
  logic        [WIDTH-1:0]  denominator;
  logic [DIVIDE_WIDTH-1:0]  remainder;
  logic [DIVIDE_WIDTH-1:0]  divisor;
  logic        [4:0]       quotient;
  logic        [2:0]       bits_left;
  logic                    dividing;
  logic                    finishing;

  // 18 F_hi and 50 F_lo as shifts and adds
  assign numerator   = (target << 1) + (WIDTH'(f_hi) << 4) + (WIDTH'(f_hi) << 1)
                       - (WIDTH'(f_lo) << 5) - (WIDTH'(f_lo) << 4) - (WIDTH'(f_lo) << 1);
  assign denominator = (WIDTH'(f_hi) - WIDTH'(f_lo)) << 2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      done      <= 1'b0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      dividing  <= 1'b0;
      finishing <= 1'b0;
    end else begin
      done <= 1'b0;

      // a start beats a cancel in the same cycle, since the stored path starts as it cancels the rest
      if (start) begin
        dividing  <= 1'b0;
        finishing <= 1'b0;
        if (f_hi <= f_lo) begin
          code <= 4'd8;
          done <= 1'b1;
        end else if (numerator < 0) begin
          code <= 4'd0;
          done <= 1'b1;
        end else if (unsigned'(numerator) >= denominator << 4) begin
          code <= 4'd15;
          done <= 1'b1;
        end else begin
          remainder <= DIVIDE_WIDTH'(unsigned'(numerator));
          divisor   <= DIVIDE_WIDTH'(denominator << 3);
          quotient  <= '0;
          bits_left <= 3'd4;
          dividing  <= 1'b1;
        end
      end else if (cancel) begin
        dividing  <= 1'b0;
        finishing <= 1'b0;
      end else if (dividing) begin
        if (remainder >= divisor) begin
          remainder <= remainder - divisor;
          quotient  <= {quotient[3:0], 1'b1};
        end else begin
          quotient  <= {quotient[3:0], 1'b0};
        end
        divisor   <= divisor >> 1;
        bits_left <= bits_left - 1'b1;
        if (bits_left == 3'd1) begin
          dividing  <= 1'b0;
          finishing <= 1'b1;
        end
      end else if (finishing) begin
        finishing <= 1'b0;
        done      <= 1'b1;
        code      <= quotient[3:0];
      end
    end

endmodule
