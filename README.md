# Bampipe

Bampipe is a 10-bit, 10 MS/s two-stage pipelined-SAR ADC hard macro in SKY130 (sky130A, 1.8 V devices),
the readout converter of one 32-column group of a CMOS image sensor. It draws under 1 mW, powers down
between frames and gives valid codes within 16 conversions of release, from 1.62 to 1.98 V and -40 to
105 C. The circuits are hand-written SPICE for ngspice, the conversion control is synthesisable
SystemVerilog and the benches are ngspice decks with short Python scripts.

A 5-bit stage-1 SAR with Vcm-based switching resolves the coarse bits on its top plates. A dynamic
residue amplifier integrates until a common-mode detector trips, so its gain is set by the input pair's
gm/Id and the detector's threshold rather than by current or load. A 6-bit stage-2 CDAC makes seven
decisions, so one stage-2 code is half an output LSB. At wake-up the logic measures the interstage gain
as a weight W in stage-2 codes and combines the stages as D = 32*D1 + 16 + round((D2 - 63.5)*32/W).

```
inp -200R-+- bootsw -- topp --+-- cdac1 (5 b, Vcm-based, driver latches) <----+
inn -200R-+- bootsw -- topn --+-- cmp1 ------------------------ decision ------+
                              +-- resamp (dynamic amplifier, common-mode detector) --> resp/resn
                                  cdac2 (6 b, 7 decisions, half-unit dither) <-- cmp2 decision
clk_samp --> bootsw (falling edge samples); clk_bit --> AND gate --> comparators, CDAC pointer latches
bampipe_ctrl (SystemVerilog): pointers, enables, amp, smp2, dither, wake-up weight, power-down,
                              latch read-back --> dout[9:0], dvalid, calerr
```

## Results

Every figure below is from the schematic with estimated wire loads: no block is drawn yet. The figures come from `signoff sim` runs of the
benches on the cells of commit 5631710, at the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast
(ff, 1.98 V, 105 C).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| wake-up, conversions to the first valid code | <= 16 | 14 | 14 | 14 | chain |
| frame, 8-point ramp from the end-point line | <= 2 LSB | 0.57 | 0.57 | 1.57 | chain |
| function, ramp span against ideal | 80 to 120 % | 94.95 | 94.15 | 95.75 | chain |
| function at typical, SNDR of a -1 dBFS 4.6875 MHz sine, 32 samples, noise-free | >= 55 dB | 58.26 | | | sine |
| residue gain, deviation from typical | +-25 % | 0.0 | -9.2 | +3.2 | resamp |
| residue nonlinearity, % of stage-2 full scale | <= 1 % | 0.58 | 0.80 | 0.22 | resamp |
| stage-1 comparator offset, mean +-3 sigma of 30 samples | +-8 mV | -6.51 to 6.71 | | | cmpofs |
| power at 10 MS/s, transistors only | <= 1000 uW | 255 | (197) | (370) | chain |
| power-down current, clocks running, transistors only | <= 5 uA | 0.57 | (0.11) | 13.3 (stretch <= 40) | chain |
| SNDR and DNL on the model, model agreement | | open | open | open | model (not built) |

Figures in parentheses are printed but not judged at that corner. The chain's slow run delays every
logic output by 2.7 ns plus a kit buffer, the logic's clock-to-output budget. The wake-up weight W read
60.25 stage-2 codes at tt, 51.75 at slow and 65.25 at fast, with calerr low, and no logic bit was
unknown in the power-down window at any corner.

Block figures from the same commit:

| block | figure | tt | slow | fast | bench |
|---|---|---|---|---|---|
| bootsw | settling error at 25 ns through 200 ohm | 0.0006 LSB | 0.0011 LSB | 0.0065 LSB | bootsw |
| bootsw | THD of 32 held samples, -1 dBFS, 4.6875 MHz (estimate) | -76.4 dB | -86.1 dB | -73.1 dB | bootsw |
| cdac1 | alpha = Ctot1/(Ctot1+Cp1) | 0.919 | 0.929 | 0.908 | cdac1 |
| cdac1 | vcm switch resistance | 516 ohm | 603 ohm | 480 ohm | cdac1 |
| cdac1 | 8-unit step / last step error after 2.5 ns | 0.17 / 0.042 LSB | 1.47 / 0.086 LSB | 0.010 / 0.039 LSB | cdac1 |
| cmp1 | decision time, 1 mV | 0.84 ns | 1.27 ns | 0.65 ns | cmp1 |
| cmp2 | decision time, 1 mV, worst of 1.1 and 1.6 V common mode | 1.14 ns | 1.57 ns | 0.93 ns | cmp2 |
| cmp1 + cmp2 | power at 10 MS/s | 57.4 uW | 44.6 uW | 78.0 uW | cmp1, cmp2 |
| resamp | gain, amplify time | 8.05, 5.8 ns | 7.32, 6.5 ns | 8.31, 5.8 ns | resamp |
| cdac2 | stage-2 code q | 6.67 mV | 6.91 mV | 6.37 mV | cdac2 |
| cdac2 | dither steps 1, 2, 3, in stage-2 codes | 0.251, 0.502, 0.753 | 0.254, 0.508, 0.762 | 0.250, 0.499, 0.749 | cdac2 |
| cdac2 | top-plate movement from the dither while smp2 is closed | 0.0001 mV | 0.0016 mV | 0.00001 mV | cdac2 |
| cdac2 | stage-2 code read back against the held residue | 63 = 63 | 63 = 63 | 63 = 63 | cdac2 |

Most block figures are also rows of the project's own configuration, from the block budgets and the
design review: the sampler's settling, distortion and gate stress, alpha, the vcm switch, both settling
steps, both decision times, the amplify time, and the last three cdac2 figures (cases S1, S3 and S4). The
sampler's gate stress is not met yet: its worst gate-source is about 0.11 V over vdd at turn-on.


Rows not met yet, and parts not built yet (the model, the logic's bench and flow, the layout), are listed
in signoff/pending. The routed logic's share of power is not counted yet.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vrefp, vcm, vrefn | reference | 1.35 V, 0.9 V, 0.45 V from an off-macro buffer |
| inp, inn | analog in | +-0.8 V differential full scale at 0.9 V common mode |
| clk_bit | in | 160 MHz, 16 cycles a conversion |
| clk_samp | in | 10 MHz, high for 25 ns from the clk_bit falling edge in c15; its falling edge samples |
| rst_n | in | asynchronous reset into the power-down state |
| pd | in | power-down request, taken on clk_samp |
| dout[9:0] | out | straight binary, 512 at zero input, one period of latency |
| dvalid | out | one clk_bit cycle high with each valid code |
| calerr | out | the wake-up weight fell outside 44..88 stage-2 codes |

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file: bootsw, cdac_bit, cdac1, cmp1, cmp2, resamp, cdac2; bampipe_core.spice wires them |
| rtl/ | bampipe_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that runs or reads them |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | tests of the bench measurements, planted faults |
| doc/ | design notes, the design review table and small plots |

## Use

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, GNU make, Python 3 with
numpy and pytest (installed by make when missing), the SKY130 kit under PDK_ROOT and the sign-off command
`signoff`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on
the pending list.

```
make chain    # the whole converter at typical: wake-up, power-down, ramp codes and figures
make test     # builds everything, runs the measurement tests, then signoff run on each configuration
```

`make` alone lints and synthesises the control logic and builds its d_cosim model. `make sine` runs the
coherent sine at typical. CI runs `.ci/run`, which calls `make test`.
