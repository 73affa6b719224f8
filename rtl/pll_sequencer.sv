// Start-up sequencer and top-level state machine of the loop.
// From reset the loop is open with vctrl forced to mid-supply, and nothing moves
// until ctrl is written with start. Cold calibration settles, searches the band,
// measures its gain, sets the pump trim, closes the loop and stores the result for
// its N. An in-band N change only reloads the divider and rescales the trim (an
// upward one drops oe until its first good window). Any other change to a stored N
// presets vctrl to its predicted point in the stored band, and the first lock window
// checks it. While the loop is closed, the window comparators step the band by one
// with the same preset, or report the loop out of range at band 0 or 15.
module pll_sequencer #(
  parameter int SETTLE         = 512,
  parameter int GAIN_WINDOW    = 1024,
  parameter int RETRIES        = 3,
  parameter int P_MIN_PERCENT  = -35,
  parameter int P_MAX_PERCENT  = 135,
  parameter int PRESET_CYCLES  = 96,
  parameter int TRACK_SAMPLES  = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  // registers
  input  logic        start_request,
  input  logic [4:0]  n_target,
  input  logic        recal,
  input  logic [3:0]  band,
  input  logic [4:0]  trim,

  // window comparators
  input  logic        vwin_hi,
  input  logic        vwin_lo,

  // stored calibration
  input  logic        entry_valid,
  input  logic [3:0]  entry_band,
  input  logic [10:0] entry_count_lo,
  input  logic [10:0] entry_count_hi,
  output logic [4:0]  entry_n,
  output logic        store_write,
  output logic [10:0] store_count_lo,
  output logic [10:0] store_count_hi,
  output logic [15:0] f_lo_active,
  output logic [15:0] f_hi_active,

  // blocks
  input  logic        search_done,
  input  logic        search_fail,
  input  logic        gain_done,
  input  logic [10:0] gain_lo_value,
  input  logic [10:0] gain_hi_value,
  input  logic [10:0] count_lo,
  input  logic [10:0] count_hi,
  input  logic        trim_done,
  input  logic [4:0]  trim_code,
  input  logic        trim_busy,
  input  logic [10:0] step_count,
  input  logic        step_count_lo_done,
  input  logic        step_count_hi_done,
  input  logic        predict_done,
  input  logic [3:0]  predict_code,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic        lock_timeout,
  input  logic        lock_window_done,
  input  logic        lock_window_good,
  input  logic        lock_first_done,
  output logic        cancel,
  output logic        search_start,
  output logic        gain_start,
  output logic        trim_start_calibrate,
  output logic        trim_start_rescale,
  output logic        trim_start_borrow,
  output logic        trim_start_counts,
  output logic        trim_from_entry,
  output logic        predict_start,
  output logic signed [23:0] predict_target,
  output logic [15:0] predict_f_lo,
  output logic [15:0] predict_f_hi,
  output logic        lock_restart,
  output logic        band_load,
  output logic [3:0]  band_value,
  output logic        trim_load,
  output logic [4:0]  trim_value,
  output logic        lost_lock_set,
  output logic        range_lost_set,
  output logic        track_step,

  // calibration state
  output logic [4:0]  n_calibrated,
  output logic [4:0]  trim_calibrated,
  output logic [4:0]  n_active,
  output logic [4:0]  rescale_code,
  output logic [4:0]  rescale_n_new,
  output logic [4:0]  rescale_n_cal,
  output logic [4:0]  divider_code,

  // loop controls and status
  output logic        force_mid,
  output logic        cp_en,
  output logic        oe,
  output logic        calibrated,
  output logic        err_range,
  output logic        busy,
  output logic        fast,
  output logic        tracking,
  output logic        stored,
  output logic        preset,
  output logic [3:0]  preset_code
);

  localparam int TIMER_WIDTH = $clog2((SETTLE > PRESET_CYCLES ? SETTLE : PRESET_CYCLES) + 1);
  localparam int RETRY_WIDTH = $clog2(RETRIES + 1);
  localparam int RUN_WIDTH   = $clog2(TRACK_SAMPLES);

  typedef enum logic [3:0] {
    IDLE, SETTLE_MID, SEARCH, GAIN, CHECK, SETTLE_CLOSE, CLOSED, RESCALE, ERROR,
    STORED_PREDICT, STORED_PRESET, STORED_CHECK, TRACK_PREDICT, TRACK_DROP, TRACK_PRESET, TRACK_CHECK
  } state_t;

  state_t                 state;
  state_t                 state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [RETRY_WIDTH-1:0] retries;
  logic                   stepped;
  logic                   trim_ready;

  logic                   go_cold;
  logic                   go_error;
  logic                   go_fast;
  logic                   retry;
  logic                   launch;
  logic [4:0]             n_launch;
  logic                   close_loop;
  logic                   n_valid;
  logic                   go_stored;
  logic                   out_of_range;
  logic                   step_up;
  logic                   step_down;
  logic                   track_start;
  logic                   track_drop;
  logic                   track_commit;
  logic                   borrow_start;
  logic                   stored_close;

  // tracking: comparator runs, the step's direction and the new band's counts
  logic                   armed;
  logic                   watching;
  logic [RUN_WIDTH-1:0]   hi_run;
  logic [RUN_WIDTH-1:0]   lo_run;
  logic                   hi_full;
  logic                   lo_full;
  logic                   side_up;
  logic                   side_down;
  logic                   guided;
  logic [1:0]             guided_steps;
  logic                   confirming;

  // an upward in-band change holds oe low until its first good window
  logic                   fast_up;
  logic                   reopen;
  logic                   window_open;
  logic                   track_up;
  logic                   scanning;
  logic                   scan_last;
  logic [4:0]             scan_n;
  logic                   scan_match;
  logic                   track_predict;
  logic [3:0]             find_band;
  logic [15:0]            scale_in;
  logic                   scale_up;
  logic [23:0]            scale_wide;
  logic [23:0]            scale_product;
  logic [15:0]            scaled;
  logic                   track_borrow;
  logic [4:0]             borrow_n;
  logic [15:0]            track_f_lo;
  logic [15:0]            track_f_hi;
  logic                   product_gain;
  logic [10:0]            product_count_lo;
  logic [10:0]            product_count_hi;
  logic [4:0]             product_n;
  logic [15:0]            product_lo;
  logic [15:0]            product_hi;
  logic [15:0]            active_span;
  logic signed [23:0]     threshold_target;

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
  // 23 bits hold both margins for any 16-bit F and 5-bit N
  localparam int PRODUCT_WIDTH = 23;

  logic [4:0]                       position_n_new;
  logic [15:0]                      lo_scaled;
  logic [15:0]                      span_scaled;
  logic signed [PRODUCT_WIDTH-1:0]  offset;
  logic signed [PRODUCT_WIDTH-1:0]  margin_min;
  logic signed [PRODUCT_WIDTH-1:0]  margin_max;
  logic [1:0]                       position;

  // The counts times N of the active calibration stand for lo * n_cal and (hi - lo) * n_cal. They are taken at
  // every gain measurement, so in CHECK they are the new counts times n_active.
  assign position_n_new = (state == CHECK) ? n_active : n_target;
  assign lo_scaled      = f_lo_active;
  assign span_scaled    = f_hi_active - f_lo_active;
  assign offset         = PRODUCT_WIDTH'(GAIN_WINDOW) * PRODUCT_WIDTH'(position_n_new) - PRODUCT_WIDTH'(lo_scaled);
  assign margin_min     = PRODUCT_WIDTH'(100 / SCALE) * offset
                          - PRODUCT_WIDTH'(P_MIN_PERCENT / SCALE) * PRODUCT_WIDTH'(span_scaled);
  assign margin_max     = PRODUCT_WIDTH'(100 / SCALE) * offset
                          - PRODUCT_WIDTH'(P_MAX_PERCENT / SCALE) * PRODUCT_WIDTH'(span_scaled);

  always_comb begin
    if (f_hi_active <= f_lo_active)                      position = NO_GAIN;
    else if (margin_min < 0)                            position = BELOW;
    else if (margin_max > 0)                            position = ABOVE;
    else                                                position = INSIDE;
  end

  assign n_valid = (n_target >= 5'd10) && (n_target <= 5'd20);

  // Prediction for a band step. vctrl sits at the comparator threshold, 26/16 (hi) or -10/16 (lo) in tap units,
  // so 16 F_target = 16 F_lo + 26 D or 16 F_lo - 10 D with D = F_hi - F_lo of the active calibration. The new band
  // takes the counts of an entry that holds it, or the active counts scaled by 1 + 7/64 up or 1 - 13/128 down.
  assign active_span      = f_hi_active - f_lo_active;
  assign threshold_target = track_up ? (24'(f_lo_active) << 4) + (24'(active_span) << 4) + (24'(active_span) << 3)
                                       + (24'(active_span) << 1)
                                     : (24'(f_lo_active) << 4) - (24'(active_span) << 3) - (24'(active_span) << 1);
  assign find_band        = track_up ? band + 1'b1 : band - 1'b1;

  // One scaler serves both counts, F_lo on the step's first cycle and F_hi on the next: round(count x 142 / 128)
  // up or round(count x 115 / 128) down, as shifts and adds.
  assign scale_in = scanning ? f_hi_active : f_lo_active;
  assign scale_up = scanning ? track_up : vwin_hi;
  assign scale_wide = 24'(scale_in);
  assign scale_product = scale_up ? (scale_wide << 7) + (scale_wide << 4) - (scale_wide << 1) + 24'd64
                                  : (scale_wide << 7) - (scale_wide << 3) - (scale_wide << 2) - scale_wide + 24'd64;
  assign scaled = scale_product[23] ? 16'hffff : scale_product[22:7];

  // One count x N pair serves the gain measurement and every entry read. A start write takes it, since the
  // stored path reads its entry on that edge.
  assign product_gain     = gain_done && !start_request;
  assign product_count_lo = product_gain ? gain_lo_value : entry_count_lo;
  assign product_count_hi = product_gain ? gain_hi_value : entry_count_hi;
  assign product_n        = product_gain ? n_active : entry_n;
  assign product_lo       = product_count_lo * product_n;
  assign product_hi       = product_count_hi * product_n;

  // The step's scan reads the entries N = 10..20 through the store's one read port, one a cycle, and keeps the
  // first that holds the new band. The band change reads the borrowed entry again for its trim. A start write
  // takes the port back at once.
  assign entry_n    = start_request ? n_target : scanning ? scan_n : (state == TRACK_DROP) ? borrow_n : n_target;
  assign scan_match = scanning && !track_borrow && entry_valid && entry_band == find_band;
  assign scan_last  = scan_n == 5'd20;

  // The comparators act only in the closed loop once the detector has finished its first window since the last
  // start, step or restart, so never during the phase recovery that follows one. With locked or oe high, a band
  // end acts at once, since oe returns after a step's first good window, one window before locked.
  assign watching     = armed && state == CLOSED;
  assign hi_full      = vwin_hi && hi_run == RUN_WIDTH'(TRACK_SAMPLES - 1);
  assign lo_full      = vwin_lo && lo_run == RUN_WIDTH'(TRACK_SAMPLES - 1);
  assign side_up      = vwin_hi && band != 4'd15;
  assign side_down    = !vwin_hi && vwin_lo && band != 4'd0;
  assign out_of_range = watching && ((vwin_hi && band == 4'd15 && (locked || oe || hi_full))
                                     || (vwin_lo && band == 4'd0 && (locked || oe || lo_full)));
  assign step_up      = watching && side_up && hi_full;
  assign step_down    = watching && side_down && lo_full;

  assign fast_up      = n_target > n_active;
  assign window_open  = reopen && lock_window_done && lock_window_good;

  // next state and strobes
  always_comb begin
    state_next           = state;
    go_cold              = 1'b0;
    go_error             = 1'b0;
    go_fast              = 1'b0;
    go_stored            = 1'b0;
    track_start          = 1'b0;
    track_drop           = 1'b0;
    track_commit         = 1'b0;
    borrow_start         = 1'b0;
    stored_close         = 1'b0;
    range_lost_set       = 1'b0;
    track_step           = 1'b0;
    retry                = 1'b0;
    n_launch             = n_active;
    close_loop           = 1'b0;
    search_start         = 1'b0;
    gain_start           = 1'b0;
    trim_start_calibrate = 1'b0;
    band_load            = 1'b0;
    band_value           = band;
    trim_load            = 1'b0;
    trim_value           = trim_code;
    lost_lock_set        = 1'b0;
    predict_start        = 1'b0;
    predict_target       = 24'(n_target) << 14;
    predict_f_lo         = product_lo;
    predict_f_hi         = product_hi;

    if (start_request) begin
      n_launch = n_target;
      if (!n_valid)
        go_error = 1'b1;
      else if ((state == CLOSED || state == RESCALE) && position == INSIDE)
        go_fast = 1'b1;
      else if (entry_valid && !recal)
        go_stored = 1'b1;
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
          if (out_of_range) begin
            lost_lock_set  = 1'b1;
            range_lost_set = 1'b1;
            go_cold        = 1'b1;
          end else if (lock_lost || (confirming && lock_window_done && !lock_window_good)) begin
            lost_lock_set = 1'b1;
            go_cold       = 1'b1;
          end else if (lock_timeout) begin
            if (retries == RETRY_WIDTH'(RETRIES)) go_error = 1'b1;
            else begin
              retry   = 1'b1;
              go_cold = 1'b1;
            end
          end else if (step_up || step_down) begin
            track_start = 1'b1;
          end

        // Stored path: wait for the code, preset vctrl, close the loop, judge the first window. The entry's trim
        // is derived during the preset, while the pump is off.
        STORED_PREDICT, STORED_PRESET: begin
          if (trim_done) trim_load = 1'b1;
          if (state == STORED_PREDICT && predict_done) begin
            state_next = STORED_PRESET;
          end else if (state == STORED_PRESET && timer >= TIMER_WIDTH'(PRESET_CYCLES - 1) && trim_ready) begin
            state_next   = STORED_CHECK;
            stored_close = 1'b1;
          end
        end

        // a bad first window steps the band toward the side that vwin reports, at most twice
        STORED_CHECK:
          if (lock_first_done) begin
            if (lock_window_good)           state_next  = CLOSED;
            else if (side_up || side_down) track_start = 1'b1;
            else                            go_cold     = 1'b1;
          end

        // tracking: oe falls a cycle before the band moves, and the detector holds locked through the preset
        TRACK_PREDICT, TRACK_DROP:
          if (lock_lost) begin
            lost_lock_set = 1'b1;
            go_cold       = 1'b1;
          end else if (state == TRACK_DROP) begin
            state_next   = TRACK_PRESET;
            band_load    = 1'b1;
            band_value   = track_up ? band + 1'b1 : band - 1'b1;
            track_step   = 1'b1;
            borrow_start = track_borrow;
          end else if (track_predict) begin
            predict_start  = 1'b1;
            predict_target = threshold_target;
            predict_f_lo   = track_f_lo;
            predict_f_hi   = track_f_hi;
          end else if (predict_done) begin
            state_next = TRACK_DROP;
            track_drop = 1'b1;
          end

        TRACK_PRESET: begin
          if (trim_done) begin
            trim_load  = 1'b1;
            trim_value = trim_code;
          end
          if (timer >= TIMER_WIDTH'(PRESET_CYCLES - 1) && trim_ready && !trim_busy) state_next = TRACK_CHECK;
        end

        TRACK_CHECK:
          if (lock_first_done) begin
            if (lock_window_good) begin
              state_next   = CLOSED;
              track_commit = 1'b1;
            end else if (guided && guided_steps != 2'd2 && (side_up || side_down)) begin
              track_start = 1'b1;
            end else begin
              lost_lock_set = !guided;
              go_cold       = 1'b1;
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

    if (track_start) state_next = TRACK_PREDICT;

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

    // stored path: band and trim of the entry, and the code of its lock point at the new N
    if (go_stored) begin
      state_next           = STORED_PREDICT;
      band_load            = 1'b1;
      band_value           = entry_band;
      trim_start_calibrate = 1'b1;
      predict_start        = 1'b1;
      predict_target       = 24'(n_target) << 14;
      predict_f_lo         = product_lo;
      predict_f_hi         = product_hi;
    end
  end

  assign launch               = go_cold || go_fast || go_stored;
  assign cancel               = go_cold || go_error || go_fast || go_stored;
  assign trim_start_rescale   = go_fast;
  assign trim_start_borrow    = borrow_start;
  assign trim_start_counts    = track_step;
  assign trim_from_entry      = go_stored || borrow_start;
  assign lock_restart         = go_fast || out_of_range || track_drop;
  assign busy                 = (state == SEARCH) || (state == GAIN) || (state == CHECK);
  assign store_write          = close_loop || track_commit;
  assign store_count_lo       = close_loop ? count_lo : track_f_lo[10:0];
  assign store_count_hi       = close_loop ? count_hi : track_f_hi[10:0];

  // A borrowed entry's trim is rescaled from its own N to n_active, and the step's counts are taken at n_active.
  // The fast path rescales the calibration's trim.
  assign rescale_code  = trim_calibrated;
  assign rescale_n_new = start_request ? n_target : n_active;
  assign rescale_n_cal = start_request ? n_calibrated : borrow_n;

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
      f_lo_active     <= '0;
      f_hi_active     <= '0;
      armed           <= 1'b0;
      hi_run          <= '0;
      lo_run          <= '0;
      guided          <= 1'b0;
      guided_steps    <= '0;
      confirming      <= 1'b0;
      reopen          <= 1'b0;
      track_up        <= 1'b0;
      scanning        <= 1'b0;
      scan_n          <= '0;
      track_predict   <= 1'b0;
      track_borrow    <= 1'b0;
      borrow_n        <= '0;
      track_f_lo      <= '0;
      track_f_hi      <= '0;
      divider_code    <= {4'd8, 1'b0};
      force_mid       <= 1'b1;
      cp_en           <= 1'b0;
      oe              <= 1'b0;
      calibrated      <= 1'b0;
      err_range       <= 1'b0;
      fast            <= 1'b0;
      tracking        <= 1'b0;
      stored          <= 1'b0;
      preset          <= 1'b0;
      preset_code     <= '0;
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

      if (trim_start_calibrate || borrow_start)    trim_ready <= 1'b0;
      else if ((state == SETTLE_CLOSE || state == STORED_PREDICT || state == STORED_PRESET
                || state == TRACK_PRESET) && trim_done) begin
        trim_ready      <= 1'b1;
        trim_calibrated <= trim_code;
        n_calibrated    <= n_active;
      end else if (track_step) begin
        // counts scaled from the active band keep the trim in force
        trim_ready      <= 1'b1;
        trim_calibrated <= trim;
        n_calibrated    <= n_active;
      end

      // active calibration as counts times N
      if (go_stored) begin
        f_lo_active  <= product_lo;
        f_hi_active  <= product_hi;
        n_calibrated <= n_target;
      end else if (gain_done) begin
        f_lo_active <= product_lo;
        f_hi_active <= product_hi;
      end else if (track_step) begin
        f_lo_active <= track_f_lo;
        f_hi_active <= track_f_hi;
      end

      if (launch || track_start || lock_restart || !cp_en) armed <= 1'b0;
      else if (lock_first_done)                           armed <= 1'b1;

      // consecutive comparator samples
      hi_run <= (watching && vwin_hi && !hi_full) ? hi_run + 1'b1 : (watching && vwin_hi) ? hi_run : '0;
      lo_run <= (watching && vwin_lo && !lo_full) ? lo_run + 1'b1 : (watching && vwin_lo) ? lo_run : '0;

      if (go_stored)                     guided_steps <= '0;
      else if (track_start && state != CLOSED) guided_steps <= guided_steps + 1'b1;
      if (track_start) guided <= state != CLOSED;

      if (track_commit || window_open)          confirming <= 1'b1;
      else if (locked || cancel || track_start) confirming <= 1'b0;

      if (go_fast)                                            reopen <= fast_up;
      else if (window_open || locked || cancel || track_start) reopen <= 1'b0;

      // The step's counts: scaled F_lo, scaled F_hi, then an entry's counts if one holds the new band. Once the
      // band has moved, the two registers take the counts at n_active that the step's entry will store.
      track_predict <= scanning && scan_last && !cancel;
      if (track_start) begin
        track_up     <= vwin_hi;
        track_borrow <= 1'b0;
        track_f_lo   <= scaled;
        scanning     <= 1'b1;
        scan_n       <= 5'd10;
      end else if (scanning) begin
        if (scan_n == 5'd10) track_f_hi <= scaled;
        if (scan_match) begin
          track_borrow <= 1'b1;
          borrow_n     <= scan_n;
          track_f_lo   <= product_lo;
          track_f_hi   <= product_hi;
        end
        scan_n   <= scan_n + 1'b1;
        scanning <= !scan_last && !cancel;
      end else begin
        if (step_count_lo_done) track_f_lo <= 16'(step_count);
        if (step_count_hi_done) track_f_hi <= 16'(step_count);
      end

      if (start_request || locked) retries <= '0;
      else if (retry)              retries <= retries + 1'b1;

      if (close_loop || stored_close)            calibrated <= 1'b1;
      else if (go_cold || go_error || go_stored) calibrated <= 1'b0;

      if (go_error)     err_range <= 1'b1;
      else if (launch)  err_range <= 1'b0;

      if (go_fast)                               fast <= 1'b1;
      else if (go_cold || go_error || go_stored) fast <= 1'b0;

      if (go_stored)                           stored <= 1'b1;
      else if (go_cold || go_error || go_fast) stored <= 1'b0;

      if (track_start)                                                 tracking <= 1'b1;
      else if (track_commit || go_cold || go_error || go_fast || go_stored) tracking <= 1'b0;


      if (predict_done && (state == STORED_PREDICT || state == TRACK_PREDICT)) preset_code <= predict_code;

      // mid tap from reset until the loop closes, never during the gain counts or a preset
      force_mid <= !(state_next == GAIN || state_next == CLOSED || state_next == RESCALE
                     || state_next == STORED_PREDICT || state_next == STORED_PRESET || state_next == STORED_CHECK
                     || state_next == TRACK_PREDICT || state_next == TRACK_DROP || state_next == TRACK_PRESET
                     || state_next == TRACK_CHECK);
      cp_en     <= (state_next == CLOSED || state_next == RESCALE || state_next == STORED_CHECK
                    || state_next == TRACK_PREDICT || state_next == TRACK_DROP || state_next == TRACK_CHECK);
      // The loop overshoots the new target on an upward change, so oe waits for a good window then.
      oe        <= (state_next == CLOSED || state_next == RESCALE || state_next == TRACK_PREDICT)
                   && !(go_fast && fast_up) && (oe || track_commit || window_open || (locked && !go_fast));
      preset    <= (state_next == STORED_PRESET || state_next == TRACK_PRESET);
    end

endmodule
