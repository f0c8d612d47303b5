// ============================================================================
// legato_phases.sv    non-overlapping phases PH1 and PH2 from CLK
// ============================================================================

`timescale 1ns / 1ps

module legato_phases #(
  parameter realtime Gap = 10.0
) (
  input  logic CLK,
  output logic PH1,
  output logic PH2
);

  // Each phase rises one gap after its own CLK edge and falls at the next.
  logic clk_late = 1'b0;

  always @(CLK) clk_late <= #(Gap) CLK;

  assign PH1 = CLK && clk_late;
  assign PH2 = !CLK && !clk_late;

endmodule
