// ============================================================================
// tb_fesga_ctrl_power.sv
// Counting window of fesga_ctrl for its switching activity
// ============================================================================

`timescale 1ns/1fs

module tb_fesga_ctrl_power;

  // --------------------------------------------------------------------------
  // Settings from the command line
  // --------------------------------------------------------------------------

  real   clock_ns;
  real   actuation_ns;
  int    periods;
  string dump_file;
  string trace_file;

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

  // No parameter is set, so the same bench takes the RTL or a netlist.
  fesga_ctrl dut (.*);

  fesga_tdc_model tdc (.*);

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("clock_ns=%f", clock_ns))         clock_ns     = 50.0;
    if (!$value$plusargs("actuation_ns=%f", actuation_ns)) actuation_ns = 58139.53125;
    if (!$value$plusargs("periods=%d", periods))           periods      = 4;
    if (!$value$plusargs("dump=%s", dump_file))            dump_file    = "activity.vcd";
    if (!$value$plusargs("trace=%s", trace_file))          trace_file   = "";
    period = clock_ns;
  end

  initial begin
    #1.0;
    forever #(clock_ns / 2.0) clk = ~clk;
  end

  // The first act_clk edge lands at no simple ratio to the clock.
  initial begin
    #1017.3;
    forever #(actuation_ns / 2.0) act_clk = ~act_clk;
  end

  // --------------------------------------------------------------------------
  // Window and record
  // --------------------------------------------------------------------------

  // The record opens at the first latched result, where the window counts in
  // its steady state, and holds whole act_clk periods from there.
  int   latched = 0;
  real  record_start, record_stop;
  int   record_clocks = 0;
  logic recording = 1'b0;

  always @(posedge clk)
    if (recording) record_clocks++;

  initial begin
    #(3.0 * clock_ns);
    rst_n = 1'b1;
    #(5.0 * clock_ns);
    enable = 1'b1;

    fork
      begin
        @(posedge valid);
        @(negedge clk);
      end
      begin
        #(40.0 * actuation_ns);
        $display("power_tb: no result latched within 40 act_clk periods");
        $display("verdict = FAIL");
        $finish;
      end
    join_any
    disable fork;

    $dumpfile(dump_file);
    $dumpvars(0, dut);
    record_start = $realtime;
    recording    = 1'b1;
    #(real'(periods) * actuation_ns);
    recording    = 1'b0;
    record_stop  = $realtime;
    $dumpflush;

    $display("record_start_ns = %0.3f", record_start);
    $display("record_ns = %0.3f", record_stop - record_start);
    $display("record_clocks = %0d", record_clocks);
    $display("tdc_violations = %0d", violations);
    $display("overflow = %0d", overflow);
    $display("done = %0d", done);
    $display("verdict = %s", (violations == 0 && overflow === 1'b0 && done === 1'b0) ? "PASS" : "FAIL");
    $finish;
  end

  always @(posedge valid) latched++;

  // --------------------------------------------------------------------------
  // Output trace
  // --------------------------------------------------------------------------

  // Every output at every falling clock edge, for comparing two builds
  int trace = 0;

  initial begin
    #0.5;
    if (trace_file != "") trace = $fopen(trace_file, "w");
  end

  always @(negedge clk)
    if (trace != 0)
      $fdisplay(trace, "%0t %b %b %b %b %b %h %b %b %b %b %h %b %b %b %b", $realtime,
                tdc_sync, tdc_meas, tdc_cal, tdc_arm, tdc_clr, tdc_dac, tdc_pwr,
                vf, up_down, chop, result, valid, done, overflow, osc_dead);

endmodule
