// ============================================================================
// fesga_tdc_model.sv
// Behavioural three-channel ramp interpolator for the testbenches
// ============================================================================

`timescale 1ns/1fs

module fesga_tdc_model #(
  parameter real GAIN_0       = 151.3,
  parameter real GAIN_1       = 147.8,
  parameter real GAIN_2       = 155.1,
  parameter real PEDESTAL_0   = 28.37,
  parameter real PEDESTAL_1   = 25.62,
  parameter real PEDESTAL_2   = 31.05,
  parameter real STOP_DELAY   = 0.3,
  parameter real POWER_SETTLE = 100.0,
  parameter int  REPORT_LIMIT = 10
) (
  input  logic        clk,
  input  logic        act_clk,
  input  logic        tdc_sync,
  input  logic        tdc_meas,
  input  logic        tdc_cal,
  input  logic [2:0]  tdc_arm,
  input  logic [2:0]  tdc_clr,
  input  logic [23:0] tdc_dac,
  input  logic [2:0]  tdc_pwr,
  input  real         period,
  input  logic        frozen,
  output logic [2:0]  tdc_dec,
  output int          violations
);

  // --------------------------------------------------------------------------
  // Rule violations
  // --------------------------------------------------------------------------

  initial violations = 0;

  task automatic violation(input string text);
    violations++;
    if (violations <= REPORT_LIMIT)
      $display("tdc_model: %0t ns: %s", $realtime, text);
  endtask

  // --------------------------------------------------------------------------
  // Oscillator phase
  // --------------------------------------------------------------------------

  // Ramps count oscillator cycles, so a period that changes under a ramp is
  // followed piecewise.
  real phase_base = 0.0;
  real time_base  = 0.0;
  real period_now = 1.0;

  always @(period) begin
    if (period_now > 0.0 && $realtime > 0.0)
      phase_base = phase_base + ($realtime - time_base) / period_now;
    time_base  = $realtime;
    period_now = period;
  end

  function automatic real cycles_now();
    return phase_base + ($realtime - time_base) / period_now;
  endfunction

  // --------------------------------------------------------------------------
  // Stop path
  // --------------------------------------------------------------------------

  // The ramp stops a flop delay after the capturing edge. The offset is the
  // same at every boundary and must cancel in the count.
  logic sync_late;
  assign #(STOP_DELAY) sync_late = tdc_sync;

  logic window;
  assign window = tdc_meas & ~act_clk & sync_late;

  // --------------------------------------------------------------------------
  // Calibration pulse
  // --------------------------------------------------------------------------

  real cal_rise = -1.0;

  always @(posedge tdc_cal) begin
    cal_rise = cycles_now();
    if (tdc_meas) violation("tdc_cal raised with tdc_meas high");
  end

  always @(negedge tdc_cal)
    if (cal_rise >= 0.0 && $abs(cycles_now() - cal_rise - 1.0) > 1.0e-4)
      violation($sformatf("tdc_cal lasted %0.5f oscillator periods", cycles_now() - cal_rise));

  // --------------------------------------------------------------------------
  // Channel select
  // --------------------------------------------------------------------------

  logic [2:0] arm_at_edge;
  logic       window_at_edge;

  always @(posedge clk) begin
    arm_at_edge    = tdc_arm;
    window_at_edge = tdc_meas & ~act_clk & tdc_sync & (|tdc_arm);
    #0.001;
    if (window_at_edge && tdc_arm != arm_at_edge)
      violation("tdc_arm moved while tdc_sync was high");
  end

  // --------------------------------------------------------------------------
  // Channels
  // --------------------------------------------------------------------------

  for (genvar c = 0; c < 3; c++) begin : g_channel
    localparam real GAIN     = (c == 0) ? GAIN_0 : (c == 1) ? GAIN_1 : GAIN_2;
    localparam real PEDESTAL = (c == 0) ? PEDESTAL_0 : (c == 1) ? PEDESTAL_1 : PEDESTAL_2;

    real        value;
    real        ramp_start;
    logic       ramping;
    logic       converted;
    logic       ramp_on;
    logic [7:0] dac;

    assign ramp_on = tdc_arm[c] & (window | tdc_cal);
    assign dac     = tdc_dac[8*c +: 8];

    // The preamplifier must have settled before the ramp and every decision.
    real power_rise = 0.0;

    always @(posedge tdc_pwr[c]) power_rise = $realtime;

    function automatic logic settled();
      return tdc_pwr[c] === 1'b1 && $realtime - power_rise >= POWER_SETTLE;
    endfunction

    initial begin
      value      = 0.0;
      ramping    = 1'b0;
      converted  = 1'b0;
      tdc_dec[c] = 1'b0;
    end

    // ramp
    always @(posedge ramp_on) begin
      ramp_start = cycles_now();
      ramping    = 1'b1;
      if (tdc_clr[c])              violation($sformatf("channel %0d ramped while cleared", c));
      if (converted)               violation($sformatf("channel %0d ramped without a clear", c));
      if (dac != 8'h00)            violation($sformatf("channel %0d ramped with its DAC set", c));
      if ($countones(tdc_arm) > 1) violation("more than one channel armed");
      if (!settled())              violation($sformatf("channel %0d ramped unpowered or unsettled", c));
    end

    always @(negedge ramp_on)
      if (ramping) begin
        ramping = 1'b0;
        if (!frozen) value = value + GAIN * (cycles_now() - ramp_start);
      end

    // clear and pedestal
    always @(posedge tdc_clr[c]) value = 0.0;

    always @(negedge tdc_clr[c]) begin
      value     = PEDESTAL;
      converted = 1'b0;
    end

    // comparator
    always @(negedge clk) begin
      if ((tdc_clr[c] === 1'b1 || ramp_on === 1'b1) && dac != 8'h00)
        violation($sformatf("channel %0d DAC set during clear or ramp", c));
      if (dac != 8'h00) converted = 1'b1;
      if (dac != 8'h00 && !settled())
        violation($sformatf("channel %0d decided unpowered or unsettled", c));
      tdc_dec[c] <= (value - real'(dac)) > 0.0;
    end
  end

endmodule
