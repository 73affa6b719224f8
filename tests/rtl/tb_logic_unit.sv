// Development testbench for pll_logic with an ideal oscillator and loop
`timescale 1ns/1ps

module tb_logic_unit;

  localparam int  SETTLE    = 64;
  localparam real VDD       = 0.7;
  localparam real FREF_GHZ  = 0.25;
  localparam real BAND0_GHZ = 1.55;
  localparam real BAND_STEP = 1.12;
  localparam real KVCO      = 0.75;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        reg_wr = 1'b0;
  logic [2:0]  reg_addr = 3'd1;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [14:0] band_th;
  logic [4:0]  icp;
  logic        cp_en, force_mid, force_lo, force_hi, oe;
  logic [3:0]  m;
  logic        s;
  logic        vwin_hi = 1'b0;
  logic        vwin_lo = 1'b0;
  logic        preset;
  logic [3:0]  preset_code;

  pll_logic #(.SETTLE(SETTLE)) dut (
    .ref_clk, .rst_n, .fb, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .band_th, .icp, .cp_en, .force_mid, .force_lo, .force_hi, .oe, .m, .s,
    .vwin_hi, .vwin_lo, .preset, .preset_code
  );

  always #2 ref_clk = ~ref_clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // ideal oscillator and loop
  real vctrl = 0.5 * VDD;
  real scale = 1.0;
  real frequency_error = 1.0;
  bit  loop_frozen = 1'b0;

  function automatic int band_of(input logic [14:0] lines);
    return 15 - $countones(lines);
  endfunction

  function automatic real frequency_ghz(input int band, input real voltage);
    return scale * BAND0_GHZ * (BAND_STEP ** band) * (1.0 + KVCO * (voltage - 0.5 * VDD));
  endfunction

  always @(posedge ref_clk) begin
    real target;
    if (force_mid)      vctrl = 0.5 * VDD;
    else if (force_lo)  vctrl = 0.4 * VDD;
    else if (force_hi)  vctrl = 0.6 * VDD;
    else if (preset)    vctrl = (0.3 + 0.025 * preset_code) * VDD;
    else if (cp_en && !loop_frozen) begin
      target = 0.5 * VDD + ((2 * m + s) * FREF_GHZ / frequency_ghz(band_of(band_th), 0.5 * VDD) - 1.0) / KVCO;
      if (target < 0.0) target = 0.0;
      if (target > VDD) target = VDD;
      vctrl = vctrl + 0.1 * (target - vctrl);
    end
  end

  initial begin
    real half_period;
    int divide;
    forever begin
      divide = 2 * m + s;
      if (divide < 2) divide = 2;
      half_period = 0.5 * divide / (frequency_error * frequency_ghz(band_of(band_th), vctrl));
      #(half_period) fb = ~fb;
    end
  end

  // m and s change only on a falling reference edge
  realtime last_fall = 0;
  always @(negedge ref_clk) last_fall = $realtime;
  always @(m or s)
    if (rst_n && $realtime != last_fall) check(1'b0, "divider codes off the falling edge");

  // pump enable only after SETTLE cycles at the mid tap or a whole preset, one force at a time
  int  mid_cycles = 0;
  int  preset_cycles = 0;
  bit  cp_en_before = 1'b0;
  int  closings = 0;
  always @(posedge ref_clk) begin
    if (rst_n) begin
      if (cp_en && !cp_en_before) begin
        closings++;
        check(mid_cycles >= SETTLE || preset_cycles >= 96, "cp_en rose without SETTLE cycles at mid or a preset");
      end
      if (int'(force_mid) + int'(force_lo) + int'(force_hi) + int'(preset) > 1) check(1'b0, "two force taps at once");
      if (cp_en && (force_mid || force_lo || force_hi)) check(1'b0, "pump enabled with a force tap");
      if (cp_en && icp == 5'd0) check(1'b0, "pump enabled with code 0");
    end
    mid_cycles    = force_mid ? mid_cycles + 1 : 0;
    preset_cycles = preset ? preset_cycles + 1 : 0;
    cp_en_before = cp_en;
  end

  // registers
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_wr    = 1'b0;
    reg_addr  = 3'd1;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = 3'd1;
  endtask

  task automatic start(input int n);
    write_register(3'd0, 16'h0100 | 16'(n));
    repeat (4) @(negedge ref_clk);
  endtask

  // a start that calibrates cold even when N has a stored entry
  task automatic start_cold(input int n);
    write_register(3'd0, 16'h0300 | 16'(n));
    repeat (4) @(negedge ref_clk);
  endtask

  // Lock needs two fresh windows after a start write, so locked must read 0 on every edge from the one that
  // takes the write, whatever the write starts (cold, park, in-band or the same N again).
  int start_writes = 0;
  int stale_lock_cycles = 0;
  int since_start = 1 << 20;
  always @(posedge ref_clk) begin
    if (reg_wr && reg_addr == 3'd0 && reg_wdata[8]) begin
      start_writes++;
      since_start = 0;
    end else if (since_start < (1 << 20)) begin
      since_start++;
    end
    #1 if (rst_n && since_start < 2 * 256 && dut.locked) stale_lock_cycles++;
  end

  // status bits
  localparam int CALIBRATED = 0, LOCKED = 1, LOST_LOCK = 2, ERR_RANGE = 3, BUSY = 4, FAST = 5, STORED = 7;

  bit busy_seen;
  bit oe_dropped;
  always @(posedge ref_clk) begin
    if (dut.busy) busy_seen = 1'b1;
    if (!oe) oe_dropped = 1'b1;
  end

  // wait for a status bit, bounded by a cycle count
  task automatic wait_status(input int bit_index, input bit value, input int cycles, output int waited);
    logic [15:0] status;
    waited = -1;
    for (int i = 0; i < cycles; i++) begin
      read_register(3'd1, status);
      if (status[bit_index] == value) begin
        waited = i;
        break;
      end
    end
  endtask

  // band that the search should choose, from the mid-tap counts
  function automatic int expected_band(input int n);
    real count, below;
    for (int band = 0; band < 16; band++) begin
      count = 256.0 * frequency_ghz(band, 0.5 * VDD) / (n * FREF_GHZ);
      if (count >= 256.0) begin
        if (band == 0) return 0;
        below = 256.0 * frequency_ghz(band - 1, 0.5 * VDD) / (n * FREF_GHZ);
        return (256.0 - below <= count - 256.0) ? band - 1 : band;
      end
    end
    return -1;
  endfunction

  task automatic expect_calibrated(input int n, input string name);
    int waited;
    logic [15:0] status, trim, gain_lo, gain_hi;
    wait_status(LOCKED, 1'b1, 40000, waited);
    check(waited >= 0, {name, ": locked"});
    read_register(3'd1, status);
    read_register(3'd3, trim);
    read_register(3'd4, gain_lo);
    read_register(3'd5, gain_hi);
    check(status[CALIBRATED] && !status[ERR_RANGE], {name, ": calibrated without error"});
    check(band_of(band_th) == expected_band(n), {name, ": band"});
    check(trim >= 2 && trim <= 30, {name, ": trim code in 2..30"});
    check(gain_hi > gain_lo && trim == (2 * 1780 + gain_hi - gain_lo) / (2 * (gain_hi - gain_lo)),
          {name, ": trim from the gain counts"});
    repeat (2) @(negedge ref_clk);
    check(oe && cp_en && !force_mid && !force_lo && !force_hi, {name, ": loop closed, output on"});
    check(2 * m + s == n, {name, ": divider codes"});
  endtask

  task automatic expect_reset_state(input string name);
    logic [15:0] status;
    read_register(3'd1, status);
    check(force_mid && !cp_en && !oe && !force_lo && !force_hi, {name, ": loop open at mid"});
    check(band_th == 15'h7fff && m == 4'd8 && s == 1'b0, {name, ": band 0 and N = 16"});
    check(status == 16'd0, {name, ": status clear"});
  endtask

  // one frequency step after lock, loss of lock within one full window
  task automatic frequency_step(input real error, input int offset, input string name);
    int waited;
    logic [15:0] status;
    repeat (offset) @(posedge ref_clk);
    loop_frozen     = 1'b1;
    frequency_error = error;
    busy_seen       = 1'b0;
    wait_status(LOST_LOCK, 1'b1, 2 * 256 + 8, waited);
    check(waited >= 0, {name, ": lost_lock within two windows"});
    repeat (2) @(negedge ref_clk);
    read_register(3'd1, status);
    check(!status[LOCKED] && !oe && !cp_en, {name, ": loop reopened"});
    frequency_error = 1.0;
    loop_frozen     = 1'b0;
    expect_calibrated(16, {name, " relock"});
    check(busy_seen, {name, ": search rerun"});
    read_register(3'd1, status);
    check(status[LOST_LOCK], {name, ": lost_lock sticky"});
    write_register(3'd1, 16'h0004);
    read_register(3'd1, status);
    check(!status[LOST_LOCK], {name, ": lost_lock cleared by write"});
  endtask

  initial begin
    int waited;
    int trim_calibrated;
    int band_calibrated;
    int trim_far;
    logic [15:0] status, value;
    logic [3:0] m_before;
    logic s_before;

    // reset
    repeat (5) @(posedge ref_clk);
    expect_reset_state("reset");
    rst_n = 1'b1;
    repeat (2000) @(posedge ref_clk);
    expect_reset_state("idle without start");

    // cold calibrations
    start(16);
    expect_calibrated(16, "cold N=16");
    read_register(3'd3, value);
    trim_calibrated = value;
    band_calibrated = band_of(band_th);

    // in-band change
    oe_dropped = 1'b0;
    busy_seen  = 1'b0;
    start(15);
    wait_status(LOCKED, 1'b1, 4 * 256 + 8, waited);
    check(waited >= 0, "fast N=15: relocked");
    read_register(3'd1, status);
    read_register(3'd3, value);
    check(status[FAST] && !busy_seen && !oe_dropped, "fast N=15: fast path, output kept on");
    check(band_of(band_th) == band_calibrated, "fast N=15: band kept");
    check(value == (2 * trim_calibrated * 15 + 16) / 32, "fast N=15: trim rescaled");
    check(m == 4'd7 && s == 1'b1, "fast N=15: divider codes");

    // far changes
    busy_seen = 1'b0;
    start(20);
    expect_calibrated(20, "far N=20");
    read_register(3'd1, status);
    check(busy_seen && !status[FAST], "far N=20: search rerun");
    read_register(3'd3, value);
    trim_far = value;
    busy_seen = 1'b0;
    start(10);
    expect_calibrated(10, "far N=10");
    check(busy_seen, "far N=10: search rerun");

    // the same N again, then two writes two cycles apart
    busy_seen = 1'b0;
    start(10);
    wait_status(LOCKED, 1'b1, 4 * 256 + 8, waited);
    read_register(3'd1, status);
    check(waited >= 0 && status[FAST] && !busy_seen, "same N=10: relocked on the fast path");

    // stored entry of another band
    // The entry keeps only the counts, so its trim is derived again during the preset. A test write of the trim
    // first makes a missing load show.
    write_register(3'd3, 16'(trim_far + 3));
    busy_seen = 1'b0;
    start(20);
    for (int i = 0; i < 200 && !cp_en; i++) @(posedge ref_clk);
    #1 check(cp_en && icp == 5'(trim_far), $sformatf("stored N=20: trim %0d of the entry as the pump returns (%0d)",
                                                      icp, trim_far));
    expect_calibrated(20, "stored N=20");
    read_register(3'd1, status);
    check(status[STORED] && !status[FAST] && !busy_seen, "stored N=20: no search");

    write_register(3'd0, 16'h0300 | 16'd20);
    write_register(3'd0, 16'h0300 | 16'd16);
    expect_calibrated(16, "two writes, N=20 then 16");

    // N out of range
    for (int i = 0; i < 3; i++) begin
      int bad_n;
      bad_n = (i == 0) ? 9 : (i == 1) ? 21 : 31;
      m_before = m;
      s_before = s;
      start(bad_n);
      repeat (4) @(negedge ref_clk);
      read_register(3'd1, status);
      check(status[ERR_RANGE] && !status[CALIBRATED], $sformatf("n=%0d: err_range", bad_n));
      check(band_th == 15'h7fff && !cp_en && !oe && force_mid, $sformatf("n=%0d: parked", bad_n));
      check(m == m_before && s == s_before, $sformatf("n=%0d: divider codes kept", bad_n));
    end
    start_cold(16);
    repeat (4) @(negedge ref_clk);
    read_register(3'd1, status);
    check(!status[ERR_RANGE], "valid write clears err_range");
    expect_calibrated(16, "after err_range");

    // 1% frequency errors after lock, at different window phases
    frequency_step(1.01, 0, "step +1%");
    frequency_step(0.99, 77, "step -1%");
    frequency_step(1.01, 161, "step +1% later");

    // loop that never locks: three reruns, then err_range
    loop_frozen = 1'b1;
    closings    = 0;
    start_cold(20);
    wait_status(ERR_RANGE, 1'b1, 60000, waited);
    check(waited >= 0 && closings == 4, "no lock: err_range after three reruns");
    check(!cp_en && !oe && band_th == 15'h7fff, "no lock: parked");
    loop_frozen = 1'b0;

    // target out of reach
    scale = 0.3;
    start_cold(20);
    wait_status(ERR_RANGE, 1'b1, 20000, waited);
    check(waited >= 0, "unreachable: err_range");
    check(!cp_en && !oe && force_mid && band_th == 15'h7fff, "unreachable: parked");
    scale = 1.0;

    // reset during the search
    start_cold(16);
    for (int i = 0; i < 20000 && band_of(band_th) < 3; i++) @(posedge ref_clk);
    check(dut.busy, "reset test: search running");
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    expect_reset_state("reset in calibration");
    rst_n = 1'b1;
    repeat (100) @(posedge ref_clk);
    expect_reset_state("after reset in calibration");
    start(18);
    expect_calibrated(18, "cold N=18 after reset");

    check(start_writes == 16 && stale_lock_cycles == 0,
          $sformatf("locked clear after %0d start writes, %0d stale cycles", start_writes, stale_lock_cycles));

    $display("RESULT checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
