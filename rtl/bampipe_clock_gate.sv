// Clock gate of one register group, the kit's latch-based gate cell in the routed flow.
`timescale 1ns/1ps

module bampipe_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef BAMPIPE_KIT_GATES
  // one kit cell, so that synthesis can't merge the gate with the clock stop ahead of it
  sky130_fd_sc_hd__dlclkp_4 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // the enable is taken while clk is low, so gated has no runt pulse
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
