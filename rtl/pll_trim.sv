// Pump trim code from the gain counts, and its rescaling on an N change.
// Calibration gives round(TRIM_K / (count_hi - count_lo)); a fast-path N change
// gives round(code * n_new / n_cal). Both are one restoring division of
// (2 * numerator + denominator) by (2 * denominator), one quotient bit a cycle,
// and the result is clamped to 1..31.
module pll_trim #(
  parameter int TRIM_K = 1780
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_calibrate,
  input  logic        start_rescale,
  input  logic        cancel,
  input  logic [10:0] count_lo,
  input  logic [10:0] count_hi,
  input  logic [4:0]  code_calibrated,
  input  logic [4:0]  n_new,
  input  logic [4:0]  n_calibrated,
  output logic [4:0]  code,
  output logic        done
);

  localparam int DIVIDE_WIDTH = 16;

  logic [DIVIDE_WIDTH-1:0] dividend;
  logic [DIVIDE_WIDTH-1:0] divisor;
  logic [DIVIDE_WIDTH-1:0] quotient;
  logic [DIVIDE_WIDTH:0]   remainder;
  logic [DIVIDE_WIDTH:0]   remainder_shifted;
  logic [4:0]              bits_left;
  logic [11:0]             gain_difference;
  logic                    dividing;
  logic                    finishing;

  assign gain_difference   = {1'b0, count_hi} - {1'b0, count_lo};
  assign remainder_shifted = {remainder[DIVIDE_WIDTH-1:0], dividend[DIVIDE_WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dividend  <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remainder <= '0;
      bits_left <= '0;
      dividing  <= 1'b0;
      finishing <= 1'b0;
      done      <= 1'b0;
      code      <= '0;
    end else begin
      done <= 1'b0;

      if (cancel) begin
        dividing  <= 1'b0;
        finishing <= 1'b0;
      end else if (start_calibrate || start_rescale) begin
        // round to nearest by adding half the divisor
        if (start_calibrate) begin
          dividend <= DIVIDE_WIDTH'(2 * TRIM_K) + DIVIDE_WIDTH'(gain_difference);
          divisor  <= DIVIDE_WIDTH'(gain_difference) << 1;
        end else begin
          dividend <= (DIVIDE_WIDTH'(code_calibrated) * DIVIDE_WIDTH'(n_new) << 1)
                      + DIVIDE_WIDTH'(n_calibrated);
          divisor  <= DIVIDE_WIDTH'(n_calibrated) << 1;
        end
        quotient  <= '0;
        remainder <= '0;
        bits_left <= 5'(DIVIDE_WIDTH);
        dividing  <= 1'b1;
        finishing <= 1'b0;
      end else if (dividing) begin
        dividend <= dividend << 1;
        if (remainder_shifted >= {1'b0, divisor}) begin
          remainder <= remainder_shifted - {1'b0, divisor};
          quotient  <= {quotient[DIVIDE_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= remainder_shifted;
          quotient  <= {quotient[DIVIDE_WIDTH-2:0], 1'b0};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 5'd1) begin
          dividing  <= 1'b0;
          finishing <= 1'b1;
        end
      end else if (finishing) begin
        finishing <= 1'b0;
        done      <= 1'b1;
        if (quotient == '0)                       code <= 5'd1;
        else if (quotient > DIVIDE_WIDTH'(31))    code <= 5'd31;
        else                                      code <= quotient[4:0];
      end
    end

endmodule
