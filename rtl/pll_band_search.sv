// Counting band search, from the slowest band upward.
// Each band is given a short wait and then one window of WINDOW reference
// cycles in which feedback edges are counted. The search stops at the first
// band whose count reaches WINDOW and keeps whichever of it and the band below
// lies nearer, so the divider never runs more than one band above the target.
// When band 15 still counts short, the target is out of reach and fail is raised.
module pll_band_search #(
  parameter int WIDTH     = 12,
  parameter int WINDOW    = 256,
  parameter int BAND_WAIT = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             cancel,
  input  logic [WIDTH-1:0] fb_count,
  output logic             band_load,
  output logic [3:0]       band_value,
  output logic             done,
  output logic             fail
);

  localparam int TIMER_WIDTH = $clog2(WINDOW + BAND_WAIT + 1);

  typedef enum logic [1:0] {IDLE, WAIT, COUNT} state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             band;
  logic [WIDTH-1:0]       start_count;
  logic [WIDTH-1:0]       previous_count;
  logic [WIDTH-1:0]       window_count;
  logic                   reached;
  logic                   lower_nearer;

  assign window_count = fb_count - start_count;
  assign reached      = window_count >= WIDTH'(WINDOW);
  // ties go to the slower band
  assign lower_nearer = (band != 4'd0) &&
                        (WIDTH'(WINDOW) - previous_count <= window_count - WIDTH'(WINDOW));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      band           <= '0;
      start_count    <= '0;
      previous_count <= '0;
      band_load      <= 1'b0;
      band_value     <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else begin
      band_load <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;

      if (cancel) begin
        state <= IDLE;
      end else if (start) begin
        state      <= WAIT;
        timer      <= '0;
        band       <= '0;
        band_load  <= 1'b1;
        band_value <= '0;
      end else begin
        case (state)
          WAIT:
            if (timer == TIMER_WIDTH'(BAND_WAIT - 1)) begin
              state       <= COUNT;
              timer       <= '0;
              start_count <= fb_count;
            end else begin
              timer <= timer + 1'b1;
            end

          COUNT:
            if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
              timer <= '0;
              if (reached) begin
                state <= IDLE;
                done  <= 1'b1;
                if (lower_nearer) begin
                  band_load  <= 1'b1;
                  band_value <= band - 1'b1;
                end
              end else if (band == 4'd15) begin
                state <= IDLE;
                fail  <= 1'b1;
              end else begin
                state          <= WAIT;
                band           <= band + 1'b1;
                band_load      <= 1'b1;
                band_value     <= band + 1'b1;
                previous_count <= window_count;
              end
            end else begin
              timer <= timer + 1'b1;
            end

          default: ;
        endcase
      end
    end

endmodule
