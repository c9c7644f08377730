// ============================================================================
// fesga_ctrl_cosim.sv
// fesga_ctrl on vectors for d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim reorders separate ports, so the lines travel in vectors. The
// Icarus shim keeps only the first 32 bits of a port, so the outputs are
// split at bit 32. In the d_cosim instance each port is listed most
// significant bit first, dout_high before dout_low, which gives dout[55:0]
// in order. Bits of dout are as follows.
//
//   Vector  Bits      Signal
//   din     0         clk
//   din     1         rst_n
//   din     2         act_clk
//   din     3         enable
//   din     6:4       tdc_dec[2:0]
//   din     7         unused
//   dout    15:0      result[15:0]
//   dout    16        vf
//   dout    17        up_down
//   dout    18        valid
//   dout    19        done
//   dout    20        overflow
//   dout    21        osc_dead
//   dout    22        tdc_sync
//   dout    23        tdc_meas
//   dout    24        tdc_cal
//   dout    27:25     tdc_arm[2:0]
//   dout    30:28     tdc_clr[2:0]
//   dout    54:31     tdc_dac[23:0]
//   dout    55        chop
//   dout    58:56     tdc_pwr[2:0]
//
// dout_high holds dout[58:32] and dout_low holds dout[31:0].

module fesga_ctrl_cosim #(
  parameter int CHOP_EDGES = 32
) (
  input  logic [7:0]  din,
  output logic [26:0] dout_high,
  output logic [31:0] dout_low
);

  logic signed [15:0] result;
  logic        vf, up_down, chop, valid, done, overflow, osc_dead;
  logic        tdc_sync, tdc_meas, tdc_cal;
  logic [2:0]  tdc_arm, tdc_clr;
  logic [23:0] tdc_dac;
  logic [2:0]  tdc_pwr;

  fesga_ctrl #(.CHOP_EDGES(CHOP_EDGES)) ctrl (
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

  logic [58:0] dout;

  assign {dout_high, dout_low} = dout;
  assign dout = {tdc_pwr, chop, tdc_dac, tdc_clr, tdc_arm, tdc_cal, tdc_meas, tdc_sync,
                 osc_dead, overflow, done, valid, up_down, vf, result};

endmodule
