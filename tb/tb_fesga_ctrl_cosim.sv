// ============================================================================
// tb_fesga_ctrl_cosim.sv
// Bit map check of the d_cosim wrapper
// ============================================================================

`timescale 1ns/1ps

module tb_fesga_ctrl_cosim;

  // A pair of edges in the 10-edge halves below, so that chop moves
  parameter int CHOP_EDGES = 1;

  logic [7:0]  din = 8'h00;
  logic [58:0] dout;

  fesga_ctrl_cosim #(.CHOP_EDGES(CHOP_EDGES)) wrapper (
    .din       (din),
    .dout_high (dout[58:32]),
    .dout_low  (dout[31:0])
  );

  // reference copy on separate ports
  logic               tdc_sync, tdc_meas, tdc_cal;
  logic [2:0]         tdc_arm, tdc_clr;
  logic [23:0]        tdc_dac;
  logic [2:0]         tdc_pwr;
  logic               vf, up_down, chop, valid, done, overflow, osc_dead;
  logic signed [15:0] result;

  fesga_ctrl #(.CHOP_EDGES(CHOP_EDGES)) reference (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .act_clk  (din[2]),
    .enable   (din[3]),
    .tdc_dec  (din[6:4]),
    .tdc_sync (tdc_sync),
    .tdc_meas (tdc_meas),
    .tdc_cal  (tdc_cal),
    .tdc_arm  (tdc_arm),
    .tdc_clr  (tdc_clr),
    .tdc_dac  (tdc_dac),
    .tdc_pwr  (tdc_pwr),
    .vf       (vf),
    .up_down  (up_down),
    .chop     (chop),
    .result   (result),
    .valid    (valid),
    .done     (done),
    .overflow (overflow),
    .osc_dead (osc_dead)
  );

  int mismatches   = 0;
  int samples      = 0;
  int chop_toggles = 0;

  // positions written out one by one on purpose
  always @(negedge din[0]) begin
    samples++;
    if (dout[15:0]  !== result)   mismatches++;
    if (dout[16]    !== vf)       mismatches++;
    if (dout[17]    !== up_down)  mismatches++;
    if (dout[18]    !== valid)    mismatches++;
    if (dout[19]    !== done)     mismatches++;
    if (dout[20]    !== overflow) mismatches++;
    if (dout[21]    !== osc_dead) mismatches++;
    if (dout[22]    !== tdc_sync) mismatches++;
    if (dout[23]    !== tdc_meas) mismatches++;
    if (dout[24]    !== tdc_cal)  mismatches++;
    if (dout[27:25] !== tdc_arm)  mismatches++;
    if (dout[30:28] !== tdc_clr)  mismatches++;
    if (dout[54:31] !== tdc_dac)  mismatches++;
    if (dout[55]    !== chop)     mismatches++;
    if (dout[58:56] !== tdc_pwr)  mismatches++;
  end

  // a bit that never moves would pass the map
  always @(posedge chop) chop_toggles++;

  // clocks and a pseudo-random comparator
  logic [15:0] lfsr = 16'hace1;

  always #25 din[0] = ~din[0];
  always #250 din[2] = ~din[2];

  always @(posedge din[0]) begin
    lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    din[6:4] <= lfsr[2:0];
  end

  initial begin
    din[1] = 1'b0;
    #333 din[1] = 1'b1;
    #1000 din[3] = 1'b1;
    #40000 din[3] = 1'b0;
    #5000;
    $display("samples = %0d", samples);
    $display("mismatches = %0d", mismatches);
    $display("chop_toggles = %0d", chop_toggles);
    $display("cosim = %s", (mismatches == 0 && samples > 0 && chop_toggles > 0) ? "PASS" : "FAIL");
    $finish;
  end

endmodule
