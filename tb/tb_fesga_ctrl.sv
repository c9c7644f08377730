// ============================================================================
// tb_fesga_ctrl.sv
// Self-checking testbench for fesga_ctrl
// ============================================================================

`timescale 1ns/1fs

module tb_fesga_ctrl #(
  parameter int CHOP_EDGES = 32
);

  // --------------------------------------------------------------------------
  // Settings from the command line
  // --------------------------------------------------------------------------

  string test_case;
  real   clock_ns;        // oscillator period between steps
  real   actuation_ns;    // act_clk period
  real   step;            // fractional frequency step, up halves high
  real   offset_ns;       // first act_clk edge
  real   drift;           // fractional frequency change per act_clk period
  int    periods;
  real   stop_fraction;   // point in an act_clk period where the oscillator stops
  real   chop_step;       // fractional frequency step in chop state 1
  logic  frozen;

  // --------------------------------------------------------------------------
  // Device and interpolator
  // --------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n;
  logic        act_clk = 1'b0;
  logic        enable = 1'b0;
  logic [2:0]  tdc_dec;
  logic        tdc_sync, tdc_meas, tdc_cal;
  logic [2:0]  tdc_arm, tdc_clr;
  logic [23:0] tdc_dac;
  logic [2:0]  tdc_pwr;
  logic        vf, up_down, chop, valid, done, overflow, osc_dead;
  logic signed [15:0] result;
  real         period;
  int          violations;
  logic        verbose;

  fesga_ctrl #(.CHOP_EDGES(CHOP_EDGES)) dut (.*);

  fesga_tdc_model tdc (.*);

  // --------------------------------------------------------------------------
  // Clock generation
  // --------------------------------------------------------------------------

  // Both clocks come from one loop over exact event times. The oscillator
  // phase is continuous across every frequency step, so the ideal count is
  // the closed form and carries no artefact of the generator.
  logic   clock_running = 1'b1;
  logic   actuation_running = 1'b1;
  real    now_ns = 0.0;
  real    base_ns = 0.0;
  real    base_phase = 0.5;
  real    half_period;
  longint toggle = 2;
  real    actuation_next;
  int     falls = 0;
  event   retime;

  function automatic real phase_at(input real t);
    return base_phase + (t - base_ns) / period;
  endfunction

  function automatic real chopped(input real state_zero);
    return (chop === 1'b1) ? state_zero / (1.0 + chop_step) : state_zero;
  endfunction

  // chop moves right after a rising clock edge, while the loop below already
  // waits for the next event. The wait is cut short and the event is
  // computed again from the new period.
  always @(chop)
    if (chop_step != 0.0 && half_period > 0.0) begin
      base_phase = phase_at($realtime);
      base_ns    = $realtime;
      period     = chopped(half_period);
      -> retime;
    end

  task automatic pause(input real moment, output logic reached);
    reached = 1'b0;
    fork
      begin
        #(moment - now_ns);
        reached = 1'b1;
      end
      @(retime);
    join_any
    disable fork;
    now_ns = reached ? moment : $realtime;
  endtask

  logic clock_restart = 1'b0;

  initial begin : generator
    real  clock_next;
    logic reached;
    wait (clock_ns > 0.0);
    half_period    = clock_ns;
    period         = clock_ns;
    actuation_next = offset_ns;
    forever begin
      if (clock_restart) begin
        toggle = longint'($floor(2.0 * phase_at(now_ns))) + 1;
        if ((toggle % 2 == 0) == (clk == 1'b1)) toggle++;
        clock_restart = 1'b0;
        clock_running = 1'b1;
      end

      clock_next = base_ns + (0.5 * real'(toggle) - base_phase) * period;

      if (!clock_running && !actuation_running) begin
        pause(now_ns + 100.0, reached);
      end else if (clock_running && (!actuation_running || clock_next < actuation_next)) begin
        pause(clock_next, reached);
        if (reached) begin
          clk = ~clk;
          toggle++;
        end
      end else if (!clock_running && actuation_next - now_ns > 100.0) begin
        pause(now_ns + 100.0, reached);
      end else begin
        pause(actuation_next, reached);
        if (reached) begin
          act_clk        = ~act_clk;
          actuation_next = actuation_next + 0.5 * actuation_ns;
          if (!act_clk && (step != 0.0 || drift != 0.0)) begin
            falls++;
            base_phase  = phase_at(now_ns);
            base_ns     = now_ns;
            half_period = (vf ? clock_ns / (1.0 + step) : clock_ns / (1.0 - step))
                          / (1.0 + drift * real'(falls));
            period      = chopped(half_period);
          end
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  int unknown_outputs = 0;

  function automatic logic outputs_unknown();
    // Reduction XOR is unknown exactly when some bit is x or z
    return (^{tdc_sync, tdc_meas, tdc_cal, tdc_arm, tdc_clr, tdc_dac, tdc_pwr,
              vf, up_down, chop, result, valid, done, overflow, osc_dead}) === 1'bx;
  endfunction

  always @(negedge clk or act_clk)
    if (outputs_unknown()) begin
      unknown_outputs++;
      if (verbose && unknown_outputs < 5)
        $display("unknown at %0t: %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $realtime, outputs_unknown(), tdc_sync, tdc_meas, tdc_cal, tdc_arm, tdc_clr, tdc_dac,
                       vf, up_down, chop, result, valid, done, overflow, osc_dead);
    end

  // --------------------------------------------------------------------------
  // Latches against the ideal count
  // --------------------------------------------------------------------------

  int   latches = 0;
  int   worst_error = 0;
  real  worst_residue = 0.0;
  real  unrounded = 0.0;
  int   false_dead = 0;
  int   final_result = 0;
  int   overflow_errors = 0;
  logic saturated = 1'b0;

  function automatic int ideal_count(input int p);
    real value;
    value = real'(p) * actuation_ns / clock_ns * 2.0 * step;
    return int'($floor(value + 0.5));
  endfunction

  function automatic int clamp(input int value);
    return (value > 32767) ? 32767 : (value < -32768) ? -32768 : value;
  endfunction

  function automatic int magnitude(input int value);
    return (value < 0) ? -value : value;
  endfunction

  // unrounded count, read inside the device before the latch
  always @(posedge clk)
    if (dut.stage2_valid === 1'b1 && dut.stage2_tag == 2'd3)
      unrounded = real'(dut.closing_sum) / 2048.0;

  always @(posedge osc_dead)
    if (clock_running) false_dead++;

  // Without the interpolator a window at the odd ratio gains one whole
  // cycle per period, so the frozen case is held to that count instead.
  always @(negedge clk)
    if (valid === 1'b1 && rst_n === 1'b1) begin
      int expected, error;
      latches++;
      expected = frozen ? ((result < 0) ? -latches : latches) : clamp(ideal_count(latches));
      error    = magnitude(result - expected);
      if (error > worst_error) worst_error = error;
      if (!frozen && $abs(unrounded - real'(latches) * actuation_ns / clock_ns * 2.0 * step) > worst_residue)
        worst_residue = $abs(unrounded - real'(latches) * actuation_ns / clock_ns * 2.0 * step);
      if (magnitude(ideal_count(latches)) > 32768) saturated = 1'b1;
      if (magnitude(magnitude(ideal_count(latches)) - 32767) > 1 && overflow !== saturated)
        overflow_errors++;
      final_result = result;
      if (verbose) $display("latch %0d: result %0d expected %0d overflow %0d", latches, result, expected, overflow);
    end

  // --------------------------------------------------------------------------
  // Chop pattern
  // --------------------------------------------------------------------------

  // The pattern is rebuilt from the outputs alone. Clocks are counted at the
  // falling edge, so each sample holds what the rising edge before it wrote.
  // tdc_sync falls two clocks before the clock that acts on act_fall, so the
  // distance between its falls is the count of a half. A boundary clock
  // moves tdc_arm while tdc_meas is high, and an abort raises done with it.
  int          edge_count = 0;
  int          sync_fall_edge = -1;
  int          half_history [$];
  int          boundary_edge = 0;
  int          toggle_edge = -1;
  int          abort_gap = -1;
  int          expected_pairs = -1;
  int          toggle_count = 0;
  logic        toggle_wrong = 1'b0;
  logic        toggle_unlike = 1'b0;
  int          reference [0:16383];
  int          reference_count = 0;
  logic        reference_set = 1'b0;
  logic        pattern_open = 1'b0;
  logic        sync_last = 1'b0, meas_last = 1'b0, done_last = 1'b0, chop_last = 1'b0;
  logic [2:0]  arm_last = 3'b000;

  int pattern_halves = 0;
  int pattern_errors = 0;
  int pattern_differences = 0;
  int truncated_halves = 0;
  int chop_outside = 0;
  int chop_rises = 0;
  int ramp_chopped = 0;
  int half_min = 0;
  int half_max = 0;

  function automatic int pairs_rule(input int edges);
    int room;
    room = edges - (edges >> 5) - 4;
    return (CHOP_EDGES == 0 || room < 0) ? 0 : room / (2 * CHOP_EDGES);
  endfunction

  task automatic open_half();
    toggle_count  = 0;
    toggle_wrong  = 1'b0;
    toggle_unlike = 1'b0;
  endtask

  // toggle k at k M after the boundary clock, for k up to 2 P
  task automatic record_toggle(input int offset);
    toggle_edge = edge_count;
    toggle_count++;
    if (toggle_count > 2 * expected_pairs || offset != toggle_count * CHOP_EDGES)
      toggle_wrong = 1'b1;
    if (!reference_set) begin
      if (toggle_count <= 16383) reference[toggle_count] = offset;
    end else if (toggle_count > reference_count || reference[toggle_count] != offset) begin
      toggle_unlike = 1'b1;
    end
  endtask

  // The next boundary cuts the toggles that would fall on or after it.
  task automatic close_half(input int edges);
    int expected;
    expected = (CHOP_EDGES == 0) ? 0 : (edges - 1) / CHOP_EDGES;
    if (expected > 2 * expected_pairs) expected = 2 * expected_pairs;
    if (2 * expected_pairs * CHOP_EDGES >= edges) truncated_halves++;
    if (toggle_wrong || toggle_count != expected) begin
      pattern_errors++;
      if (verbose) $display("half %0d: %0d toggles, %0d expected", pattern_halves, toggle_count, expected);
    end
    if (!reference_set) begin
      reference_count = toggle_count;
      reference_set   = 1'b1;
    end else if (toggle_unlike || toggle_count != reference_count) begin
      pattern_differences++;
    end
    if (pattern_halves == 0 || edges < half_min) half_min = edges;
    if (pattern_halves == 0 || edges > half_max) half_max = edges;
    pattern_halves++;
  endtask

  always @(negedge rst_n) begin
    edge_count     = 0;
    sync_fall_edge = -1;
    toggle_edge    = -1;
    half_history.delete();
    pattern_open   = 1'b0;
    sync_last      = 1'b0;
    meas_last      = 1'b0;
    done_last      = 1'b0;
    arm_last       = 3'b000;
    chop_last      = 1'b0;
  end

  always @(negedge clk)
    if (rst_n === 1'b1) begin : pattern_sample
      int newest, older;
      edge_count++;

      if (sync_last && !tdc_sync) begin
        if (sync_fall_edge >= 0) half_history.push_back(edge_count - sync_fall_edge);
        sync_fall_edge = edge_count;
      end

      if (meas_last && done && !done_last) begin
        pattern_open = 1'b0;
        abort_gap    = (toggle_edge < 0) ? -1 : edge_count - toggle_edge;
        if (chop !== 1'b0) chop_outside++;
      end else if (meas_last && tdc_arm != arm_last) begin
        if (pattern_open) begin
          close_half(edge_count - boundary_edge);
        end else if (half_history.size() >= 2) begin
          reference_set  = 1'b0;
          newest         = half_history[half_history.size() - 1];
          older          = half_history[half_history.size() - 2];
          expected_pairs = pairs_rule(newest < older ? newest : older);
        end else begin
          expected_pairs = -1;
          pattern_errors++;
        end
        boundary_edge = edge_count;
        open_half();
        pattern_open  = tdc_meas;
        if (chop !== 1'b0) pattern_errors++;
      end else if (pattern_open) begin
        if (chop !== chop_last) record_toggle(edge_count - boundary_edge);
      end else if (chop !== 1'b0) begin
        chop_outside++;
      end

      if (chop === 1'b1 && chop_last !== 1'b1) chop_rises++;
      sync_last = tdc_sync;
      meas_last = tdc_meas;
      done_last = done;
      arm_last  = tdc_arm;
      chop_last = chop;
    end

  // Each boundary's ramp lies in the oscillator period around the act_clk
  // fall, which must run in state 0.
  always @(negedge act_clk)
    if (tdc_meas === 1'b1 && clock_running && chop !== 1'b0) ramp_chopped++;

  task automatic report_pattern();
    $display("chop_pairs = %0d", expected_pairs);
    $display("pattern_halves = %0d", pattern_halves);
    $display("pattern_errors = %0d", pattern_errors);
    $display("pattern_differences = %0d", pattern_differences);
    $display("truncated_halves = %0d", truncated_halves);
    $display("chop_outside = %0d", chop_outside);
    $display("chop_rises = %0d", chop_rises);
    $display("ramp_chopped = %0d", ramp_chopped);
    $display("half_edges_min = %0d", half_min);
    $display("half_edges_max = %0d", half_max);
  endtask

  // --------------------------------------------------------------------------
  // Drive phase after reset release
  // --------------------------------------------------------------------------

  real  release_ns = -1.0;
  real  first_act_rise_ns = -1.0;
  real  first_vf_rise_ns = -1.0;
  logic act_at_release;

  always @(posedge rst_n) begin
    release_ns     = $realtime;
    act_at_release = act_clk;
  end

  always @(posedge act_clk)
    if (release_ns >= 0.0 && first_act_rise_ns < 0.0) first_act_rise_ns = $realtime;

  always @(posedge vf)
    if (release_ns >= 0.0 && first_vf_rise_ns < 0.0) first_vf_rise_ns = $realtime;

  // --------------------------------------------------------------------------
  // Procedures
  // --------------------------------------------------------------------------

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Drop enable early in up half number count, so that the window closes
  // at its end whatever the latency of the latches.
  task automatic run_window(input int count);
    enable = 1'b1;
    for (int up_halves = 0; up_halves < count + 1 && done !== 1'b1; ) begin
      @(posedge up_down or posedge done);
      if (up_down === 1'b1 && tdc_meas === 1'b1) up_halves++;
    end
    clocks(1);
    enable = 1'b0;
    fork
      wait (done === 1'b1);
      #(4.0 * actuation_ns * (count + 4));
    join_any
    disable fork;
  endtask

  task automatic verdict(input string name, input logic pass);
    $display("%s = %s", name, pass ? "PASS" : "FAIL");
  endtask

  task automatic report_common();
    $display("latches = %0d", latches);
    $display("tdc_violations = %0d", violations);
    $display("unknown_outputs = %0d", unknown_outputs);
    report_pattern();
  endtask

  // Halves of an interrupted window may be cut short, so only a regular
  // window must repeat one pattern and keep the ramps in state 0.
  function automatic logic pattern_pass(input logic regular);
    return pattern_errors == 0 && chop_outside == 0
           && (!regular || (pattern_differences == 0 && ramp_chopped == 0));
  endfunction

  // reset values of every output
  function automatic int reset_mismatches();
    int n;
    n = 0;
    if (tdc_sync !== 1'b0)     n++;
    if (tdc_meas !== 1'b0)     n++;
    if (tdc_cal  !== 1'b0)     n++;
    if (tdc_arm  !== 3'b000)   n++;
    if (tdc_clr  !== 3'b111)   n++;
    if (tdc_dac  !== 24'h0)    n++;
    if (vf       !== 1'b0)     n++;
    if (up_down  !== 1'b0)     n++;
    if (chop     !== 1'b0)     n++;
    if (result   !== 16'sh0)   n++;
    if (valid    !== 1'b0)     n++;
    if (done     !== 1'b0)     n++;
    if (overflow !== 1'b0)     n++;
    if (osc_dead !== 1'b0)     n++;
    return n;
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin : cases
    int   at_start, when_idle, in_window, waited, halves_before, reset_errors;
    real  stop_at, flagged, cleared;
    logic early;

    if (!$value$plusargs("case=%s", test_case))         test_case    = "zero";
    if (!$value$plusargs("clock_ns=%f", clock_ns))      clock_ns     = 50.0125;
    if (!$value$plusargs("actuation_ns=%f", actuation_ns)) actuation_ns = 58139.53125;
    if (!$value$plusargs("step=%f", step))              step         = 0.0;
    if (!$value$plusargs("offset_ns=%f", offset_ns))    offset_ns    = 1017.3;
    if (!$value$plusargs("periods=%d", periods))        periods      = 40;
    if (!$value$plusargs("drift=%f", drift))            drift        = 0.0;
    if (!$value$plusargs("stop_fraction=%f", stop_fraction)) stop_fraction = 0.29;
    if (!$value$plusargs("chop_step=%f", chop_step))    chop_step    = 0.0;
    frozen  = $test$plusargs("frozen");
    verbose = $test$plusargs("verbose");

    rst_n = 1'b0;
    #(offset_ns / 2.0 + 333.3);
    rst_n = 1'b1;
    #(2.0 * actuation_ns);

    // zero field, frequency steps, saturation and the chop pattern
    if (test_case == "zero" || test_case == "alias" || test_case == "step" || test_case == "saturate"
        || test_case == "chop") begin
      run_window(periods);
      $display("result = %0d", final_result);
      $display("ideal = %0d", frozen ? 0 : ideal_count(periods));
      $display("worst_error = %0d", worst_error);
      $display("worst_residue = %0.4f", worst_residue);
      $display("false_osc_dead = %0d", false_dead);
      $display("overflow = %0d", overflow);
      $display("done = %0d", done);
      report_common();
      verdict(test_case,
              done === 1'b1 && latches == periods && worst_error <= 1 && overflow_errors == 0
              && violations == 0 && unknown_outputs == 0 && false_dead == 0
              && (test_case != "saturate" || overflow === 1'b1)
              && (test_case == "saturate" || overflow === 1'b0)
              && pattern_pass(1'b1)
              && (test_case != "chop" || pattern_halves >= 2 * periods));
    end

    // enable falls while chop is high
    else if (test_case == "chop_enable") begin
      enable = 1'b1;
      wait (latches == periods / 2);
      @(posedge chop);
      clocks(CHOP_EDGES / 2);
      enable        = 1'b0;
      halves_before = pattern_halves;
      fork
        wait (done === 1'b1);
        #(8.0 * actuation_ns);
      join_any
      disable fork;
      #(2.0 * actuation_ns);
      $display("halves_after_enable = %0d", pattern_halves - halves_before);
      $display("worst_error = %0d", worst_error);
      $display("overflow = %0d", overflow);
      $display("done = %0d", done);
      report_common();
      verdict(test_case, done === 1'b1 && overflow === 1'b0 && worst_error <= 1
                         && pattern_halves > halves_before && chop_rises > 0
                         && violations == 0 && unknown_outputs == 0 && pattern_pass(1'b1));
    end

    // reset while chop is high, then a new window
    else if (test_case == "chop_reset") begin
      enable = 1'b1;
      wait (latches == 2);
      @(posedge chop);
      #(0.37 * clock_ns);
      rst_n = 1'b0;
      #(0.01);
      reset_errors = (chop !== 1'b0);
      repeat (3) begin
        @(posedge clk);
        #(0.01);
        if (chop !== 1'b0) reset_errors++;
      end
      rst_n = 1'b1;
      halves_before = pattern_halves;
      fork
        wait (pattern_halves >= halves_before + 4);
        #(12.0 * actuation_ns);
      join_any
      disable fork;
      enable = 1'b0;
      fork
        wait (done === 1'b1);
        #(8.0 * actuation_ns);
      join_any
      disable fork;
      $display("chop_reset_errors = %0d", reset_errors);
      $display("halves_after_reset = %0d", pattern_halves - halves_before);
      report_common();
      verdict(test_case, reset_errors == 0 && pattern_halves >= halves_before + 4
                         && unknown_outputs == 0 && pattern_pass(1'b1));
    end

    // halves drift shorter than the pairs fixed at the first boundary
    else if (test_case == "chop_drift") begin
      run_window(periods);
      $display("done = %0d", done);
      report_common();
      verdict(test_case, done === 1'b1 && truncated_halves > 0 && violations == 0
                         && unknown_outputs == 0 && pattern_pass(1'b0));
    end

    // reset values and asynchronous assertion
    else if (test_case == "reset") begin
      at_start = reset_mismatches();
      rst_n = 1'b0;
      #(1.0);
      when_idle = reset_mismatches();
      clocks(5);
      when_idle = when_idle + reset_mismatches();
      rst_n = 1'b1;
      enable = 1'b1;
      wait (latches == 2);
      #(0.37 * clock_ns);
      rst_n = 1'b0;
      #(0.01);
      in_window = reset_mismatches();
      clocks(3);
      in_window = in_window + reset_mismatches();
      rst_n = 1'b1;
      enable = 1'b0;
      clocks(10);
      $display("reset_mismatches_at_start = %0d", at_start);
      $display("reset_mismatches_idle = %0d", when_idle);
      $display("reset_mismatches_in_window = %0d", in_window);
      report_common();
      verdict("reset", at_start == 0 && when_idle == 0 && in_window == 0 && unknown_outputs == 0
                       && pattern_pass(1'b1));
    end

    // act_clk stops inside a window or after enable has fallen. Stopped low
    // in halves longer than the watchdog span, it leaves chop toggling when
    // the window is aborted.
    else if (test_case == "watchdog" || test_case == "watchdog_closing" || test_case == "watchdog_chop") begin
      enable = 1'b1;
      wait (latches == 2);
      if (test_case == "watchdog_closing") begin
        @(posedge act_clk);
        enable = 1'b0;
      end
      if (test_case == "watchdog_chop") @(negedge act_clk);
      else                              @(posedge act_clk);
      actuation_running = 1'b0;
      waited = 0;
      while (done !== 1'b1 && waited < 10000) begin
        @(posedge clk);
        waited++;
      end
      clocks(2 * CHOP_EDGES + 16);
      $display("watchdog_clocks = %0d", waited);
      $display("abort_toggle_gap = %0d", abort_gap);
      $display("done = %0d", done);
      $display("overflow = %0d", overflow);
      report_common();
      verdict(test_case, done === 1'b1 && overflow === 1'b1 && waited >= 4096 && waited <= 4101
                         && violations == 0 && unknown_outputs == 0 && pattern_pass(1'b0)
                         && (test_case != "watchdog_chop" || (abort_gap >= 0 && abort_gap <= CHOP_EDGES)));
    end

    // act_clk faster than the converter
    else if (test_case == "too_fast") begin
      enable = 1'b1;
      fork
        wait (done === 1'b1);
        #(100.0 * actuation_ns);
      join_any
      disable fork;
      $display("done = %0d", done);
      $display("overflow = %0d", overflow);
      report_common();
      verdict(test_case, done === 1'b1 && overflow === 1'b1 && unknown_outputs == 0
                         && pattern_pass(1'b0));
    end

    // oscillator stops and restarts
    else if (test_case == "osc_dead") begin
      enable = 1'b1;
      wait (latches == 1);
      early = osc_dead;
      #(stop_fraction * actuation_ns);
      clock_running = 1'b0;
      stop_at = now_ns;
      fork
        wait (osc_dead === 1'b1);
        #(10.0 * actuation_ns);
      join_any
      disable fork;
      flagged = ($realtime - stop_at) / actuation_ns;
      #(1.3 * actuation_ns);
      clock_restart = 1'b1;
      stop_at = $realtime;
      fork
        wait (osc_dead === 1'b0);
        #(10.0 * actuation_ns);
      join_any
      disable fork;
      cleared = ($realtime - stop_at) / actuation_ns;
      $display("osc_dead_delay_periods = %0.3f", flagged);
      $display("osc_dead_clear_periods = %0.3f", cleared);
      report_common();
      verdict("osc_dead", !early && flagged >= 2.0 && flagged <= 3.0 && cleared <= 2.0
                          && unknown_outputs == 0 && pattern_pass(1'b0));
    end

    // first drive edge after reset release, whatever the level of act_clk
    else if (test_case == "release") begin
      $display("act_clk_at_release = %0d", act_at_release);
      $display("vf_lag_clocks = %0.3f", (first_vf_rise_ns - first_act_rise_ns) / clock_ns);
      report_common();
      verdict(test_case, first_act_rise_ns > 0.0 && first_vf_rise_ns > first_act_rise_ns
                         && unknown_outputs == 0 && pattern_pass(1'b1));
    end

    else begin
      $display("unknown case %s", test_case);
      verdict(test_case, 1'b0);
    end

    $finish;
  end

endmodule
