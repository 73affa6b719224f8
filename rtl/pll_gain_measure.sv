// Band gain measurement at the two force taps.
// The control voltage is forced to the low tap, left SETTLE cycles to settle,
// and feedback edges are counted over WINDOW cycles; then the same at the high
// tap. Counts saturate at the width of the gain registers.
module pll_gain_measure #(
  parameter int WIDTH  = 12,
  parameter int SETTLE = 512,
  parameter int WINDOW = 1024
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             cancel,
  input  logic [WIDTH-1:0] fb_count,
  output logic             force_lo,
  output logic             force_hi,
  output logic [10:0]      count_lo,
  output logic [10:0]      count_hi,
  output logic             done
);

  localparam int TIMER_WIDTH = $clog2((SETTLE > WINDOW ? SETTLE : WINDOW) + 1);

  typedef enum logic [2:0] {IDLE, SETTLE_LO, COUNT_LO, SETTLE_HI, COUNT_HI} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [WIDTH-1:0]       start_count;
  logic [WIDTH-1:0]       window_count;
  logic [10:0]            saturated;

  assign window_count = fb_count - start_count;
  assign saturated    = (window_count > WIDTH'(2047)) ? 11'd2047 : window_count[10:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      start_count <= '0;
      count_lo    <= '0;
      count_hi    <= '0;
      force_lo    <= 1'b0;
      force_hi    <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;

      if (cancel) begin
        state    <= IDLE;
        force_lo <= 1'b0;
        force_hi <= 1'b0;
      end else if (start) begin
        state    <= SETTLE_LO;
        timer    <= '0;
        force_lo <= 1'b1;
        force_hi <= 1'b0;
      end else begin
        case (state)
          SETTLE_LO, SETTLE_HI:
            if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
              if (state == SETTLE_LO) state <= COUNT_LO;
              else                    state <= COUNT_HI;
              timer       <= '0;
              start_count <= fb_count;
            end else begin
              timer <= timer + 1'b1;
            end

          COUNT_LO:
            if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
              state    <= SETTLE_HI;
              timer    <= '0;
              count_lo <= saturated;
              force_lo <= 1'b0;
              force_hi <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end

          COUNT_HI:
            if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
              state    <= IDLE;
              timer    <= '0;
              count_hi <= saturated;
              force_hi <= 1'b0;
              done     <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end

          default: ;
        endcase
      end
    end

endmodule
