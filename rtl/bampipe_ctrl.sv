// Conversion control of the Bampipe pipelined-SAR ADC: sequencing, combination, wake-up weight and power-down.
`timescale 1ns/1ps

module bampipe_ctrl (
  input  logic       clk_bit,
  input  logic       clk_samp,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [4:0] q1,       // cdac1 driver latches
  input  logic [6:0] q2,       // cdac2 driver latches, q2[0] is the seventh decision
  output logic       clk_en,   // enable of the analog clock gate
  output logic       bs_en,
  output logic       cal,
  output logic       rst1,
  output logic       frc1,
  output logic       en1,
  output logic [4:0] ptr1,
  output logic       da_en,
  output logic       amp,
  output logic       smp2,
  output logic       rst2,
  output logic       en2,
  output logic [6:0] ptr2,
  output logic [1:0] dth,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       calerr
);


  // POWER-DOWN SYNCHRONISER AND CLOCK STOP
  // pd is taken on clk_samp so that no flop toggles at 160 MHz while the macro sleeps.
  logic pd_meta, pd_sync, parked, run;

  always_ff @(posedge clk_samp or negedge rst_n)
    if (!rst_n) {pd_sync, pd_meta} <= 2'b11;
    else        {pd_sync, pd_meta} <= {pd_meta, pd};

  // clk_samp falls together with clk_bit, so the gate enable only moves while clk_bit is low.
  // This AND is the only gate input on the free-running clk_bit. Every other gate hangs behind it.
  always_ff @(negedge clk_samp or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= !(pd_sync && parked);

  logic clk;
`ifdef BAMPIPE_KIT_GATES
  // a kit cell, so that synthesis keeps it a plain AND with one input on clk_bit
  sky130_fd_sc_hd__and2_4 clock_stop (.A(clk_bit), .B(run), .X(clk));
`else
  assign clk = clk_bit & run;
`endif
  assign clk_en = run;

  // CYCLE COUNTER
  // The first rising edge that sees clk_samp high starts c0, so the edge after it starts c1.
  // clk_samp only enters a flop, because a decode from it would leave half a cycle for the gate enables.
  logic [3:0] cycle, next_cycle;
  logic       samp_now, samp_before;
  logic       pd_seen;              // pd_sync on clk, so that no path from clk_samp has half a cycle

  always_comb next_cycle = (samp_now && !samp_before) ? 4'd1 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle       <= 4'd3;
      samp_now    <= 1'b1;
      samp_before <= 1'b1;
      pd_seen     <= 1'b1;
    end else begin
      cycle       <= next_cycle;
      samp_now    <= clk_samp;
      samp_before <= samp_now;
      pd_seen     <= pd_sync;
    end

  // SLOT SEQUENCE
  // A slot runs from the c12 edge (track) to the stage-2 read at the next c3 edge.
  // Slot 0 lets the bias settle, slots 1-8 force codes 15 and 16 at four dither states.
  typedef enum logic [1:0] {PARK, SETTLE, FORCE, CONVERT} kind_t;

  localparam int FIRST_NORMAL = 9;

  kind_t      kind, stage2_kind;
  logic [3:0] slot;
  logic [1:0] force_dither;
  logic       force_high, stage2_high;  // forced code 16 when high, 15 when low
  logic       weight_ready;

  kind_t      kind_next;
  logic [3:0] slot_next;
  logic       track_edge, clk_sequence;

  assign parked     = (kind == PARK);
  assign track_edge = (next_cycle == 4'd12);

  always_comb begin
    kind_next = kind;
    slot_next = slot;
    if (track_edge) begin
      if (pd_seen) begin
        kind_next = PARK;
        slot_next = 4'd0;
      end else if (kind == PARK) begin
        kind_next = SETTLE;
        slot_next = 4'd0;
      end else begin
        slot_next = (slot == 4'(FIRST_NORMAL)) ? slot : slot + 4'd1;
        if (slot_next >= 4'(FIRST_NORMAL)) kind_next = CONVERT;
        else                               kind_next = FORCE;
      end
    end
  end

  bampipe_clock_gate gate_sequence (.clk(clk), .enable(track_edge), .gated(clk_sequence));

  always_ff @(posedge clk_sequence or negedge rst_n)
    if (!rst_n) begin
      kind        <= PARK;
      slot        <= 4'd0;
      stage2_kind <= PARK;
      stage2_high <= 1'b0;
    end else begin
      kind        <= kind_next;
      slot        <= slot_next;
      stage2_kind <= kind;
      stage2_high <= force_high;
    end

  logic [2:0] force_index;
  assign force_index  = 3'(slot - 4'd1);
  assign force_high   = force_index[0];
  assign force_dither = force_index[2:1];

  // ANALOG CONTROLS
  // Registered at the edge that starts next_cycle. Pointers and enables go out a cycle ahead.
  logic forced, active, convert_ok, output_edge;
  assign forced = (kind_next == FORCE);
  assign active = (kind_next != PARK);

  function automatic logic in_cycles(input logic [3:0] c, input int first, input int last);
    return (first <= last) ? (c >= 4'(first) && c <= 4'(last))
                           : (c >= 4'(first) || c <= 4'(last));
  endfunction

  // Each control group is clocked only at the edges where one of its flops can change, stage 1 at
  // c2-c8, c11 and c12, stage 2 at c11-c4 and c9. kind_next moves only at c12, which both include.
  logic stage1_edge, stage2_edge, clk_stage1, clk_stage2;

  assign stage1_edge = in_cycles(next_cycle, 2, 8) || in_cycles(next_cycle, 11, 12);
  assign stage2_edge = in_cycles(next_cycle, 11, 4) || (next_cycle == 4'd9);

  bampipe_clock_gate gate_stage1 (.clk(clk), .enable(stage1_edge), .gated(clk_stage1));
  bampipe_clock_gate gate_stage2 (.clk(clk), .enable(stage2_edge), .gated(clk_stage2));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) da_en <= 1'b0;
    else        da_en <= !pd_seen;

  always_ff @(posedge clk_stage1 or negedge rst_n)
    if (!rst_n) begin
      bs_en  <= 1'b0;
      cal    <= 1'b0;
      rst1   <= 1'b1;
      frc1   <= 1'b0;
      en1    <= 1'b0;
      ptr1   <= 5'd0;
      dvalid <= 1'b0;
    end else begin
      bs_en <= (kind_next == CONVERT);
      cal   <= active && (kind_next != CONVERT) && in_cycles(next_cycle, 12, 2);
      rst1  <= !active || in_cycles(next_cycle, 12, 2);
      frc1  <= forced && in_cycles(next_cycle, 3, 10);
      en1   <= active && !forced && in_cycles(next_cycle, 3, 7);

      if (forced && in_cycles(next_cycle, 2, 11))
        ptr1 <= force_high ? 5'b10000 : 5'b01111;
      else if (active && !forced && in_cycles(next_cycle, 3, 7))
        ptr1 <= 5'b10000 >> (next_cycle - 4'd3);
      else
        ptr1 <= 5'd0;

      // high for the one cycle that starts with the output edge, c6
      dvalid <= output_edge;
    end

  always_ff @(posedge clk_stage2 or negedge rst_n)
    if (!rst_n) begin
      amp  <= 1'b0;
      smp2 <= 1'b0;
      rst2 <= 1'b1;
      en2  <= 1'b0;
      ptr2 <= 7'd0;
      dth  <= 2'd0;
    end else begin
      amp  <= active && in_cycles(next_cycle, 9, 11);
      smp2 <= active && in_cycles(next_cycle, 4, 10);
      rst2 <= !active || in_cycles(next_cycle, 3, 10);
      en2  <= active && in_cycles(next_cycle, 11, 1);
      ptr2 <= (active && in_cycles(next_cycle, 11, 1)) ? 7'b1000000 >> 4'(next_cycle - 4'd11) : 7'd0;

      // the dither moves only after smp2 opens, inside cdac2
      if (next_cycle == 4'd4)
        dth <= forced ? force_dither : 2'd0;
    end

  // READ-BACK
  // code1 is read at the c10 edge and code2 at the c3 edge, each into its own register group.
  logic [4:0] code1;
  logic [6:0] code2;
  logic       read1_edge, read2_edge, clk_read1, clk_read2;

  assign read1_edge = (next_cycle == 4'd10);
  assign read2_edge = (next_cycle == 4'd3);

  bampipe_clock_gate gate_read1 (.clk(clk), .enable(read1_edge), .gated(clk_read1));
  bampipe_clock_gate gate_read2 (.clk(clk), .enable(read2_edge), .gated(clk_read2));

  always_ff @(posedge clk_read1 or negedge rst_n)
    if (!rst_n) code1 <= 5'd0;
    else        code1 <= q1;

  always_ff @(posedge clk_read2 or negedge rst_n)
    if (!rst_n) code2 <= 7'd0;
    else        code2 <= q2;

  // WAKE-UP WEIGHT
  // W8 = 8*W = 2*(sum of D2 at code 15 - sum at code 16) over the four dither states, then
  // R = 2^18/W8 one quotient bit a cycle, then offset = 1024 - 127*R + 16*2048 (the rounding,
  // the centring of D2 and the mid-step 16). Each step is one adder deep, as the slow corner needs.
  typedef enum logic [2:0] {GATHER, CLAMP, DIVIDE, CENTRE, DONE} weight_step_t;

  weight_step_t weight_step;
  logic [3:0]  readings;
  logic signed [10:0] weight_diff;  // sum at code 15 less sum at code 16, W8/2
  logic [9:0]  weight8;             // W in steps of 1/8 code
  logic        clamped;             // W fell outside 44..88, shown by calerr with the codes
  logic [9:0]  dividend;            // low bits of 2^18 + W8/2, shifted out MSB first
  logic [9:0]  remainder_q, reciprocal;  // the quotient shifts in at the bottom
  logic [3:0]  div_step;
  logic signed [17:0] offset;

  logic weight_clear, weight_add, weight_busy, clk_weight;
  assign weight_clear = (next_cycle == 4'd4) && (stage2_kind == SETTLE);
  assign weight_add   = (next_cycle == 4'd4) && (stage2_kind == FORCE) && (readings != 4'd8);
  assign weight_busy  = (weight_step != GATHER) && (weight_step != DONE);

  logic [10:0] shifted;
  // a trial that fits is below W8, so its bit 10 is always zero
  /* verilator lint_off UNUSEDSIGNAL */
  logic [11:0] trial;               // its sign says whether W8 fits
  /* verilator lint_on UNUSEDSIGNAL */
  assign shifted = {remainder_q, dividend[9]};

  // ADDERS OF THE WEIGHT
  // each subtraction adds the inverse with a carry in
  logic signed [10:0] weight_next;
  logic [10:0] offset_high;

  bampipe_adder #(11) add_reading (
    .a(weight_diff), .b(stage2_high ? ~{4'd0, code2} : {4'd0, code2}), .carry_in(stage2_high),
    .sum(weight_next));
  bampipe_adder #(12) add_trial (
    .a({1'b0, shifted}), .b(~{2'b00, weight8}), .carry_in(1'b1), .sum(trial));
  // offset = (33792 + R) - 128*R. The first sum only fills bits below 33792's lowest one, so the
  // difference needs an adder only above bit 6.
  bampipe_adder #(11) add_offset (
    .a({2'b00, 6'b100001, reciprocal[9:7]}), .b(~{1'b0, reciprocal}), .carry_in(1'b1), .sum(offset_high));

  bampipe_clock_gate gate_weight (
    .clk(clk), .enable(weight_clear || weight_add || weight_busy), .gated(clk_weight));

  // the group's clock ticks only for a clear, a reading or a busy step, and the step says which
  always_ff @(posedge clk_weight or negedge rst_n)
    if (!rst_n) begin
      weight_step  <= GATHER;
      readings     <= '0;
      weight_diff  <= '0;
      weight8      <= 10'd512;
      weight_ready <= 1'b0;
      clamped      <= 1'b0;
      div_step     <= '0;
      remainder_q  <= '0;
      dividend     <= '0;
      reciprocal   <= '0;
      offset       <= '0;
    end else if (stage2_kind == SETTLE) begin
      weight_step  <= GATHER;
      readings     <= '0;
      weight_diff  <= '0;
      weight_ready <= 1'b0;
    end else begin
      case (weight_step)
        GATHER: begin
          weight_diff <= weight_next;
          readings <= readings + 4'd1;
          if (readings == 4'd7) weight_step <= CLAMP;
        end
        CLAMP: begin
          if (weight_diff < 11'sd176) begin
            weight8  <= 10'd352;
            clamped  <= 1'b1;
            dividend <= 10'd176;
          end else if (weight_diff > 11'sd352) begin
            weight8  <= 10'd704;
            clamped  <= 1'b1;
            dividend <= 10'd352;
          end else begin
            weight8  <= {weight_diff[8:0], 1'b0};
            clamped  <= 1'b0;
            dividend <= 10'(weight_diff);
          end
          remainder_q <= 10'd256;           // 2^18 >> 10
          div_step    <= 4'd9;
          weight_step <= DIVIDE;
        end
        DIVIDE: begin
          remainder_q <= trial[11] ? 10'(shifted) : trial[9:0];
          reciprocal  <= {reciprocal[8:0], !trial[11]};
          dividend    <= {dividend[8:0], 1'b0};
          div_step    <= div_step - 4'd1;
          if (div_step == 4'd0) weight_step <= CENTRE;
        end
        CENTRE: begin
          offset       <= {offset_high, reciprocal[6:0]};
          weight_ready <= 1'b1;
          weight_step  <= DONE;
        end
        default: ;
      endcase
    end

  // COMBINATION
  // D = 32*D1 + 16 + round((D2 - 63.5)*32/W), the residue centred between codes 63 and 64,
  // computed as floor((offset + 2048*32*D1 + 2R*D2) / 2048). It is one multicycle path. code2
  // is loaded at c3, code1 at c10 and the weight at wake-up, and dout only at c6, three cycles
  // later (the SDC's multicycle constraint). dout and dvalid change together at c6.
  // Nine terms meet in a carry-save tree and one Kogge-Stone adder.
  logic clk_output;
  logic [22:0] terms [0:8];
  logic [22:0] level1 [0:5];
  logic [22:0] level2 [0:3];
  logic [22:0] level3 [0:2];
  logic [22:0] level4 [0:1];
  logic signed [22:0] total;

  function automatic logic [45:0] compress(input logic [22:0] x, input logic [22:0] y, input logic [22:0] z);
    return {x ^ y ^ z, ((x & y) | (x & z) | (y & z)) << 1};
  endfunction

  assign terms[0] = 23'(offset);
  assign terms[1] = {2'd0, code1, 16'd0};
  for (genvar index = 0; index < 7; index++) begin : partial
    assign terms[2+index] = code2[index] ? 23'({reciprocal, 1'b0}) << index : 23'd0;
  end

  assign {level1[0], level1[1]} = compress(terms[0], terms[1], terms[2]);
  assign {level1[2], level1[3]} = compress(terms[3], terms[4], terms[5]);
  assign {level1[4], level1[5]} = compress(terms[6], terms[7], terms[8]);
  assign {level2[0], level2[1]} = compress(level1[0], level1[1], level1[2]);
  assign {level2[2], level2[3]} = compress(level1[3], level1[4], level1[5]);
  assign {level3[0], level3[1]} = compress(level2[0], level2[1], level2[2]);
  assign level3[2] = level2[3];
  assign {level4[0], level4[1]} = compress(level3[0], level3[1], level3[2]);

  bampipe_adder #(23) add_total (.a(level4[0]), .b(level4[1]), .carry_in(1'b0), .sum(total));

  // a conversion whose next slot parks has no stage 2, so its code is not given out
  assign convert_ok  = (stage2_kind == CONVERT) && (kind != PARK) && weight_ready;
  assign output_edge = convert_ok && (next_cycle == 4'd6);

  bampipe_clock_gate gate_output (.clk(clk), .enable(output_edge), .gated(clk_output));

  // With the weight at a clamp, a code is kept inside its stage-1 step (total[22:16] is the step),
  // so that the codes stay monotonic where the weight is known to be wrong. calerr is loaded with
  // dout, because a flop of this small group settles within 3 ns of clk_bit at slow and one of the
  // weight group, behind a deeper tree, does not.
  always_ff @(posedge clk_output or negedge rst_n)
    if (!rst_n) begin
      dout   <= 10'd0;
      calerr <= 1'b0;
    end else begin
      if (clamped && total[22:16] != {2'b00, code1})
        dout <= (signed'(total[22:16]) > signed'({2'b00, code1})) ? {code1, 5'b11111} : {code1, 5'b00000};
      else if (total < 0)            dout <= 10'd0;
      else if (total[22:21] != 2'd0) dout <= 10'd1023;
      else                           dout <= total[20:11];
      calerr <= clamped;
    end

endmodule
