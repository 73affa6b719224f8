// Lock and loss-of-lock detector on back-to-back windows of WINDOW reference cycles.
// Feedback edges in each window are compared with WINDOW. Two windows in a row
// within one count declare lock; once locked, a window two or more counts off
// clears it and pulses lost. Without lock after RELOCK_WINDOWS windows from
// enable or restart, timeout pulses once. While hold is high the windows stop and
// locked keeps its value, and the first window after the pump returns is judged
// as a locked one; first_done and first_good report every first window.
module pll_lock_detect #(
  parameter int WIDTH          = 12,
  parameter int WINDOW         = 256,
  parameter int RELOCK_WINDOWS = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,
  input  logic             hold,
  input  logic [WIDTH-1:0] fb_count,
  output logic             locked,
  output logic             lost,
  output logic             timeout,
  output logic             first_done,
  output logic             first_good
);

  localparam int TIMER_WIDTH  = $clog2(WINDOW);
  localparam int WINDOWS_WIDTH = $clog2(RELOCK_WINDOWS + 1);

  logic                     running;
  logic                     resumed;
  logic                     first;
  logic [TIMER_WIDTH-1:0]   timer;
  logic [WINDOWS_WIDTH-1:0] windows;
  logic [WIDTH-1:0]         start_count;
  logic [WIDTH-1:0]         window_count;
  logic                     window_good;
  logic                     window_bad;
  logic                     previous_good;

  assign window_count = fb_count - start_count;
  assign window_good  = (window_count + 1'b1 >= WIDTH'(WINDOW)) && (window_count <= WIDTH'(WINDOW + 1));

  // loss-of-lock threshold
  assign window_bad   = (window_count >= WIDTH'(WINDOW + 2)) || (window_count + WIDTH'(2) <= WIDTH'(WINDOW));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running       <= 1'b0;
      resumed       <= 1'b0;
      first         <= 1'b0;
      timer         <= '0;
      windows       <= '0;
      start_count   <= '0;
      previous_good <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      timeout       <= 1'b0;
      first_done    <= 1'b0;
      first_good    <= 1'b0;
    end else begin
      lost       <= 1'b0;
      timeout    <= 1'b0;
      first_done <= 1'b0;

      if (hold && !restart) begin
        running       <= 1'b0;
        resumed       <= 1'b1;
        previous_good <= 1'b0;
      end else if (!enable) begin
        running       <= 1'b0;
        resumed       <= 1'b0;
        previous_good <= 1'b0;
        locked        <= 1'b0;
      end else if (!running || restart) begin
        running       <= 1'b1;
        resumed       <= 1'b0;
        first         <= 1'b1;
        timer         <= '0;
        windows       <= '0;
        start_count   <= fb_count;
        previous_good <= 1'b0;
        if (restart || !resumed) locked <= 1'b0;
      end else if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
        timer         <= '0;
        start_count   <= fb_count;
        previous_good <= window_good;
        first         <= 1'b0;
        first_done    <= first;
        first_good    <= window_good;

        if (locked) begin
          if (window_bad) begin
            locked <= 1'b0;
            lost   <= 1'b1;
          end
        end else if (window_good && previous_good) begin
          locked <= 1'b1;
        end else if (windows == WINDOWS_WIDTH'(RELOCK_WINDOWS - 1)) begin
          timeout <= 1'b1;
        end

        if (windows != WINDOWS_WIDTH'(RELOCK_WINDOWS))
          windows <= windows + 1'b1;
      end else begin
        timer <= timer + 1'b1;
      end
    end

endmodule
