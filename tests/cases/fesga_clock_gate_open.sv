// ============================================================================
// fesga_clock_gate_open.sv
// Clock gate held open, for comparing with the gated controller
// ============================================================================

`timescale 1ns/1ps

module fesga_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  assign gated = clk;

endmodule
