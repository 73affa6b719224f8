// PLL control logic, clocked by the reference.
// The register block, the sequencer and its measurement blocks share one
// feedback edge count taken through a Gray counter. The divider codes m and s
// leave a single register on the falling reference edge, half a cycle away from
// the divider's reload, so they always change together. The window comparators
// decide on the falling edge and hold to the next one, so one flop on the rising
// edge takes them without a synchroniser.
module pll_logic #(
  parameter int SETTLE         = 512,
  parameter int SEARCH_WINDOW  = 256,
  parameter int BAND_WAIT      = 8,
  parameter int GAIN_WINDOW    = 1024,
  parameter int LOCK_WINDOW    = 256,
  parameter int RELOCK_WINDOWS = 8,
  parameter int RETRIES        = 3,
  parameter int TRIM_K         = 1780,
  parameter int P_MIN_PERCENT  = -35,
  parameter int P_MAX_PERCENT  = 135,
  parameter int PRESET_CYCLES  = 96,
  parameter int TRACK_SAMPLES  = 16
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        reg_wr,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [14:0] band_th,
  output logic [4:0]  icp,
  output logic        cp_en,
  output logic        force_mid,
  output logic        force_lo,
  output logic        force_hi,
  output logic        oe,
  output logic [3:0]  m,
  output logic        s,
  input  logic        vwin_hi,
  input  logic        vwin_lo,
  output logic        preset,
  output logic [3:0]  preset_code
);

  localparam int COUNT_WIDTH = 12;

  logic [1:0]             reset_sync;
  logic                   ref_rst_n;
  logic [COUNT_WIDTH-1:0] fb_count;

  logic [4:0]  n_target;
  logic        recal;
  logic        start_request;
  logic        start_write;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic [10:0] count_lo;
  logic [10:0] count_hi;

  logic        cancel;
  logic        search_start;
  logic        search_done;
  logic        search_fail;
  logic        search_band_load;
  logic [3:0]  search_band_value;
  logic        gain_start;
  logic        gain_done;
  logic [10:0] gain_lo_value;
  logic [10:0] gain_hi_value;
  logic        trim_start_calibrate;
  logic        trim_start_rescale;
  logic        trim_start_borrow;
  logic        trim_start_counts;
  logic        trim_from_entry;
  logic        trim_done;
  logic        trim_busy;
  logic [4:0]  trim_code;
  logic [10:0] step_count;
  logic        step_count_lo_done;
  logic        step_count_hi_done;
  logic        lock_restart;
  logic        locked;
  logic        lock_lost;
  logic        lock_timeout;
  logic        lock_window_done;
  logic        lock_window_good;
  logic        lock_first_done;
  logic        vwin_hi_sampled;
  logic        vwin_lo_sampled;
  logic        predict_start;
  logic signed [23:0] predict_target;
  logic [15:0] predict_f_lo;
  logic [15:0] predict_f_hi;
  logic        predict_done;
  logic [3:0]  predict_code;
  logic [4:0]  trim_value;
  logic        range_lost_set;
  logic        track_step;
  logic        tracking;
  logic        stored;
  logic [4:0]  n_active;
  logic [4:0]  rescale_code;
  logic [4:0]  rescale_n_new;
  logic [4:0]  rescale_n_cal;

  logic [10:0] cal_clear;
  logic [10:0] cal_valid;
  logic        store_write;
  logic [10:0] store_count_lo;
  logic [10:0] store_count_hi;
  logic [15:0] f_lo_active;
  logic [15:0] f_hi_active;
  logic        entry_valid;
  logic [3:0]  entry_band;
  logic [10:0] entry_count_lo;
  logic [10:0] entry_count_hi;
  logic [4:0]  entry_n;

  logic        sequencer_band_load;
  logic [3:0]  sequencer_band_value;
  logic        trim_load;
  logic        lost_lock_set;
  logic [4:0]  n_calibrated;
  logic [4:0]  trim_calibrated;
  logic [4:0]  divider_code;
  logic        calibrated;
  logic        err_range;
  logic        busy;
  logic        fast;

  // reset: asynchronous assert, release on the reference
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign ref_rst_n = reset_sync[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {vwin_hi_sampled, vwin_lo_sampled} <= 2'b00;
    else            {vwin_hi_sampled, vwin_lo_sampled} <= {vwin_hi, vwin_lo};

  pll_fb_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb        (fb),
    .rst_n     (rst_n),
    .count     (fb_count)
  );

  pll_regs regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .n_target      (n_target),
    .recal         (recal),
    .start_request (start_request),
    .start_write   (start_write),
    .band          (band),
    .trim          (trim),
    .count_lo      (count_lo),
    .count_hi      (count_hi),
    .cal_clear     (cal_clear),
    .band_load     (sequencer_band_load || search_band_load),
    .band_value    (sequencer_band_load ? sequencer_band_value : search_band_value),
    .trim_load     (trim_load),
    .trim_value    (trim_value),
    .gain_load     (gain_done),
    .gain_lo_value (gain_lo_value),
    .gain_hi_value (gain_hi_value),
    .lost_lock_set (lost_lock_set),
    .range_lost_set (range_lost_set),
    .track_step    (track_step),
    .calibrated    (calibrated),
    .locked        (locked),
    .err_range     (err_range),
    .busy          (busy),
    .fast          (fast),
    .tracking      (tracking),
    .stored        (stored),
    .cal_valid     (cal_valid)
  );

  pll_store store (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .write          (store_write),
    .write_n        (n_active),
    .write_band     (band),
    .write_count_lo (store_count_lo),
    .write_count_hi (store_count_hi),
    .clear          (cal_clear),
    .read_n         (entry_n),
    .read_valid     (entry_valid),
    .read_band      (entry_band),
    .read_count_lo  (entry_count_lo),
    .read_count_hi  (entry_count_hi),
    .valid          (cal_valid)
  );

  pll_sequencer #(
    .SETTLE        (SETTLE),
    .GAIN_WINDOW   (GAIN_WINDOW),
    .RETRIES       (RETRIES),
    .P_MIN_PERCENT (P_MIN_PERCENT),
    .P_MAX_PERCENT (P_MAX_PERCENT),
    .PRESET_CYCLES (PRESET_CYCLES),
    .TRACK_SAMPLES (TRACK_SAMPLES)
  ) sequencer (
    .clk                  (ref_clk),
    .rst_n                (ref_rst_n),
    .start_request        (start_request),
    .n_target             (n_target),
    .recal                (recal),
    .band                 (band),
    .trim                 (trim),
    .vwin_hi              (vwin_hi_sampled),
    .vwin_lo              (vwin_lo_sampled),
    .entry_valid          (entry_valid),
    .entry_band           (entry_band),
    .entry_count_lo       (entry_count_lo),
    .entry_count_hi       (entry_count_hi),
    .entry_n              (entry_n),
    .store_write          (store_write),
    .store_count_lo       (store_count_lo),
    .store_count_hi       (store_count_hi),
    .f_lo_active          (f_lo_active),
    .f_hi_active          (f_hi_active),
    .search_done          (search_done),
    .search_fail          (search_fail),
    .gain_done            (gain_done),
    .gain_lo_value        (gain_lo_value),
    .gain_hi_value        (gain_hi_value),
    .count_lo             (count_lo),
    .count_hi             (count_hi),
    .trim_done            (trim_done),
    .trim_code            (trim_code),
    .trim_busy            (trim_busy),
    .step_count           (step_count),
    .step_count_lo_done   (step_count_lo_done),
    .step_count_hi_done   (step_count_hi_done),
    .predict_done         (predict_done),
    .predict_code         (predict_code),
    .locked               (locked),
    .lock_lost            (lock_lost),
    .lock_timeout         (lock_timeout),
    .lock_window_done     (lock_window_done),
    .lock_window_good     (lock_window_good),
    .lock_first_done      (lock_first_done),
    .cancel               (cancel),
    .search_start         (search_start),
    .gain_start           (gain_start),
    .trim_start_calibrate (trim_start_calibrate),
    .trim_start_rescale   (trim_start_rescale),
    .trim_start_borrow    (trim_start_borrow),
    .trim_start_counts    (trim_start_counts),
    .trim_from_entry      (trim_from_entry),
    .predict_start        (predict_start),
    .predict_target       (predict_target),
    .predict_f_lo         (predict_f_lo),
    .predict_f_hi         (predict_f_hi),
    .lock_restart         (lock_restart),
    .band_load            (sequencer_band_load),
    .band_value           (sequencer_band_value),
    .trim_load            (trim_load),
    .trim_value           (trim_value),
    .lost_lock_set        (lost_lock_set),
    .range_lost_set       (range_lost_set),
    .track_step           (track_step),
    .n_calibrated         (n_calibrated),
    .trim_calibrated      (trim_calibrated),
    .n_active             (n_active),
    .rescale_code         (rescale_code),
    .rescale_n_new        (rescale_n_new),
    .rescale_n_cal        (rescale_n_cal),
    .divider_code         (divider_code),
    .force_mid            (force_mid),
    .cp_en                (cp_en),
    .oe                   (oe),
    .calibrated           (calibrated),
    .err_range            (err_range),
    .busy                 (busy),
    .fast                 (fast),
    .tracking             (tracking),
    .stored               (stored),
    .preset               (preset),
    .preset_code          (preset_code)
  );

  pll_predict predict (
    .clk    (ref_clk),
    .rst_n  (ref_rst_n),
    .start  (predict_start),
    .cancel (cancel),
    .target (predict_target),
    .f_lo   (predict_f_lo),
    .f_hi   (predict_f_hi),
    .code   (predict_code),
    .done   (predict_done)
  );

  pll_band_search #(
    .WIDTH     (COUNT_WIDTH),
    .WINDOW    (SEARCH_WINDOW),
    .BAND_WAIT (BAND_WAIT)
  ) band_search (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .start      (search_start),
    .cancel     (cancel),
    .fb_count   (fb_count),
    .band_load  (search_band_load),
    .band_value (search_band_value),
    .done       (search_done),
    .fail       (search_fail)
  );

  pll_gain_measure #(
    .WIDTH  (COUNT_WIDTH),
    .SETTLE (SETTLE),
    .WINDOW (GAIN_WINDOW)
  ) gain_measure (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .start    (gain_start),
    .cancel   (cancel),
    .fb_count (fb_count),
    .force_lo (force_lo),
    .force_hi (force_hi),
    .count_lo (gain_lo_value),
    .count_hi (gain_hi_value),
    .done     (gain_done)
  );

  // the stored path and a borrowed band take their trim from the entry's counts
  pll_trim #(.TRIM_K(TRIM_K)) trim_unit (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .start_calibrate (trim_start_calibrate),
    .start_rescale   (trim_start_rescale),
    .start_borrow    (trim_start_borrow),
    .start_counts    (trim_start_counts),
    .cancel          (cancel && !trim_start_rescale && !trim_start_calibrate),
    .count_lo        (trim_from_entry ? entry_count_lo : count_lo),
    .count_hi        (trim_from_entry ? entry_count_hi : count_hi),
    .code_calibrated (rescale_code),
    .n_new           (rescale_n_new),
    .n_calibrated    (rescale_n_cal),
    .f_lo            (f_lo_active),
    .f_hi            (f_hi_active),
    .code            (trim_code),
    .done            (trim_done),
    .count           (step_count),
    .count_lo_done   (step_count_lo_done),
    .count_hi_done   (step_count_hi_done),
    .busy            (trim_busy)
  );

  // A start write restarts the detector on the edge that takes it, so locked never reads 1 after a write that
  // opens the loop or parks it. Through cp_en alone it fell a cycle after band and pump had moved.
  pll_lock_detect #(
    .WIDTH          (COUNT_WIDTH),
    .WINDOW         (LOCK_WINDOW),
    .RELOCK_WINDOWS (RELOCK_WINDOWS)
  ) lock_detect (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (cp_en),
    .restart     (lock_restart || start_write),
    .fb_count    (fb_count),
    .locked      (locked),
    .lost        (lock_lost),
    .timeout     (lock_timeout),
    .window_done (lock_window_done),
    .window_good (lock_window_good),
    .first_done  (lock_first_done)
  );

  pll_band_decoder band_decoder (
    .band    (band),
    .band_th (band_th)
  );

  assign icp = trim;

  // divider codes on the falling edge
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {m, s} <= {4'd8, 1'b0};
    else            {m, s} <= divider_code;

endmodule
