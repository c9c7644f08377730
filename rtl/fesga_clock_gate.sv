// ============================================================================
// fesga_clock_gate.sv
// Latch-based clock gate
// ============================================================================

`timescale 1ns/1ps

module fesga_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // enable passes while clk is low, so gated cannot glitch while clk is high
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
