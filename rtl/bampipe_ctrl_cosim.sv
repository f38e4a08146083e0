// Wrapper of bampipe_ctrl for ngspice d_cosim: vector ports of 32 bits at most, first node as MSB.
`timescale 1ns/1ps

module bampipe_ctrl_cosim (
  input  wire  [15:0] to_logic,
  output wire  [24:0] to_analog,  // d_cosim with Icarus hangs on an output port wider than 32 bits
  output wire  [11:0] word
);

  bampipe_ctrl ctrl (
    .clk_bit  (to_logic[15]),
    .clk_samp (to_logic[14]),
    .rst_n    (to_logic[13]),
    .pd       (to_logic[12]),
    .q1       (to_logic[11:7]),
    .q2       (to_logic[6:0]),
    .clk_en   (to_analog[24]),
    .bs_en    (to_analog[23]),
    .cal      (to_analog[22]),
    .rst1     (to_analog[21]),
    .frc1     (to_analog[20]),
    .en1      (to_analog[19]),
    .ptr1     (to_analog[18:14]),
    .da_en    (to_analog[13]),
    .amp      (to_analog[12]),
    .smp2     (to_analog[11]),
    .rst2     (to_analog[10]),
    .en2      (to_analog[9]),
    .ptr2     (to_analog[8:2]),
    .dth      (to_analog[1:0]),
    .dout     (word[11:2]),
    .dvalid   (word[1]),
    .calerr   (word[0])
  );

  // RECORDS FOR THE BENCH SCRIPTS
  // Codes are taken on the falling clk_bit edge, half a cycle after dvalid rises.
  always @(negedge to_logic[15])
    if (word[1] === 1'b1) begin
      $display("CODE %0.3f %0d %0d", $realtime, word[11:2], word[0]);
      $display("STAGES %0.3f %0d %0d", $realtime, ctrl.code1, ctrl.code2);
      $fflush;
    end

  // a forced reading, at the falling edge after its stage-2 read; dth still holds its dither state
  always @(negedge to_logic[15])
    if (ctrl.run && ctrl.cycle == 4'd3 && ctrl.stage2_kind == 2'd2)
      $display("READING %0.3f %0d %0d %0d", $realtime, ctrl.stage2_high ? 16 : 15, ctrl.dth, ctrl.code2);

  always @(posedge ctrl.weight_ready)
    $display("WEIGHT %0.3f %0.3f %0d", $realtime, ctrl.weight8 / 8.0, ctrl.clamped);

  // unknown bits on both sides of the bridges, counted at every clk_samp edge
  always @(to_logic[14]) begin
    $display("XBITS %0.3f %0d", $realtime, $countbits({to_logic, to_analog, word}, 1'bx, 1'bz));
    $fflush;
  end

  // LOGIC INPUTS FOR A REPLAY
  // The routed netlist is simulated on these records; its clocks are regenerated from the first
  // rising edge of each, since both run at fixed periods from the start of the deck.
  logic clk_bit_seen = 1'b0, clk_samp_seen = 1'b0;

  always @(posedge to_logic[15])
    if (!clk_bit_seen) begin
      clk_bit_seen = 1'b1;
      $display("CLKEDGE clk_bit %0.3f", $realtime);
    end

  always @(posedge to_logic[14])
    if (!clk_samp_seen) begin
      clk_samp_seen = 1'b1;
      $display("CLKEDGE clk_samp %0.3f", $realtime);
    end

  always @(to_logic[13:0])
    $display("LOGICIN %0.3f %b %b %b %b", $realtime, to_logic[13], to_logic[12], to_logic[11:7], to_logic[6:0]);

endmodule
