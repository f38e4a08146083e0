// Reset test of bampipe_ctrl: every output known while rst_n is low and after it, whatever the inputs.
`timescale 1ns/1ps

module ctrl_reset_tb;

  logic clk_bit = 1'b0, clk_samp = 1'b0, rst_n = 1'bx, pd = 1'bx;
  logic [4:0] q1 = 'x;
  logic [6:0] q2 = 'x;
  wire clk_en, bs_en, cal, rst1, frc1, en1, da_en, amp, smp2, rst2, en2, dvalid, calerr;
  wire [4:0] ptr1;
  wire [6:0] ptr2;
  wire [1:0] dth;
  wire [9:0] dout;

  bampipe_ctrl ctrl (.*);

  initial begin
    #1.25;
    forever begin clk_bit = 1'b1; #3.125; clk_bit = 1'b0; #3.125; end
  end

  initial begin
    #98.125;
    forever begin clk_samp = 1'b1; #25.0; clk_samp = 1'b0; #75.0; end
  end

  // UNKNOWN OUTPUT BITS
  // counted at every clk_bit falling edge from 1 ns after rst_n falls
  integer unknown = 0, samples = 0;
  logic   counting = 1'b0;

  always @(negedge clk_bit)
    if (counting) begin
      unknown += $countbits({clk_en, bs_en, cal, rst1, frc1, en1, ptr1, da_en, amp, smp2, rst2, en2,
                             ptr2, dth, dout, dvalid, calerr}, 1'bx, 1'bz);
      samples += 1;
    end

  // reset with every other input unknown, then release into power-down with the decisions still unknown
  initial begin
    #0.1 rst_n = 1'b0;
    #1.0 counting = 1'b1;
    #300.0 pd = 1'b1;
    #100.0 rst_n = 1'b1;
    #2000.0;
    $display("SAMPLES %0d", samples);
    $display("UNKNOWN %0d", unknown);
    $finish;
  end

endmodule
