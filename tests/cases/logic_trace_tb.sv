// Chain stimulus on the RTL with an ideal converter in place of the transistors, for the logic's power trace.
`timescale 1ns/1ps

module logic_trace_tb;

  // CHAIN TIMING
  // clk_bit and clk_samp cross mid-rail 0.2 ns after their sources (kit buffer and bridge)
  localparam real EDGE_NS     = 1.25;
  localparam real RELEASE_NS  = 250.0;
  localparam real PD_RISE_NS  = 2931.05;
  localparam real END_NS      = 3800.0;
  localparam real DC_LSB      = 512.0 + 0.2137 / (1.6 / 1024.0);
  localparam real WEIGHT      = 64.0;

  logic clk_bit = 1'b0, clk_samp = 1'b0, rst_n = 1'bx, pd = 1'b1;
  logic [4:0] q1 = 5'd0;
  logic [6:0] q2 = 7'd0;
  wire  [24:0] to_analog;
  wire  [11:0] word;

  bampipe_ctrl_cosim wrapper (.to_logic({clk_bit, clk_samp, rst_n, pd, q1, q2}), .to_analog, .word);

  initial begin
    #(EDGE_NS);
    forever begin clk_bit = 1'b1; #3.125; clk_bit = 1'b0; #3.125; end
  end

  initial begin
    #(96.875 + EDGE_NS);
    forever begin clk_samp = 1'b1; #25.0; clk_samp = 1'b0; #75.0; end
  end

  initial begin
    #0.1 rst_n = 1'b0;
    #40.1 rst_n = 1'b1;
    #(RELEASE_NS - 40.2) pd = 1'b0;
    #(PD_RISE_NS - RELEASE_NS) pd = 1'b1;
    #(END_NS - PD_RISE_NS);
    $display("WINDOW run 1701.05 2701.05");
    $display("WINDOW pd 3301.05 3701.05");
    $finish;
  end

  // IDEAL CONVERTER
  // Each driver latch takes its decision 2 ns after the rising edge that evaluates it and is
  // cleared 1 ns after rst1 or rst2 rises, as the transistor latches do.
  wire rst1 = to_analog[21], frc1 = to_analog[20], en1 = to_analog[19], en2 = to_analog[9], rst2 = to_analog[10];
  wire [4:0] ptr1 = to_analog[18:14];
  wire [6:0] ptr2 = to_analog[8:2];
  wire [1:0] dth  = to_analog[1:0];

  wire amp = to_analog[12], bs_en = to_analog[23];
  integer code1, code2;
  real    residue;
  logic [4:0] point1;
  logic [6:0] point2;

  // the pointers are taken at the edge, before the logic moves them on
  always @(posedge clk_bit) begin
    code1  = $floor(DC_LSB / 32.0);
    point1 = ptr1;
    if (frc1 && point1 != 5'd0) #2 q1 = point1;
    else if (en1 && point1 != 5'd0) #2 q1 = q1 | (point1 & 5'(code1));
  end

  // a forced slot samples vcm, the mid-scale input
  always @(posedge amp) begin
    residue = (bs_en ? DC_LSB : 512.0) - 32.0 * q1 - 16.0;
    code2 = $floor(63.5 + residue * WEIGHT / 32.0 + dth / 4.0 + 0.5);
    if (code2 < 0) code2 = 0;
    if (code2 > 127) code2 = 127;
  end

  always @(posedge clk_bit) begin
    point2 = ptr2;
    if (en2 && point2 != 7'd0) #2 q2 = q2 | (point2 & 7'(code2));
  end

  always @(posedge rst1) #1 q1 = 5'd0;
  always @(posedge rst2) #1 q2 = 7'd0;

endmodule
