// Pump trim and the other rounded quotients of the logic, on one restoring divider.
// Calibration gives round(TRIM_K / (count_hi - count_lo)) and an N change round(code * n_new / n_cal), both
// clamped to 1..31. A borrowed entry's trim is the first from the entry's counts followed by the second. A band
// step also asks for its two counts at n_new, round(F / n_new) clamped to 0..2047, which run after any trim.
// Every quotient is round(a / b) = floor((2 a + b) / (2 b)), one quotient bit a cycle.
module pll_trim #(
  parameter int TRIM_K = 1780
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_calibrate,
  input  logic        start_rescale,
  input  logic        start_borrow,
  input  logic        start_counts,
  input  logic        cancel,
  input  logic [10:0] count_lo,
  input  logic [10:0] count_hi,
  input  logic [4:0]  code_calibrated,
  input  logic [4:0]  n_new,
  input  logic [4:0]  n_calibrated,
  input  logic [15:0] f_lo,
  input  logic [15:0] f_hi,
  output logic [4:0]  code,
  output logic        done,
  output logic [10:0] count,
  output logic        count_lo_done,
  output logic        count_hi_done,
  output logic        busy
);

  localparam int DIVIDE_WIDTH = 16;

  typedef enum logic [1:0] {TRIM, DERIVE, COUNT_LO, COUNT_HI} operation_t;

  operation_t              operation;
  operation_t              load_operation;
  logic                    load;
  logic [15:0]             numerator;
  logic [11:0]             denominator;
  logic [16:0]             dividend_full;
  logic [DIVIDE_WIDTH-1:0] dividend;
  logic [12:0]             divisor;
  logic [DIVIDE_WIDTH-1:0] quotient;
  logic [12:0]             remainder;
  logic [13:0]             remainder_shifted;
  logic [4:0]              bits_left;
  logic [11:0]             gain_difference;
  logic [4:0]              quotient_code;
  logic [4:0]              rescale_code;
  logic                    dividing;
  logic                    finishing;
  logic                    rescale_pending;
  logic [1:0]              counts_left;
  logic                    idle;
  logic                    starting;

  assign gain_difference   = {1'b0, count_hi} - {1'b0, count_lo};
  assign remainder_shifted = {remainder, dividend[DIVIDE_WIDTH-1]};
  assign quotient_code     = (quotient == '0) ? 5'd1 : (quotient > DIVIDE_WIDTH'(31)) ? 5'd31 : quotient[4:0];
  assign idle              = !dividing && !finishing;
  assign starting          = start_calibrate || start_rescale || start_borrow;
  assign busy              = !idle || rescale_pending || counts_left != 2'd0;
  assign rescale_code      = start_rescale ? code_calibrated : code;

  // operands of a division that starts this cycle
  always_comb begin
    load           = 1'b1;
    load_operation = TRIM;
    numerator      = 16'(TRIM_K);
    denominator    = gain_difference;
    if (start_calibrate) begin
      load_operation = TRIM;
    end else if (start_borrow) begin
      load_operation = DERIVE;
    end else if (start_rescale || rescale_pending) begin
      numerator   = 16'(rescale_code) * 16'(n_new);
      denominator = 12'(n_calibrated);
    end else if (idle && counts_left != 2'd0) begin
      if (counts_left == 2'd2) begin
        load_operation = COUNT_LO;
        numerator      = f_lo;
      end else begin
        load_operation = COUNT_HI;
        numerator      = f_hi;
      end
      denominator = 12'(n_new);
    end else begin
      load = 1'b0;
    end
  end

  // 2 a + b takes 17 bits for a count, so its top bit starts the remainder. It is below the divisor 2 b.
  assign dividend_full = {numerator, 1'b0} + 17'(denominator);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      operation       <= TRIM;
      dividend        <= '0;
      divisor         <= '0;
      quotient        <= '0;
      remainder       <= '0;
      bits_left       <= '0;
      dividing        <= 1'b0;
      finishing       <= 1'b0;
      rescale_pending <= 1'b0;
      counts_left     <= '0;
      done            <= 1'b0;
      code            <= '0;
      count           <= '0;
      count_lo_done   <= 1'b0;
      count_hi_done   <= 1'b0;
    end else begin
      done          <= 1'b0;
      count_lo_done <= 1'b0;
      count_hi_done <= 1'b0;

      if (cancel) begin
        dividing        <= 1'b0;
        finishing       <= 1'b0;
        rescale_pending <= 1'b0;
        counts_left     <= '0;
      end else begin
        if (starting)          counts_left <= start_counts ? 2'd2 : 2'd0;
        else if (start_counts) counts_left <= 2'd2;

        if (load) begin
          operation <= load_operation;
          dividend  <= dividend_full[DIVIDE_WIDTH-1:0];
          divisor   <= {denominator, 1'b0};
          quotient  <= '0;
          remainder <= 13'(dividend_full[16]);
          bits_left <= 5'(DIVIDE_WIDTH);
          dividing  <= 1'b1;
          finishing       <= 1'b0;
          rescale_pending <= 1'b0;
          if (!starting && (load_operation == COUNT_LO || load_operation == COUNT_HI))
            counts_left <= counts_left - 1'b1;
        end else if (dividing) begin
          dividend <= dividend << 1;
          if (remainder_shifted >= {1'b0, divisor}) begin
            remainder <= 13'(remainder_shifted - {1'b0, divisor});
            quotient  <= {quotient[DIVIDE_WIDTH-2:0], 1'b1};
          end else begin
            remainder <= remainder_shifted[12:0];
            quotient  <= {quotient[DIVIDE_WIDTH-2:0], 1'b0};
          end
          bits_left <= bits_left - 1'b1;
          if (bits_left == 5'd1) begin
            dividing  <= 1'b0;
            finishing <= 1'b1;
          end
        end else if (finishing) begin
          finishing <= 1'b0;
          case (operation)
            TRIM: begin
              done <= 1'b1;
              code <= quotient_code;
            end
            DERIVE: begin
              code            <= quotient_code;
              rescale_pending <= 1'b1;
            end
            default: begin
              count         <= (quotient > DIVIDE_WIDTH'(2047)) ? 11'd2047 : quotient[10:0];
              count_lo_done <= operation == COUNT_LO;
              count_hi_done <= operation == COUNT_HI;
            end
          endcase
        end
      end
    end

endmodule
