// awake-tile loop model: real-number blocks around the logic, stepped at a fixed analog step
//
// Every analog step runs from t0 to t1. The detector, pump and filter are solved exactly between the edges
// that fall inside the step (ref, fb and the detector's reset), and fb edge times are interpolated from the
// VCO phase, so the edges in the trace are not quantised to the step. Only the fb and ref_clk that the logic
// sees move on step boundaries.
module pll_model;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real PERIOD = 4e-9;
  localparam real FREF = 250e6;
  localparam int  MAGIC = 7071;
  localparam real LOCK_TOLERANCE = 0.004;

  // logic
  logic        ref_clk = 0;
  logic        rst_n = 1;
  logic        fb = 0;
  logic        reg_wr = 0;
  logic [2:0]  reg_addr = 3'd1;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [14:0] band_th;
  logic [4:0]  icp;
  logic        cp_en, force_mid, force_lo, force_hi, oe, s;
  logic [3:0]  m;
  logic        vwin_hi = 0, vwin_lo = 0;
  logic        preset_on;
  logic [3:0]  preset_tap;

  pll_logic core (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .band_th(band_th), .icp(icp), .cp_en(cp_en), .force_mid(force_mid),
    .force_lo(force_lo), .force_hi(force_hi), .oe(oe), .m(m), .s(s), .vwin_hi(vwin_hi), .vwin_lo(vwin_lo),
    .preset(preset_on), .preset_code(preset_tap)
  );

  // run set-up
  string params_path, case_path, trace_path;
  longint steps_per_period;
  real   step_s;
  int    trace_fd;
  real   vdd;

  // analog state
  real    vctrl, v_c1;
  real    phase;            // VCO cycles since the last divider reload
  real    theta;            // VCO cycles since time 0
  int     n_loaded, n_eff;
  longint step_index;
  real    theta_at_ref, vctrl_integral, last_cycle_freq;
  bit     below_compliance;
  int     compliance_violations;
  int     compliance_dips;
  bit     was_enabled;
  int     off_target_locks;

  // preset mode and case controls
  bit  preset_mode;
  int  preset_band, preset_code, preset_n;
  bit  n_step_pending;
  int  n_step_value;
  real n_step_after;
  real drift_start, drift_ramp, drift_fraction;

  // die temperature and supply, each a linear ramp from its value at the last command
  real corner_temp;
  real temp_start, temp_ramp, temp_from, temp_to;
  real supply_start, supply_ramp, supply_from, supply_to;
  logic [15:0] status_seen;
  real last_ref_fall;

  // parameter file
  int params_fd;

  function automatic real read_real(string what);
    real value;
    int  code;
    code = $fscanf(params_fd, "%f", value);
    if (code != 1) $fatal(1, "parameter file %s: cannot read %s", params_path, what);
    return value;
  endfunction

  function automatic int read_count(string what, int limit);
    real value;
    value = read_real(what);
    if (value != $floor(value) || value < 0 || value > limit)
      $fatal(1, "parameter file %s: %s = %g is not a count up to %0d", params_path, what, value, limit);
    return int'(value);
  endfunction

  task automatic load_parameters();
    int number;
    params_fd = $fopen(params_path, "r");
    if (params_fd == 0) $fatal(1, "cannot open parameter file %s", params_path);
    if (read_count("magic", 100000) != MAGIC) $fatal(1, "%s is not a model parameter file", params_path);
    vdd = read_real("vdd");

    // vco
    ring_vco::points = read_count("vco points", ring_vco::MAX_POINTS);
    for (int i = 0; i < ring_vco::points; i++) ring_vco::vctrl_v[i] = read_real("vco vctrl");
    for (int b = 0; b < ring_vco::BANDS; b++)
      for (int i = 0; i < ring_vco::points; i++) ring_vco::freq_hz[b][i] = read_real("vco freq");

    // pump
    for (int c = 0; c < pfd_pump::CODES; c++) pfd_pump::code_up_a[c] = read_real("code_up_a");
    for (int c = 0; c < pfd_pump::CODES; c++) pfd_pump::code_dn_a[c] = read_real("code_dn_a");
    pfd_pump::points = read_count("compliance points", pfd_pump::MAX_POINTS);
    for (int i = 0; i < pfd_pump::points; i++) pfd_pump::compliance_v[i] = read_real("compliance_v");
    for (int i = 0; i < pfd_pump::points; i++) pfd_pump::compliance_up[i] = read_real("compliance_up");
    for (int i = 0; i < pfd_pump::points; i++) pfd_pump::compliance_dn[i] = read_real("compliance_dn");
    pfd_pump::reset_s = read_real("reset_s");

    // filter and forcing
    loop_filter::r1_ohm = read_real("r1_ohm");
    loop_filter::c1_f = read_real("c1_f");
    loop_filter::c2_f = read_real("c2_f");
    vforce::mid_v = read_real("mid_v");
    vforce::lo_v = read_real("lo_v");
    vforce::hi_v = read_real("hi_v");
    vforce::r_ohm = read_real("r_ohm");

    // divider
    divider::tested = read_count("tested points", divider::MAX_TESTED);
    for (int i = 0; i < divider::tested; i++) divider::tested_hz[i] = read_real("tested_hz");
    for (int n = divider::N_LOW; n <= divider::N_HIGH; n++)
      for (int i = 0; i < divider::tested; i++) begin
        number = int'(read_real("counts"));
        divider::counts[n][i] = number;
      end
    divider::fmax_hz = read_real("fmax_hz");

    // corner temperature, window comparators, preset DAC
    corner_temp = read_real("temp");
    vwin::hi_ratio = read_real("vwin hi_ratio");
    vwin::lo_ratio = read_real("vwin lo_ratio");
    vwin::decision_s = read_real("vwin decision_s");
    if (vwin::decision_s <= 0 || vwin::decision_s >= PERIOD / 2)
      $fatal(1, "parameter file %s: vwin decides %g s after the falling edge, not before the logic samples it",
             params_path, vwin::decision_s);
    for (int c = 0; c < vpreset::CODES; c++) vpreset::tap_v[c] = read_real("preset tap_v");
    vpreset::r_ohm = read_real("preset r_ohm");

    // temperature and supply gains, band by band and vctrl point by point
    ring_vco::vctrls = read_count("drift vctrl points", ring_vco::MAX_CONDITIONS);
    for (int i = 0; i < ring_vco::vctrls; i++) ring_vco::vctrl_ratio[i] = read_real("drift vctrl_ratios");
    ring_vco::temps = read_count("drift temperatures", ring_vco::MAX_CONDITIONS);
    for (int i = 0; i < ring_vco::temps; i++) ring_vco::temp_c[i] = read_real("drift temps_c");
    ring_vco::supplies = read_count("drift supplies", ring_vco::MAX_CONDITIONS);
    for (int i = 0; i < ring_vco::supplies; i++) ring_vco::supply_v[i] = read_real("drift supplies_v");
    if (ring_vco::vctrls == 0 || ring_vco::temps == 0 || ring_vco::supplies == 0)
      $fatal(1, "parameter file %s: a drift table without points", params_path);
    for (int b = 0; b < ring_vco::BANDS; b++)
      for (int v = 0; v < ring_vco::vctrls; v++)
        for (int i = 0; i < ring_vco::temps; i++) ring_vco::temp_ratio[b][v][i] = read_real("drift temp_ratio");
    for (int b = 0; b < ring_vco::BANDS; b++)
      for (int v = 0; v < ring_vco::vctrls; v++)
        for (int i = 0; i < ring_vco::supplies; i++) ring_vco::supply_ratio[b][v][i] = read_real("drift supply_ratio");
    if (read_count("end mark", 100000) != MAGIC) $fatal(1, "%s does not end where expected", params_path);
    $fclose(params_fd);
  endtask

  // band code from the thermometer lines
  function automatic int band_code(logic [14:0] lines);
    int high;
    high = 0;
    for (int k = 0; k < 15; k++) high += int'(lines[k]);
    return 15 - high;
  endfunction

  function automatic real drift_factor(real t);
    if (drift_ramp <= 0.0 || t <= drift_start) return 1.0;
    if (t >= drift_start + drift_ramp) return 1.0 + drift_fraction;
    return 1.0 + drift_fraction * (t - drift_start) / drift_ramp;
  endfunction

  function automatic real ramp_value(real t, real start, real ramp, real from, real to);
    if (t <= start) return from;
    if (t >= start + ramp) return to;
    return from + (to - from) * (t - start) / ramp;
  endfunction

  function automatic real temperature(real t);
    return ramp_value(t, temp_start, temp_ramp, temp_from, temp_to);
  endfunction

  function automatic real supply(real t);
    return ramp_value(t, supply_start, supply_ramp, supply_from, supply_to);
  endfunction

  function automatic void note(real t, string name, int value);
    $fwrite(trace_fd, "E %.15e %s %0d\n", t, name, value);
  endfunction

  // divider reload: the new code, or the preset step once it is due
  function automatic void reload(real t, real f);
    if (preset_mode) begin
      if (n_step_pending && t >= n_step_after) begin
        n_step_pending = 0;
        preset_n = n_step_value;
        note(t, "n_loaded", preset_n);
      end
      n_loaded = preset_n;
    end else begin
      n_loaded = 2 * int'(m) + int'(s);
    end
    // Codes below 2 only appear before the logic's reset, so the divider loads again on the next step.
    n_eff = n_loaded < 2 ? -1 : divider::effective_n(n_loaded, f);
  endfunction

  // one analog step
  task automatic analog_step();
    typedef enum {NONE, FB_EDGE, RESET, REF_EDGE} event_kind;
    real t0, t1, tc, te, f, g, vtap, t_fb, current, v_before, volts, scale, g_force, g_preset;
    int  band, code, tap;
    bit  enable, ref_due, fb_due, mid, lo, hi, dac;
    event_kind kind;

    t0 = step_index * step_s;
    step_index++;
    t1 = step_index * step_s;

    if (preset_mode) begin
      band = preset_band;
      code = preset_code;
      enable = 1;
      {mid, lo, hi, dac} = 4'b0000;
      tap = 0;
    end else begin
      band = band_code(band_th);
      code = int'(icp);
      enable = cp_en;
      {mid, lo, hi, dac} = {force_mid, force_lo, force_hi, preset_on};
      tap = int'(preset_tap);
      assert (vforce::lines_high(mid, lo, hi) + int'(dac) <= 1)
        else $error("force lines %b%b%b and preset %b high together at %g s", mid, lo, hi, dac, t0);
    end

    // taps follow the supply as ratios of it
    volts = supply(t0);
    scale = volts / vdd;
    g_force = vforce::conductance(mid, lo, hi);
    g_preset = vpreset::conductance(dac);
    g = g_force + g_preset;
    vtap = g == 0.0 ? 0.0 : (g_force * vforce::tap(mid, lo, hi) + g_preset * vpreset::tap(tap, 1.0)) * scale / g;

    f = ring_vco::frequency(band, vctrl) * ring_vco::temp_gain(band, temperature(t0), vctrl / volts)
        * ring_vco::supply_gain(band, volts, vctrl / volts) * drift_factor(t0);
    if (n_eff < 0) reload(t0, f);
    ref_due = (step_index % steps_per_period) == 0;
    fb_due = n_eff > 0 && phase + f * step_s >= n_eff;
    t_fb = fb_due ? t0 + (n_eff - phase) / f : t1;

    // events inside the step, earliest first
    tc = t0;
    for (int pass = 0; pass < 8; pass++) begin
      te = t1;
      kind = NONE;
      if (fb_due && t_fb <= te) begin
        te = t_fb;
        kind = FB_EDGE;
      end
      if (pfd_pump::resetting && pfd_pump::reset_at <= te) begin
        te = pfd_pump::reset_at > tc ? pfd_pump::reset_at : tc;
        kind = RESET;
      end
      if (kind == NONE && ref_due) kind = REF_EDGE;

      current = pfd_pump::current(code, enable, vctrl, vdd - supply(tc));
      v_before = vctrl;
      loop_filter::advance(vctrl, v_c1, current, g, vtap, te - tc);
      vctrl_integral += 0.5 * (v_before + vctrl) * (te - tc);
      tc = te;

      case (kind)
        FB_EDGE: begin
          pfd_pump::fb_edge(te);
          $fwrite(trace_fd, "F %.15e\n", te);
          fb_due = 0;
        end
        RESET: pfd_pump::clear();
        REF_EDGE: begin
          pfd_pump::ref_edge(te);
          $fwrite(trace_fd, "R %.15e\n", te);
          ref_due = 0;
        end
        default: ;
      endcase
      if (kind == NONE) break;
    end

    // VCO and divider phase
    theta += f * step_s;
    phase += f * step_s;
    if (t_fb < t1 || (n_eff > 0 && phase >= n_eff)) begin
      phase -= n_eff;
      reload(t1, f);
      fb = 1;
    end else if (fb && phase >= 0.5 * n_eff) begin
      fb = 0;
    end

    // model invariants
    assert (vctrl >= 0.0 && vctrl <= supply(t1)) else $error("vctrl %g V outside the supply at %g s", vctrl, t1);
    // The rule is about enabling the pump under its compliance (the zero-current trap). A dip under it while
    // the closed loop acquires is counted apart, for information, because the pump still conducts there.
    if (!preset_mode && enable && !was_enabled && vctrl < 2.0 / 7.0 * vdd) begin
      compliance_violations++;
      note(t1, "pump_below_compliance", compliance_violations);
    end
    was_enabled = !preset_mode && enable;
    if (!preset_mode && enable && vctrl < 2.0 / 7.0 * vdd) begin
      if (!below_compliance) begin
        compliance_dips++;
        note(t1, "dip_below_compliance", compliance_dips);
      end
      below_compliance = 1;
    end else begin
      below_compliance = 0;
    end

    // reference cycle record, then the logic's clock
    if ((step_index % steps_per_period) == 0) begin
      last_cycle_freq = (theta - theta_at_ref) / PERIOD;
      $fwrite(trace_fd, "C %.15e %.12e %.9e\n", t1 - PERIOD, last_cycle_freq, vctrl_integral / PERIOD);
      theta_at_ref = theta;
      vctrl_integral = 0.0;
      ref_clk = 1;
    end else if ((step_index % steps_per_period) == steps_per_period / 2) begin
      // window comparators decide on the falling edge and hold to the next one
      vwin_hi = vwin::above(vctrl, supply(t1));
      vwin_lo = vwin::below(vctrl, supply(t1));
      watch_status(t1);
      last_ref_fall = $realtime;
      ref_clk = 0;
    end
  endtask

  // status as read through reg_rdata while no write is going on
  function automatic void watch_status(real t);
    int target;
    if (preset_mode || reg_addr != 3'd1 || reg_rdata === status_seen) return;
    if (reg_rdata[1] && !status_seen[1]) begin
      target = 2 * int'(m) + int'(s);
      // Counted, not fatal: a divider that miscounts on transistors locks the loop off target, and that
      // must show in the figures rather than end the run.
      if (!(last_cycle_freq > 0 && (last_cycle_freq / (target * FREF) - 1.0) ** 2 <= LOCK_TOLERANCE ** 2)) begin
        off_target_locks++;
        note(t, "locked_off_target", off_target_locks);
      end
    end
    status_seen = reg_rdata;
    note(t, "status", int'(reg_rdata));
  endfunction

  // divider codes move only with the falling reference edge
  always @(m or s) begin
    if (rst_n && !preset_mode && $realtime > 0) begin
      assert (ref_clk == 0 && $realtime == last_ref_fall)
        else $error("m/s changed at %g s, away from a falling ref edge", $realtime * 1e-12);
    end
  end

  // logic outputs into the trace
  always @(band_th) if (trace_fd != 0) note($realtime * 1e-12, "band", band_code(band_th));
  always @(icp) if (trace_fd != 0) note($realtime * 1e-12, "icp", int'(icp));
  always @(cp_en) if (trace_fd != 0) note($realtime * 1e-12, "cp_en", int'(cp_en));
  always @(force_mid) if (trace_fd != 0) note($realtime * 1e-12, "force_mid", int'(force_mid));
  always @(force_lo) if (trace_fd != 0) note($realtime * 1e-12, "force_lo", int'(force_lo));
  always @(force_hi) if (trace_fd != 0) note($realtime * 1e-12, "force_hi", int'(force_hi));
  always @(oe) if (trace_fd != 0) note($realtime * 1e-12, "oe", int'(oe));
  always @(m or s) if (trace_fd != 0) note($realtime * 1e-12, "n_code", 2 * int'(m) + int'(s));
  always @(preset_on) if (trace_fd != 0) note($realtime * 1e-12, "preset", int'(preset_on));
  always @(preset_tap) if (trace_fd != 0) note($realtime * 1e-12, "preset_code", int'(preset_tap));
  always @(vwin_hi) if (trace_fd != 0) note($realtime * 1e-12, "vwin_hi", int'(vwin_hi));
  always @(vwin_lo) if (trace_fd != 0) note($realtime * 1e-12, "vwin_lo", int'(vwin_lo));

  // analog process
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "no +case=FILE");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace=FILE");
    if (!$value$plusargs("steps=%d", steps_per_period)) steps_per_period = 800;
    if (steps_per_period < 100 || steps_per_period % 2 != 0) $fatal(1, "steps per period must be even, >= 100");
    step_s = PERIOD / steps_per_period;
    load_parameters();
    trace_fd = $fopen(trace_path, "w");
    if (trace_fd == 0) $fatal(1, "cannot write %s", trace_path);
    $fwrite(trace_fd, "S %.15e %0d\n", step_s, steps_per_period);

    temp_from = corner_temp;
    temp_to = corner_temp;
    supply_from = vdd;
    supply_to = vdd;
    vctrl = 0.0;
    v_c1 = 0.0;
    phase = 0.0;
    n_eff = -1;
    status_seen = 16'hffff;
    forever begin
      #(step_s * 1e12);
      analog_step();
    end
  end

  // case file
  int    case_fd;
  int    reply_fd;
  string reply_path;
  string command;
  real   delay, a1, a2, a3, a4, a5;

  function automatic real case_number(string what);
    real value;
    if ($fscanf(case_fd, "%f", value) != 1) $fatal(1, "case file %s: %s of %s is missing", case_path, what, command);
    return value;
  endfunction

  task automatic finish_run(string reason);
    note($realtime * 1e-12, reason, 1);
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #1;
      $fwrite(trace_fd, "G %0d %0d\n", address, reg_rdata);
    end
    $fwrite(trace_fd, "V pump_below_compliance %0d\n", compliance_violations);
    $fwrite(trace_fd, "V locked_off_target %0d\n", off_target_locks);
    $fwrite(trace_fd, "V dip_below_compliance %0d\n", compliance_dips);
    $fwrite(trace_fd, "END\n");
    $fclose(trace_fd);
    $finish;
  endtask

  initial begin
    #0;
    case_fd = $fopen(case_path, "r");
    if (case_fd == 0) $fatal(1, "cannot open case file %s", case_path);
    if ($value$plusargs("reply=%s", reply_path)) begin
      reply_fd = $fopen(reply_path, "w");
      if (reply_fd == 0) $fatal(1, "cannot write %s", reply_path);
    end
    forever begin
      if ($fscanf(case_fd, "%s", command) != 1) $fatal(1, "case file %s ends without stop", case_path);
      delay = case_number("delay");
      if (delay < 0) $fatal(1, "case file %s: negative delay in %s", case_path, command);
      if (delay > 0) #(delay * 1e12);
      case (command)
        "preset": begin
          a1 = case_number("band");
          a2 = case_number("code");
          a3 = case_number("vctrl");
          a4 = case_number("phase error");
          a5 = case_number("n");
          preset_mode = 1;
          preset_band = int'(a1);
          preset_code = int'(a2);
          preset_n = int'(a5);
          rst_n = 0;
          vctrl = a3;
          v_c1 = a3;
          n_loaded = preset_n;
          n_eff = divider::effective_n(preset_n, ring_vco::frequency(preset_band, a3));

          // first fb edge phase_error ahead of the first ref edge
          phase = n_eff - ring_vco::frequency(preset_band, a3) * (PERIOD - a4);
          if (phase < 0) $fatal(1, "preset phase error %g s is too large", a4);
        end
        "vctrl": begin
          a1 = case_number("volts");
          vctrl = a1;
          v_c1 = a1;
        end
        "reset": begin
          a1 = case_number("width");
          rst_n = 0;
          note($realtime * 1e-12, "reset", 1);
          #(a1 * 1e12);
          rst_n = 1;
          note($realtime * 1e-12, "reset", 0);
        end
        "write": begin
          a1 = case_number("address");
          a2 = case_number("data");
          @(negedge ref_clk);
          reg_addr = 3'(int'(a1));
          reg_wdata = 16'(int'(a2));
          reg_wr = 1;
          @(posedge ref_clk);
          $fwrite(trace_fd, "E %.15e write %0d %0d\n", $realtime * 1e-12, int'(a1), int'(a2));
          @(negedge ref_clk);
          reg_wr = 0;
          reg_addr = 3'd1;
        end
        "nstep": begin
          a1 = case_number("n");
          n_step_pending = 1;
          n_step_value = int'(a1);
          n_step_after = $realtime * 1e-12;
        end
        "drift": begin
          a1 = case_number("fraction");
          a2 = case_number("ramp");
          drift_start = $realtime * 1e-12;
          drift_fraction = a1;
          drift_ramp = a2 > 0 ? a2 : 1e-15;
          $fwrite(trace_fd, "E %.15e drift %.9g %.9g\n", drift_start, a1, a2);
        end
        "temp": begin
          a1 = case_number("celsius");
          a2 = case_number("ramp");
          if (a2 < 0) $fatal(1, "case file %s: negative ramp in temp", case_path);
          temp_from = temperature($realtime * 1e-12);
          temp_to = a1;
          temp_start = $realtime * 1e-12;
          temp_ramp = a2;
          $fwrite(trace_fd, "E %.15e temp %.9g %.9g\n", temp_start, a1, a2);
        end
        "supply": begin
          a1 = case_number("volts");
          a2 = case_number("ramp");
          if (a2 < 0) $fatal(1, "case file %s: negative ramp in supply", case_path);
          if (a1 <= 0) $fatal(1, "case file %s: supply of %g V", case_path, a1);
          supply_from = supply($realtime * 1e-12);
          supply_to = a1;
          supply_start = $realtime * 1e-12;
          supply_ramp = a2;
          $fwrite(trace_fd, "E %.15e supply %.9g %.9g\n", supply_start, a1, a2);
        end
        "wait_locked": begin
          a1 = case_number("budget");
          a2 = $realtime * 1e-12 + a1;
          // sampled 1 ps after the edge, once reg_rdata has followed reg_addr
          a3 = 0;
          while (a3 == 0 && $realtime * 1e-12 < a2) begin
            @(posedge ref_clk);
            #1;
            if (reg_addr == 3'd1 && reg_rdata[1]) a3 = 1;
          end
          note($realtime * 1e-12, "wait_locked", int'(a3));
        end
        "read": begin
          a1 = case_number("address");
          if (reply_fd == 0) $fatal(1, "case file %s: read needs +reply=FILE", case_path);
          if (a1 != $floor(a1) || a1 < 0 || a1 > 7) $fatal(1, "case file %s: no register %g", case_path, a1);

          // Sampled 1 ps after the rising edge, as in wait_locked. The reply is flushed at once, because a
          // program at the other end of a pipe waits for it before it sends the next command.
          @(posedge ref_clk);
          #1;
          reg_addr = 3'(int'(a1));
          #1;
          $fwrite(reply_fd, "R %.15e %0d %0d\n", $realtime * 1e-12, int'(a1), reg_rdata);
          $fflush(reply_fd);
          reg_addr = 3'd1;
        end
        "stop": begin
          finish_run("stop");

          // $finish takes effect only once this process suspends. Without the wait it reads on past stop, and a
          // case file on a pipe would hold it there.
          wait (1'b0);
        end
        default: $fatal(1, "case file %s: unknown command %s", case_path, command);
      endcase
    end
  end
endmodule
