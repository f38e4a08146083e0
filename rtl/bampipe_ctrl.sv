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
  always_ff @(negedge clk_samp or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= !(pd_sync && parked);

  logic clk;
  assign clk    = clk_bit & run;
  assign clk_en = run;

  // CYCLE COUNTER
  // The first rising edge that sees clk_samp high starts c0.
  logic [3:0] cycle, next_cycle;
  logic       samp_seen;

  always_comb next_cycle = (clk_samp && !samp_seen) ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle     <= 4'd3;
      samp_seen <= 1'b1;
    end else begin
      cycle     <= next_cycle;
      samp_seen <= clk_samp;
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

  assign parked = (kind == PARK);

  always_comb begin
    kind_next = kind;
    slot_next = slot;
    if (next_cycle == 4'd12) begin
      if (pd_sync) begin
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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kind          <= PARK;
      slot          <= 4'd0;
      stage2_kind   <= PARK;
      stage2_high   <= 1'b0;
    end else begin
      kind <= kind_next;
      slot <= slot_next;
      if (next_cycle == 4'd12) begin
        stage2_kind   <= kind;
        stage2_high   <= force_high;
      end
    end

  logic [2:0] force_index;
  assign force_index  = 3'(slot - 4'd1);
  assign force_high   = force_index[0];
  assign force_dither = force_index[2:1];

  // ANALOG CONTROLS
  // Registered at the edge that starts next_cycle; pointers and enables go out a cycle ahead.
  logic forced, active;
  assign forced = (kind_next == FORCE);
  assign active = (kind_next != PARK);

  function automatic logic in_cycles(input logic [3:0] c, input int first, input int last);
    return (first <= last) ? (c >= 4'(first) && c <= 4'(last))
                           : (c >= 4'(first) || c <= 4'(last));
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bs_en  <= 1'b0;
      cal    <= 1'b0;
      rst1   <= 1'b1;
      frc1   <= 1'b0;
      en1    <= 1'b0;
      ptr1   <= 5'd0;
      da_en  <= 1'b0;
      amp    <= 1'b0;
      smp2   <= 1'b0;
      rst2   <= 1'b1;
      en2    <= 1'b0;
      ptr2   <= 7'd0;
      dth    <= 2'd0;
    end else begin
      da_en <= !pd_sync;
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
  logic [4:0] code1, code1_held;
  logic [6:0] code2;
  logic       code2_new;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code1      <= 5'd0;
      code1_held <= 5'd0;
      code2      <= 7'd0;
      code2_new  <= 1'b0;
    end else begin
      if (next_cycle == 4'd10) code1 <= q1;
      code2_new <= 1'b0;
      if (next_cycle == 4'd3) begin
        code2      <= q2;
        code1_held <= code1;
        code2_new  <= (stage2_kind != PARK);
      end
    end

  // WAKE-UP WEIGHT
  // W8 = 8*W = 2*(sum of D2 at code 15 - sum at code 16) over the four dither states.
  logic [9:0]  sum_low, sum_high;   // code 15, code 16
  logic [3:0]  readings;
  logic signed [11:0] weight_raw;
  logic [9:0]  weight8;             // W in steps of 1/8 code

  assign weight_raw = 12'(signed'({2'b00, sum_low}) - signed'({2'b00, sum_high})) <<< 1;

  // RECIPROCAL 2^18/W8, one quotient bit a cycle
  logic [9:0]  dividend;            // low bits of 2^18 + W8/2; the high bits start the remainder
  logic [9:0]  remainder_q, reciprocal;
  logic [3:0]  div_step;
  logic        div_busy;

  logic [10:0] trial;
  assign trial = {remainder_q, dividend[div_step]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum_low      <= '0;
      sum_high     <= '0;
      readings     <= '0;
      weight8      <= 10'd512;
      weight_ready <= 1'b0;
      calerr       <= 1'b0;
      div_busy     <= 1'b0;
      div_step     <= '0;
      remainder_q  <= '0;
      dividend     <= '0;
      reciprocal   <= '0;
    end else begin
      if (kind_next == PARK) begin
        readings     <= '0;
        sum_low      <= '0;
        sum_high     <= '0;
        weight_ready <= 1'b0;
      end else if (code2_new && stage2_kind == FORCE) begin
        if (stage2_high) sum_high <= sum_high + 10'(code2);
        else             sum_low  <= sum_low + 10'(code2);
        readings <= readings + 4'd1;
      end

      // weight, clamp and start of the division
      if (readings == 4'd8 && !weight_ready && !div_busy) begin
        if (weight_raw < 12'sd352) begin
          weight8 <= 10'd352;
          calerr  <= 1'b1;
          dividend <= 10'd176;
        end else if (weight_raw > 12'sd704) begin
          weight8 <= 10'd704;
          calerr  <= 1'b1;
          dividend <= 10'd352;
        end else begin
          weight8 <= 10'(weight_raw);
          calerr  <= 1'b0;
          dividend <= weight_raw[10:1];
        end
        remainder_q <= 10'd256;
        div_step    <= 4'd9;
        div_busy    <= 1'b1;
        readings    <= 4'd9;
      end else if (div_busy) begin
        if (trial >= {1'b0, weight8}) begin
          remainder_q            <= 10'(trial - {1'b0, weight8});
          reciprocal[div_step]   <= 1'b1;
        end else begin
          remainder_q            <= trial[9:0];
          reciprocal[div_step]   <= 1'b0;
        end
        if (div_step == 4'd0) begin
          div_busy     <= 1'b0;
          weight_ready <= 1'b1;
        end else begin
          div_step <= div_step - 4'd1;
        end
      end
    end

  // COMBINATION
  // D = 32*D1 + 16 + round((D2 - 63.5)*32/W), the residue centred between codes 63 and 64.
  logic signed [7:0]  centred;      // 2*D2 - 127
  logic signed [19:0] product;
  logic signed [9:0]  correction;
  logic signed [11:0] combined;

  assign centred    = 8'(signed'({1'b0, code2, 1'b0}) - 9'sd127);
  assign product    = centred * signed'({1'b0, reciprocal});
  assign correction = 10'((product + 20'sd1024) >>> 11);
  assign combined   = 12'(signed'({2'b00, code1_held, 5'b10000})) + 12'(correction);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout   <= 10'd0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= 1'b0;
      if (next_cycle == 4'd4 && stage2_kind == CONVERT && weight_ready && code2_new) begin
        dvalid <= 1'b1;
        if (combined < 0)             dout <= 10'd0;
        else if (combined > 12'sd1023) dout <= 10'd1023;
        else                           dout <= 10'(combined);
      end
    end

endmodule
