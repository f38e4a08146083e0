// Self-checking bench of bampipe_ctrl around the real-number model: records for benches/ctrl.py.
`timescale 1ns/1ps

module ctrl_tb;

  // TIMING
  // as in the chain: c0 of period 0 rises at 101.05 ns, clk_samp is high from the clk_bit falling
  // edge in c15 to the one in c3
  localparam real FIRST_C0_NS  = 101.05;
  localparam real BIT_NS       = 6.25;
  localparam real PERIOD_NS    = 100.0;

  logic       clk_bit = 1'b0, clk_samp = 1'b0, rst_n = 1'bx, pd = 1'b1;
  logic [9:0] dout;
  logic       dvalid, calerr;

  bampipe_model model (.clk_bit, .clk_samp, .rst_n, .pd, .dout, .dvalid, .calerr);

  initial begin
    #(FIRST_C0_NS - 16 * BIT_NS);
    forever begin clk_bit = 1'b1; #(BIT_NS / 2); clk_bit = 1'b0; #(BIT_NS / 2); end
  end

  initial begin
    #(FIRST_C0_NS - BIT_NS / 2);
    forever begin clk_samp = 1'b1; #25.0; clk_samp = 1'b0; #75.0; end
  end

  // STIMULUS
  // +levels=FILE: one input level a sampling instant, the last held; +pd=FILE: pairs of times in ns
  // at which pd falls and rises again; +end=NS
  real  levels[$];
  real  pd_times[$];
  int   samples = 0;
  real  end_ns;

  // one number a line; which selects the list, since Icarus passes no queue to a task
  task automatic read_numbers(input string plusarg, input bit which);
    string file_name;
    int    file;
    real   value;
    if (!$value$plusargs({plusarg, "=%s"}, file_name)) $fatal(1, "ctrl_tb: no +%s=FILE", plusarg);
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "ctrl_tb: cannot open %s", file_name);
    while ($fscanf(file, "%f", value) == 1)
      if (which) pd_times.push_back(value);
      else       levels.push_back(value);
    if (!$feof(file)) $fatal(1, "ctrl_tb: unparsed entry in %s", file_name);
    $fclose(file);
  endtask

  initial begin
    read_numbers("levels", 1'b0);
    read_numbers("pd", 1'b1);
    if (levels.size() == 0 || pd_times.size() % 2 != 1) $fatal(1, "ctrl_tb: bad stimulus");
    if (!$value$plusargs("end=%f", end_ns)) $fatal(1, "ctrl_tb: no +end=NS");
    #0.1 rst_n = 1'b0;
    #39.9 rst_n = 1'b1;
  end

  initial begin
    #1.0;
    foreach (pd_times[index]) begin
      #(pd_times[index] - $realtime);
      pd = (index % 2 == 1);
      $display("PD %0.3f %0d", $realtime, pd);
    end
  end

  initial begin
    #1.0;
    #(end_ns - $realtime);
    $display("END %0.3f", $realtime);
    $finish;
  end

  // the level of the next sampling instant is set while clk_samp is high
  always @(posedge clk_samp) model.vin = levels[samples < levels.size() ? samples : levels.size() - 1];
  always @(negedge clk_samp) begin
    $display("SAMPLE %0.3f %0d %0.6f", $realtime, samples, model.vin);
    samples++;
  end

  // RECORDS
  always @(negedge clk_bit) begin
    if (dvalid === 1'b1) $display("CODE %0.3f %0d %0d", $realtime, dout, calerr);
    if (rst_n === 1'b1 && $countbits({dout, dvalid, calerr, model.clk_en, model.bs_en, model.cal, model.rst1,
                                      model.frc1, model.en1, model.ptr1, model.da_en, model.amp, model.smp2,
                                      model.rst2, model.en2, model.ptr2, model.dth}, 1'bx, 1'bz) != 0)
      $display("UNKNOWN %0.3f", $realtime);
  end

  always @(posedge model.ctrl.weight_ready)
    $display("WEIGHT %0.3f %0.4f %0d", $realtime, model.ctrl.weight8 / 8.0, model.ctrl.clamped);

endmodule
