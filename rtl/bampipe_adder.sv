// Kogge-Stone adder whose prefix wires are kept through technology mapping.
`timescale 1ns/1ps

module bampipe_adder #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum
);

  localparam int LEVELS = $clog2(WIDTH);

  // kept, so that technology mapping can't fold the prefix tree back into a ripple
  (* keep *) logic [WIDTH-1:0] generate_bits [0:LEVELS];
  (* keep *) logic [WIDTH-1:0] propagate_bits [0:LEVELS];
  logic [WIDTH-1:0] half_sum, carries;

  assign half_sum          = a ^ b;
  assign generate_bits[0]  = (a & b) | {{(WIDTH-1){1'b0}}, carry_in & half_sum[0]};
  assign propagate_bits[0] = half_sum;

  // PREFIX LEVELS
  for (genvar level = 0; level < LEVELS; level++) begin : prefix
    localparam int SPAN = 1 << level;
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : node
      if (bit_index < SPAN) begin : pass
        assign generate_bits[level+1][bit_index]  = generate_bits[level][bit_index];
        assign propagate_bits[level+1][bit_index] = propagate_bits[level][bit_index];
      end else begin : merge
        assign generate_bits[level+1][bit_index] = generate_bits[level][bit_index]
                                                   | (propagate_bits[level][bit_index] & generate_bits[level][bit_index-SPAN]);
        assign propagate_bits[level+1][bit_index] = propagate_bits[level][bit_index]
                                                    & propagate_bits[level][bit_index-SPAN];
      end
    end
  end

  assign carries = {generate_bits[LEVELS][WIDTH-2:0], carry_in};
  assign sum     = half_sum ^ carries;

endmodule
