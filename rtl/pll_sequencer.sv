// Start-up sequencer and top-level state machine of the loop.
// From reset the loop is open with vctrl forced to mid-supply, and nothing moves
// until ctrl is written with start. Cold calibration launches the divider codes,
// settles, searches the band, measures its gain, sets the pump trim and closes
// the loop after another settle at mid-supply; an in-band N change only reloads
// the divider and rescales the trim. Loss of lock, a relock timeout, an
// unreachable target or an N outside 10..20 rerun the search or park in err_range.
module pll_sequencer #(
  parameter int SETTLE        = 512,
  parameter int GAIN_WINDOW   = 1024,
  parameter int RETRIES       = 3,
  parameter int P_MIN_PERCENT = -35,
  parameter int P_MAX_PERCENT = 135
) (
  input  logic        clk,
  input  logic        rst_n,

  // registers
  input  logic        start_request,
  input  logic [4:0]  n_target,
  input  logic [3:0]  band,
  input  logic [10:0] count_lo,
  input  logic [10:0] count_hi,

  // blocks
  input  logic        search_done,
  input  logic        search_fail,
  input  logic        gain_done,
  input  logic        trim_done,
  input  logic [4:0]  trim_code,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic        lock_timeout,
  output logic        cancel,
  output logic        search_start,
  output logic        gain_start,
  output logic        trim_start_calibrate,
  output logic        trim_start_rescale,
  output logic        lock_restart,
  output logic        band_load,
  output logic [3:0]  band_value,
  output logic        trim_load,
  output logic        lost_lock_set,

  // calibration state
  output logic [4:0]  n_calibrated,
  output logic [4:0]  trim_calibrated,
  output logic [4:0]  divider_code,

  // loop controls and status
  output logic        force_mid,
  output logic        cp_en,
  output logic        oe,
  output logic        calibrated,
  output logic        err_range,
  output logic        busy,
  output logic        fast
);

  localparam int TIMER_WIDTH = $clog2(SETTLE + 1);
  localparam int RETRY_WIDTH = $clog2(RETRIES + 1);

  typedef enum logic [3:0] {
    IDLE, SETTLE_MID, SEARCH, GAIN, CHECK, SETTLE_CLOSE, CLOSED, RESCALE, ERROR
  } state_t;

  state_t                 state;
  state_t                 state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [RETRY_WIDTH-1:0] retries;
  logic                   stepped;
  logic                   trim_ready;
  logic [4:0]             n_active;

  logic                   go_cold;
  logic                   go_error;
  logic                   go_fast;
  logic                   retry;
  logic                   launch;
  logic [4:0]             n_launch;
  logic                   close_loop;
  logic                   n_valid;

  localparam logic [1:0] INSIDE  = 2'd0;
  localparam logic [1:0] BELOW   = 2'd1;
  localparam logic [1:0] ABOVE   = 2'd2;
  localparam logic [1:0] NO_GAIN = 2'd3;

  // Predicted lock position p = (GAIN_WINDOW * n_new / n_cal - lo) / (hi - lo)
  // against [P_MIN, P_MAX] percent. With hi > lo and n_cal > 0, p < P_MIN / 100
  // exactly when 100 * x < P_MIN * y, for x = GAIN_WINDOW * n_new - lo * n_cal
  // and y = (hi - lo) * n_cal, and likewise at P_MAX. The factors are divided by
  // their common divisor (5 here), which shortens the sums. One copy serves both
  // the gain check (n_new = n_cal) and an N change.
  function automatic int common_divisor(int a, int b);
    int rest;
    a = (a < 0) ? -a : a;
    b = (b < 0) ? -b : b;
    while (b != 0) begin
      rest = a % b;
      a    = b;
      b    = rest;
    end
    return a;
  endfunction

  localparam int SCALE         = common_divisor(common_divisor(100, P_MIN_PERCENT), P_MAX_PERCENT);
  localparam int PRODUCT_WIDTH = 28;

  logic [4:0]                       position_n_new;
  logic [4:0]                       position_n_cal;
  logic [10:0]                      gain_span;
  logic [15:0]                      lo_scaled;
  logic [15:0]                      span_scaled;
  logic signed [PRODUCT_WIDTH-1:0]  offset;
  logic signed [PRODUCT_WIDTH-1:0]  margin_min;
  logic signed [PRODUCT_WIDTH-1:0]  margin_max;
  logic [1:0]                       position;

  assign position_n_new = (state == CHECK) ? n_active : n_target;
  assign position_n_cal = (state == CHECK) ? n_active : n_calibrated;
  assign gain_span      = count_hi - count_lo;
  assign lo_scaled      = count_lo * position_n_cal;
  assign span_scaled    = gain_span * position_n_cal;
  assign offset         = PRODUCT_WIDTH'(GAIN_WINDOW) * PRODUCT_WIDTH'(position_n_new) - PRODUCT_WIDTH'(lo_scaled);
  assign margin_min     = PRODUCT_WIDTH'(100 / SCALE) * offset
                          - PRODUCT_WIDTH'(P_MIN_PERCENT / SCALE) * PRODUCT_WIDTH'(span_scaled);
  assign margin_max     = PRODUCT_WIDTH'(100 / SCALE) * offset
                          - PRODUCT_WIDTH'(P_MAX_PERCENT / SCALE) * PRODUCT_WIDTH'(span_scaled);

  always_comb begin
    if (count_hi <= count_lo || position_n_cal == 5'd0) position = NO_GAIN;
    else if (margin_min < 0)                            position = BELOW;
    else if (margin_max > 0)                            position = ABOVE;
    else                                                position = INSIDE;
  end

  assign n_valid = (n_target >= 5'd10) && (n_target <= 5'd20);

  // next state and strobes
  always_comb begin
    state_next           = state;
    go_cold              = 1'b0;
    go_error             = 1'b0;
    go_fast              = 1'b0;
    retry                = 1'b0;
    n_launch             = n_active;
    close_loop           = 1'b0;
    search_start         = 1'b0;
    gain_start           = 1'b0;
    trim_start_calibrate = 1'b0;
    band_load            = 1'b0;
    band_value           = band;
    trim_load            = 1'b0;
    lost_lock_set        = 1'b0;

    if (start_request) begin
      n_launch = n_target;
      if (!n_valid)
        go_error = 1'b1;
      else if ((state == CLOSED || state == RESCALE) && position == INSIDE)
        go_fast = 1'b1;
      else
        go_cold = 1'b1;
    end else begin
      case (state)
        SETTLE_MID:
          if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
            state_next   = SEARCH;
            search_start = 1'b1;
          end

        SEARCH:
          if (search_fail) begin
            go_error = 1'b1;
          end else if (search_done) begin
            state_next = GAIN;
            gain_start = 1'b1;
          end

        GAIN:
          if (gain_done) state_next = CHECK;

        // one band step toward the target, then err_range if still outside
        CHECK:
          case (position)
            INSIDE: begin
              state_next           = SETTLE_CLOSE;
              trim_start_calibrate = 1'b1;
            end
            BELOW:
              if (stepped || band == 4'd0) begin
                go_error = 1'b1;
              end else begin
                state_next = GAIN;
                gain_start = 1'b1;
                band_load  = 1'b1;
                band_value = band - 1'b1;
              end
            ABOVE:
              if (stepped || band == 4'd15) begin
                go_error = 1'b1;
              end else begin
                state_next = GAIN;
                gain_start = 1'b1;
                band_load  = 1'b1;
                band_value = band + 1'b1;
              end
            default:
              go_error = 1'b1;
          endcase

        SETTLE_CLOSE: begin
          if (trim_done) trim_load = 1'b1;
          if (timer >= TIMER_WIDTH'(SETTLE - 1) && trim_ready) begin
            state_next = CLOSED;
            close_loop = 1'b1;
          end
        end

        CLOSED:
          if (lock_lost) begin
            lost_lock_set = 1'b1;
            go_cold       = 1'b1;
          end else if (lock_timeout) begin
            if (retries == RETRY_WIDTH'(RETRIES)) go_error = 1'b1;
            else begin
              retry   = 1'b1;
              go_cold = 1'b1;
            end
          end

        RESCALE:
          if (trim_done) begin
            trim_load  = 1'b1;
            state_next = CLOSED;
          end

        default: ;
      endcase
    end

    // cold calibration restarts from the slowest band
    if (go_cold) begin
      state_next = SETTLE_MID;
      band_load  = 1'b1;
      band_value = 4'd0;
    end
    if (go_error) begin
      state_next = ERROR;
      band_load  = 1'b1;
      band_value = 4'd0;
    end
    if (go_fast) state_next = RESCALE;
  end

  assign launch               = go_cold || go_fast;
  assign cancel               = go_cold || go_error || go_fast;
  assign trim_start_rescale   = go_fast;
  assign lock_restart         = go_fast;
  assign busy                 = (state == SEARCH) || (state == GAIN) || (state == CHECK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      timer           <= '0;
      retries         <= '0;
      stepped         <= 1'b0;
      trim_ready      <= 1'b0;
      n_active        <= 5'd16;
      n_calibrated    <= 5'd16;
      trim_calibrated <= '0;
      divider_code    <= {4'd8, 1'b0};
      force_mid       <= 1'b1;
      cp_en           <= 1'b0;
      oe              <= 1'b0;
      calibrated      <= 1'b0;
      err_range       <= 1'b0;
      fast            <= 1'b0;
    end else begin
      state <= state_next;
      timer <= (state_next != state || launch) ? '0 : timer + 1'b1;

      // divider codes, retimed to the falling edge in the top
      if (launch) begin
        n_active     <= n_launch;
        divider_code <= {n_launch[4:1], n_launch[0]};
      end

      if (search_start)                   stepped <= 1'b0;
      else if (state == CHECK && band_load) stepped <= 1'b1;

      if (trim_start_calibrate)                  trim_ready <= 1'b0;
      else if (state == SETTLE_CLOSE && trim_done) begin
        trim_ready      <= 1'b1;
        trim_calibrated <= trim_code;
        n_calibrated    <= n_active;
      end

      if (start_request || locked) retries <= '0;
      else if (retry)              retries <= retries + 1'b1;

      if (close_loop)                  calibrated <= 1'b1;
      else if (go_cold || go_error)    calibrated <= 1'b0;

      if (go_error)     err_range <= 1'b1;
      else if (launch)  err_range <= 1'b0;

      if (go_fast)                  fast <= 1'b1;
      else if (go_cold || go_error) fast <= 1'b0;

      // mid tap from reset until the loop closes, never during the gain counts
      force_mid <= !(state_next == GAIN || state_next == CLOSED || state_next == RESCALE);
      cp_en     <= (state_next == CLOSED || state_next == RESCALE);
      oe        <= (state_next == CLOSED || state_next == RESCALE) && (oe || (locked && !go_fast));
    end

endmodule
