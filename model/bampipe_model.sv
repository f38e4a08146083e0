// Real-number model of the Bampipe converter around the real conversion control.
`timescale 1ns/1ps

module bampipe_model (
  input  logic       clk_bit,
  input  logic       clk_samp,
  input  logic       rst_n,
  input  logic       pd,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       calerr
);

  real vin;                   // differential input in volts, set by the testbench through hierarchy

  // CONTROL
  logic [4:0] q1;
  logic [6:0] q2;
  logic       clk_en, bs_en, cal, rst1, frc1, en1, da_en, amp, smp2, rst2, en2;
  logic [4:0] ptr1;
  logic [6:0] ptr2;
  logic [1:0] dth;

  bampipe_ctrl ctrl (
    .clk_bit(clk_bit), .clk_samp(clk_samp), .rst_n(rst_n), .pd(pd), .q1(q1), .q2(q2),
    .clk_en(clk_en), .bs_en(bs_en), .cal(cal), .rst1(rst1), .frc1(frc1), .en1(en1), .ptr1(ptr1),
    .da_en(da_en), .amp(amp), .smp2(smp2), .rst2(rst2), .en2(en2), .ptr2(ptr2), .dth(dth),
    .dout(dout), .dvalid(dvalid), .calerr(calerr)
  );

  // PARAMETERS
  real vref;                  // vrefp - vcm = vcm - vrefn
  real w1p[0:4], w1n[0:4];    // cdac1 bit weights, fraction of the top-plate capacitance
  real held_point[0:2];       // input magnitudes at which the stage-1 scale was taken
  real scale_point[0:2];      // large-signal over small-signal stage-1 step there
  real cmp1_offset, cmp1_noise;
  real sample_noise;          // differential kT/C left by the sampler and by the calibration short
  real amp_gain[0:3];         // held stage-2 difference = sum of amp_gain[k] * input^k
  real amp_noise;             // input-referred, integrated over the amplify time
  real w2p[1:6], w2n[1:6];    // cdac2 bit weights; bit k switches 2^(k-1) units
  real dither_quarter;        // stage-2 difference moved by one dither step
  real cmp2_offset, cmp2_noise;

  string names[$];
  real   values[$];
  int    noise_on;
  int    seed;

  function automatic real parameter_value(input string name);
    foreach (names[index])
      if (names[index] == name) return values[index];
    $fatal(1, "bampipe_model: parameter %s missing", name);
    return 0.0;
  endfunction

  task automatic read_parameters;
    string file_name, name;
    int    file, count;
    real   value;
    if (!$value$plusargs("params=%s", file_name)) $fatal(1, "bampipe_model: no +params=FILE");
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "bampipe_model: cannot open %s", file_name);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        names.push_back(name);
        values.push_back(value);
      end else if (count != -1 && !$feof(file))
        $fatal(1, "bampipe_model: unparsed line in %s after %s", file_name, name);
      else if (count == 1)
        $fatal(1, "bampipe_model: no value for %s", name);
    end
    $fclose(file);

    vref = parameter_value("vref");
    for (int k = 0; k < 5; k++) begin
      w1p[k] = parameter_value($sformatf("w1p_%0d", k));
      w1n[k] = parameter_value($sformatf("w1n_%0d", k));
    end
    for (int k = 0; k < 3; k++) begin
      held_point[k]  = parameter_value($sformatf("stage1_held_%0d", k));
      scale_point[k] = parameter_value($sformatf("stage1_scale_%0d", k));
    end
    cmp1_offset  = parameter_value("cmp1_offset_v");
    cmp1_noise   = parameter_value("cmp1_noise_v");
    sample_noise = parameter_value("sample_noise_v");
    for (int power = 0; power < 4; power++)
      amp_gain[power] = parameter_value($sformatf("amp_g%0d", power));
    amp_noise = parameter_value("amp_noise_v");
    for (int k = 1; k <= 6; k++) begin
      w2p[k] = parameter_value($sformatf("w2p_%0d", k));
      w2n[k] = parameter_value($sformatf("w2n_%0d", k));
    end
    dither_quarter = parameter_value("dither_quarter_v");
    cmp2_offset    = parameter_value("cmp2_offset_v");
    cmp2_noise     = parameter_value("cmp2_noise_v");
  endtask

  initial begin
    vin = 0.0;
    if (!$value$plusargs("noise=%d", noise_on)) $fatal(1, "bampipe_model: no +noise=0|1");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "bampipe_model: no +seed=N");
    read_parameters();
  end

  // a standard normal draw, or zero with the noise off
  function real normal();
    if (noise_on == 0) return 0.0;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // COMPARATOR
  function logic decide(input real difference, input real offset, input real sigma);
    return (difference + sigma * normal()) > offset;
  endfunction

  // STAGE 1
  // top-plate difference = held input - scale * vref * sum over bits of (w1p + w1n) * state,
  // with a bit's state +1 when its driver has taken "up" (p side to vrefn, n side to vrefp), -1
  // for "down" and 0 at vcm. The scale stands for the amplifier's input pair on the top plates:
  // its tail floats up to the higher top plate while the input is tracked, so the pair's gate
  // capacitance, and the step, depend on the input's magnitude.
  real        held1;
  logic [4:0] up1, down1;

  function real stage1_scale(input real held);
    real magnitude;
    magnitude = (held < 0.0) ? -held : held;
    if (magnitude >= held_point[2]) return scale_point[2];
    for (int k = 0; k < 2; k++)
      if (magnitude <= held_point[k + 1])
        return scale_point[k] + (scale_point[k + 1] - scale_point[k])
               * (magnitude - held_point[k]) / (held_point[k + 1] - held_point[k]);
    return scale_point[2];
  endfunction

  function real residue1();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 5; k++)
      if (up1[k]) sum += w1p[k] + w1n[k];
      else if (down1[k]) sum -= w1p[k] + w1n[k];
    return held1 - stage1_scale(held1) * vref * sum;
  endfunction

  // the sampling instant and the release of the calibration short
  always @(negedge clk_samp) if (bs_en) held1 = vin + sample_noise * normal();
  always @(negedge cal) held1 = sample_noise * normal();

  logic clk_analog;
  assign clk_analog = clk_bit & clk_en;

  // Controls are read at the clock edge before the controller's own updates of that edge, so
  // each acts in the cycle after the one that set it, as on the chip.
  logic decision1;

  always @(posedge clk_analog)
    if (rst1) begin
      if (up1 != 0 || down1 != 0) begin
        up1   = '0;
        down1 = '0;
        q1   <= '0;
      end
    end else begin
      if (frc1) begin
        up1   = ptr1;
        down1 = ~ptr1;
        q1   <= ptr1;
      end
      if (en1) begin
        decision1 = decide(residue1(), cmp1_offset, cmp1_noise);
        up1   = decision1 ? (up1 | ptr1) : (up1 & ~ptr1);
        down1 = decision1 ? (down1 & ~ptr1) : (down1 | ptr1);
        q1   <= up1;
      end
    end

  // RESIDUE AMPLIFIER
  function real amplify(input real x);
    return amp_gain[0] + x * (amp_gain[1] + x * (amp_gain[2] + x * amp_gain[3]));
  endfunction

  // STAGE 2
  // cdac2's top plates hold the amplified residue when smp2 opens, and the dither plates move
  // then: dither state n lifts the difference by n quarter codes over state 0, at which the
  // amplifier's curve was taken
  real        held2;
  logic [6:1] up2, down2;

  function real residue2();
    real sum;
    sum = 0.0;
    for (int k = 1; k <= 6; k++)
      if (up2[k]) sum += w2p[k] + w2n[k];
      else if (down2[k]) sum -= w2p[k] + w2n[k];
    return held2 - vref * sum;
  endfunction

  always @(negedge smp2)
    if (amp) held2 = amplify(residue1() + amp_noise * normal()) + dth * dither_quarter;

  logic decision2;

  always @(posedge clk_analog)
    if (rst2) begin
      if (up2 != 0 || down2 != 0 || q2 != 0) begin
        up2   = '0;
        down2 = '0;
        q2   <= '0;
      end
    end else if (en2) begin
      decision2 = decide(residue2(), cmp2_offset, cmp2_noise);
      up2   = decision2 ? (up2 | ptr2[6:1]) : (up2 & ~ptr2[6:1]);
      down2 = decision2 ? (down2 & ~ptr2[6:1]) : (down2 | ptr2[6:1]);
      q2   <= decision2 ? (q2 | ptr2) : (q2 & ~ptr2);
    end

endmodule
