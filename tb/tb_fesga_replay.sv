// ============================================================================
// tb_fesga_replay.sv
// fesga_ctrl on a tabulated oscillator period
// ============================================================================

`timescale 1ns/1fs

module tb_fesga_replay #(
  parameter int CHOP_EDGES = 0
);

  // --------------------------------------------------------------------------
  // Settings from the command line
  // --------------------------------------------------------------------------

  string segments_file;
  real   actuation_ns;
  real   first_rise_ns;
  real   release_ns;
  real   enable_ns;
  real   phase0;
  real   chop_e0;
  real   chop_e1;
  int    latches_wanted;

  // --------------------------------------------------------------------------
  // Device and interpolator
  // --------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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
  logic        frozen = 1'b0;

  fesga_ctrl #(.CHOP_EDGES(CHOP_EDGES)) dut (.*);

  fesga_tdc_model tdc (.*);

  // --------------------------------------------------------------------------
  // Period table
  // --------------------------------------------------------------------------

  // Each line holds a start time and the period from then on, both in ns,
  // at the mean frequency of the two chop states. Rising clock edges lie at
  // whole phases, as in the numpy replay.
  real segment_start [$];
  real segment_period [$];

  task automatic read_segments();
    int  file, found;
    real start, length;
    file = $fopen(segments_file, "r");
    if (file == 0) begin
      $display("segments file %s not found", segments_file);
      $finish;
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %f\n", start, length);
      if (found == 2) begin
        segment_start.push_back(start);
        segment_period.push_back(length);
      end
    end
    $fclose(file);
  endtask

  function automatic real state_period(int segment, logic state);
    return segment_period[segment] / (1.0 + ((state === 1'b1) ? chop_e1 : chop_e0));
  endfunction

  // --------------------------------------------------------------------------
  // Clock generation
  // --------------------------------------------------------------------------

  // chop moves just after a rising clock edge, so a change is taken up in
  // the same time step, at the whole phase of that edge.
  initial begin : generator
    int   segment;
    logic state, timed;
    real  toggle_phase, clock_next, actuation_next, segment_next, event_next;
    real  now_ns, now_phase, base_ns, base_phase;
    wait (segments_file.len() > 0);
    read_segments();
    segment        = 0;
    state          = 1'b0;
    period         = state_period(0, state);
    now_ns         = 0.0;
    now_phase      = phase0;
    base_ns        = segment_start[0];
    base_phase     = phase0;
    toggle_phase   = $floor(2.0 * phase0) / 2.0 + 0.5;
    actuation_next = first_rise_ns;
    forever begin
      segment_next = (segment + 1 < segment_start.size()) ? segment_start[segment + 1] : 1.0e30;
      clock_next   = base_ns + (toggle_phase - base_phase) * period;
      event_next   = (segment_next <= clock_next) ? segment_next : clock_next;
      if (actuation_next < event_next) event_next = actuation_next;
      timed = 1'b0;
      fork
        begin
          #(event_next - now_ns);
          timed = 1'b1;
        end
        @(chop);
      join_any
      disable fork;

      if ((chop === 1'b1) != (state === 1'b1)) begin
        state      = chop;
        base_ns    = now_ns;
        base_phase = now_phase;
        period     = state_period(segment, state);
        $display("chop %0d at %0.1f", chop, now_phase);
      end else if (timed) begin
        if (segment_next <= clock_next && segment_next <= actuation_next) begin
          now_phase  = base_phase + (segment_next - base_ns) / period;
          now_ns     = segment_next;
          base_ns    = now_ns;
          base_phase = now_phase;
          segment++;
          period     = state_period(segment, state);
        end else if (clock_next < actuation_next) begin
          now_ns       = clock_next;
          now_phase    = toggle_phase;
          clk          = (toggle_phase == $floor(toggle_phase));
          toggle_phase = toggle_phase + 0.5;
        end else begin
          now_phase      = base_phase + (actuation_next - base_ns) / period;
          now_ns         = actuation_next;
          act_clk        = ~act_clk;
          actuation_next = actuation_next + 0.5 * actuation_ns;
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reports
  // --------------------------------------------------------------------------

  int latches = 0;

  always @(negedge clk)
    if (valid === 1'b1) begin
      latches++;
      $display("latch %0d = %0d", latches, result);
    end

  always @(posedge clk)
    for (int c = 0; c < 3; c++)
      if (dut.convert_done[c] === 1'b1 && dut.pending[c] === 1'b1)
        $display("code %0d = %0d", c, dut.channel_code[c]);

  always @(posedge tdc_meas)
    $display("meas_ns = %0.4f", $realtime);

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin : sequence_run
    if (!$value$plusargs("segments=%s", segments_file)) segments_file = "";
    if (!$value$plusargs("actuation_ns=%f", actuation_ns)) actuation_ns = 500.0;
    if (!$value$plusargs("first_rise_ns=%f", first_rise_ns)) first_rise_ns = 250.0;
    if (!$value$plusargs("release_ns=%f", release_ns)) release_ns = 1312.5;
    if (!$value$plusargs("enable_ns=%f", enable_ns)) enable_ns = 1362.5;
    if (!$value$plusargs("phase0=%f", phase0)) phase0 = 0.0;
    if (!$value$plusargs("chop_e0=%f", chop_e0)) chop_e0 = 0.0;
    if (!$value$plusargs("chop_e1=%f", chop_e1)) chop_e1 = 0.0;
    if (!$value$plusargs("latches=%d", latches_wanted)) latches_wanted = 20;
    if (segments_file.len() == 0) begin
      $display("no +segments file");
      $finish;
    end

    #(release_ns);
    rst_n = 1'b1;
    #(enable_ns - release_ns);
    enable = 1'b1;
    fork
      wait (latches == latches_wanted);
      wait (done === 1'b1);
      #(4.0 * actuation_ns * (latches_wanted + 20));
    join_any
    disable fork;
    $display("latches = %0d", latches);
    $display("overflow = %0d", overflow);
    $display("tdc_violations = %0d", violations);
    $finish;
  end

endmodule
