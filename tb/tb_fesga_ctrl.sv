// ============================================================================
// tb_fesga_ctrl.sv
// Self-checking testbench for fesga_ctrl
// ============================================================================

`timescale 1ns/1fs

module tb_fesga_ctrl;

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
  logic        vf, up_down, valid, done, overflow, osc_dead;
  logic signed [15:0] result;
  real         period;
  int          violations;
  logic        verbose;

  fesga_ctrl dut (.*);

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
  longint toggle = 2;
  real    actuation_next;
  int     falls = 0;

  function automatic real phase_at(input real t);
    return base_phase + (t - base_ns) / period;
  endfunction

  logic clock_restart = 1'b0;

  initial begin : generator
    real clock_next;
    wait (clock_ns > 0.0);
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
        #(100.0);
        now_ns = now_ns + 100.0;
      end else if (clock_running && (!actuation_running || clock_next < actuation_next)) begin
        #(clock_next - now_ns);
        now_ns = clock_next;
        clk    = ~clk;
        toggle++;
      end else if (!clock_running && actuation_next - now_ns > 100.0) begin
        #(100.0);
        now_ns = now_ns + 100.0;
      end else begin
        #(actuation_next - now_ns);
        now_ns              = actuation_next;
        act_clk             = ~act_clk;
        actuation_next      = actuation_next + 0.5 * actuation_ns;
        if (!act_clk && (step != 0.0 || drift != 0.0)) begin
          falls++;
          base_phase = phase_at(now_ns);
          base_ns    = now_ns;
          period     = (vf ? clock_ns / (1.0 + step) : clock_ns / (1.0 - step))
                       / (1.0 + drift * real'(falls));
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
    return (^{tdc_sync, tdc_meas, tdc_cal, tdc_arm, tdc_clr, tdc_dac,
              vf, up_down, result, valid, done, overflow, osc_dead}) === 1'bx;
  endfunction

  always @(negedge clk or act_clk)
    if (outputs_unknown()) begin
      unknown_outputs++;
      if (verbose && unknown_outputs < 5)
        $display("unknown at %0t: %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $realtime, outputs_unknown(), tdc_sync, tdc_meas, tdc_cal, tdc_arm, tdc_clr, tdc_dac,
                       vf, up_down, result, valid, done, overflow, osc_dead);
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
  endtask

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
    int   at_start, when_idle, in_window, waited;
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
    frozen  = $test$plusargs("frozen");
    verbose = $test$plusargs("verbose");

    rst_n = 1'b0;
    #(offset_ns / 2.0 + 333.3);
    rst_n = 1'b1;
    #(2.0 * actuation_ns);

    // zero field, frequency steps and saturation
    if (test_case == "zero" || test_case == "alias" || test_case == "step" || test_case == "saturate") begin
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
              && (test_case == "saturate" || overflow === 1'b0));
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
      verdict("reset", at_start == 0 && when_idle == 0 && in_window == 0 && unknown_outputs == 0);
    end

    // act_clk stops inside a window or after enable has fallen
    else if (test_case == "watchdog" || test_case == "watchdog_closing") begin
      enable = 1'b1;
      wait (latches == 2);
      if (test_case == "watchdog_closing") begin
        @(posedge act_clk);
        enable = 1'b0;
      end
      @(posedge act_clk);
      actuation_running = 1'b0;
      waited = 0;
      while (done !== 1'b1 && waited < 10000) begin
        @(posedge clk);
        waited++;
      end
      $display("watchdog_clocks = %0d", waited);
      $display("done = %0d", done);
      $display("overflow = %0d", overflow);
      report_common();
      verdict(test_case, done === 1'b1 && overflow === 1'b1 && waited >= 4096 && waited <= 4101
                         && violations == 0 && unknown_outputs == 0);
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
      verdict(test_case, done === 1'b1 && overflow === 1'b1 && unknown_outputs == 0);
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
                          && unknown_outputs == 0);
    end

    // first drive edge after reset release, whatever the level of act_clk
    else if (test_case == "release") begin
      $display("act_clk_at_release = %0d", act_at_release);
      $display("vf_lag_clocks = %0.3f", (first_vf_rise_ns - first_act_rise_ns) / clock_ns);
      report_common();
      verdict(test_case, first_act_rise_ns > 0.0 && first_vf_rise_ns > first_act_rise_ns
                         && unknown_outputs == 0);
    end

    else begin
      $display("unknown case %s", test_case);
      verdict(test_case, 1'b0);
    end

    $finish;
  end

endmodule
