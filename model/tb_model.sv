// Clocks, reset and input of the real-number model, with one record a valid code.
`timescale 1ns/1ps

module tb_model;

  // TIMING
  // as in benches/chain.py: c0 of period 0 rises at 101.05 ns; clk_samp is high from the
  // clk_bit falling edge in c15 to the one in c3, whose instant is the sample
  localparam real FIRST_C0_NS    = 101.05;
  localparam real BIT_NS         = 6.25;
  localparam real PERIOD_NS      = 100.0;
  localparam real SAMP_HIGH_NS   = 25.0;
  localparam real RESET_START_NS = 0.5;
  localparam real RESET_END_NS   = 40.0;
  localparam real PI             = 3.14159265358979;

  logic       clk_bit = 1'b0, clk_samp = 1'b0, rst_n = 1'b1, pd = 1'b0;
  logic [9:0] dout;
  logic       dvalid, calerr;

  bampipe_model model (
    .clk_bit(clk_bit), .clk_samp(clk_samp), .rst_n(rst_n), .pd(pd),
    .dout(dout), .dvalid(dvalid), .calerr(calerr)
  );

  initial begin
    #(FIRST_C0_NS - 16 * BIT_NS);
    forever begin
      clk_bit = 1'b1;
      #(BIT_NS / 2);
      clk_bit = 1'b0;
      #(BIT_NS / 2);
    end
  end

  initial begin
    #(FIRST_C0_NS - BIT_NS / 2);
    forever begin
      clk_samp = 1'b1;
      #(SAMP_HIGH_NS);
      clk_samp = 1'b0;
      #(PERIOD_NS - SAMP_HIGH_NS);
    end
  end

  // The control's flops reset on the falling edge of rst_n, and a level held from time 0 has no
  // edge, so rst_n falls just after time 0. The noise is held off through the reset, because
  // Icarus sees cal fall from X there and would take a draw that Verilator does not.
  int noise_setting;

  initial begin
    #(RESET_START_NS);
    noise_setting  = model.noise_on;
    model.noise_on = 0;
    rst_n          = 1'b0;
    #(RESET_END_NS - RESET_START_NS);
    rst_n          = 1'b1;
    model.noise_on = noise_setting;
  end

  // STIMULUS
  // +mode=sine: +samples=N sine codes (+cycles, +peak), then +ramp=N density codes with the
  // noise off, in passes of +ramp_pass samples: each pass rises from +ramp_start by +ramp_step a
  // sample, and each starts +ramp_shift above the one before it, so that the passes sample the
  // transfer at other phases; +mode=levels: one level of +levels=FILE a period from
  // +first_period on, the first held before it
  string mode;
  int    sine_samples, sine_cycles, ramp_samples, ramp_pass, first_period;
  real   peak, ramp_start, ramp_step, ramp_shift;
  real   levels[$];
  int    samples_taken = 0;         // sampling instants so far
  int    ramp_first = -1;           // sample index of the first ramp sample
  int    sine_codes = 0, ramp_codes = 0;

  function automatic real level_at(input int index);
    int position;
    if (mode == "levels") begin
      position = index - first_period;
      if (position < 0) position = 0;
      if (position >= levels.size()) position = levels.size() - 1;
      return levels[position];
    end
    if (ramp_first >= 0 && index >= ramp_first) begin
      position = index - ramp_first;
      return ramp_start + (position % ramp_pass) * ramp_step + (position / ramp_pass) * ramp_shift;
    end
    return peak * $sin(2.0 * PI * sine_cycles * index / sine_samples);
  endfunction

  initial begin
    string file_name;
    int    file;
    real   value;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode=sine|levels");
    if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", sine_samples) || !$value$plusargs("cycles=%d", sine_cycles)
          || !$value$plusargs("peak=%f", peak) || !$value$plusargs("ramp=%d", ramp_samples)
          || !$value$plusargs("ramp_start=%f", ramp_start) || !$value$plusargs("ramp_step=%f", ramp_step)
          || !$value$plusargs("ramp_pass=%d", ramp_pass) || !$value$plusargs("ramp_shift=%f", ramp_shift))
        $fatal(1, "tb_model: +samples, +cycles, +peak, +ramp, +ramp_start, +ramp_step, +ramp_pass and +ramp_shift are needed");
      if (ramp_pass <= 0) $fatal(1, "tb_model: +ramp_pass must be positive");
    end else if (mode == "levels") begin
      if (!$value$plusargs("levels=%s", file_name) || !$value$plusargs("first_period=%d", first_period))
        $fatal(1, "tb_model: +levels=FILE and +first_period=N are needed");
      file = $fopen(file_name, "r");
      if (file == 0) $fatal(1, "tb_model: cannot open %s", file_name);
      while ($fscanf(file, "%f\n", value) == 1) levels.push_back(value);
      $fclose(file);
      if (levels.size() == 0) $fatal(1, "tb_model: no level in %s", file_name);
    end else
      $fatal(1, "tb_model: unknown mode %s", mode);
  end

  // the level of the coming sample is set while clk_samp is high
  always @(posedge clk_samp) model.vin = level_at(samples_taken);
  always @(negedge clk_samp) samples_taken++;

  // RECORDS
  // A code belongs to the last sample taken at least one period before it: the stage-2 read
  // comes a period after the sample, and the combination some cycles later.
  real sample_times[$];

  always @(negedge clk_samp) sample_times.push_back($realtime);

  function automatic int sample_of(input real time_ns);
    for (int index = sample_times.size() - 1; index >= 0; index--)
      if (sample_times[index] <= time_ns - PERIOD_NS) return index;
    return -1;
  endfunction

  // the ramp's codes go into one histogram a pass, printed as DENSITY lines at the end
  localparam int MAX_PASSES = 4;
  int density [0:MAX_PASSES-1][0:1023];

  always @(negedge clk_bit)
    if (dvalid === 1'b1) begin : record
      int index, pass;
      index = sample_of($realtime);
      if (mode == "sine" && ramp_first >= 0 && index >= ramp_first) begin
        pass = (index - ramp_first) / ramp_pass;
        if (pass >= MAX_PASSES) $fatal(1, "tb_model: more than %0d ramp passes", MAX_PASSES);
        density[pass][dout]++;
        ramp_codes++;
        if (ramp_codes == ramp_samples) begin
          for (int k = 0; k <= pass; k++)
            for (int code = 0; code < 1024; code++)
              if (density[k][code] != 0) $display("DENSITY %0d %0d %0d", k, code, density[k][code]);
          $finish;
        end
      end else begin
        $display("CODE %0d %0d %0d", index, dout, calerr);
        // the stage codes only where a few levels are converted
        if (mode == "levels") $display("STAGES %0d %0d %0d", index, model.ctrl.code1, model.ctrl.code2);
      end
      if (mode == "sine") begin
        if (ramp_first < 0) begin
          sine_codes++;
          if (sine_codes == sine_samples) begin
            // the ramp starts two samples on, after the sample now being converted
            ramp_first = samples_taken + 1;
            model.noise_on = 0;
            $display("RAMP %0d", ramp_first);
          end
        end
      end else if (index >= first_period + levels.size() - 1)
        $finish;
    end

  always @(posedge model.ctrl.weight_ready)
    $display("WEIGHT %0.4f %0d", model.ctrl.weight8 / 8.0, model.ctrl.clamped);

  // a forced reading, at the falling edge after its stage-2 read; dth still holds its dither state
  always @(negedge clk_bit)
    if (model.ctrl.run && model.ctrl.cycle == 4'd3 && model.ctrl.stage2_kind == model.ctrl.FORCE)
      $display("READING %0d %0d %0d", model.ctrl.stage2_high ? 16 : 15, model.ctrl.dth, model.ctrl.code2);

  // a bound on the run, by sample count
  always @(negedge clk_samp)
    if (samples_taken > 200 + sine_samples + ramp_samples + first_period + levels.size()) begin
      $display("TIMEOUT");
      $fatal(1, "tb_model: the codes did not all come");
    end

endmodule
