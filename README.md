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
A bit whose comparator is still regenerating when clk_bit falls takes D in its driver latch once the
pointer moves on, so the array always holds what the logic reads back.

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

The residue amplifier (resamp, with its detector and bias) and the stage-2 comparator (cmp2) are drawn
in Magic and simulated as their extracted netlists wherever they appear; every other block is its
schematic with estimated wire loads. The control logic is routed by the kit's stock ORFS. Every figure
below comes from one `.ci/run` on a clean clone of commit 0119adf on 8 cores (`signoff run` of the
three configurations), the model's rows included. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C) and fast (ff, 1.98 V, 105 C).

| row | limit | tt | slow | fast | netlists | bench |
|---|---|---|---|---|---|---|
| wake-up, conversions to the first valid code | <= 16 | 13 | 13 | 13 | drawn cells extracted | chain |
| frame, 8-point ramp at -0.8 + 1.6k/7 V, distance from the end-point line | <= 2 LSB | 1.00 | 1.71 | 1.43 | drawn cells extracted | chain |
| function, ramp span against ideal | 80 to 120 % | 94.34 | 93.46 | 95.12 | drawn cells extracted | chain |
| function at typical, SNDR of a -1 dBFS 4.6875 MHz sine, 32 samples, noise-free | >= 55 dB | 58.14 | | | drawn cells extracted | sine |
| residue gain, deviation from typical | +-25 % | -0.00 | +4.77 | -1.50 | extracted amplifier | resamp |
| residue nonlinearity, % of stage-2 full scale | <= 1 % | 0.43 | 0.65 | 0.16 | extracted amplifier | resamp |
| stage-1 comparator offset, mean +-3 sigma of 30 samples | +-8 mV | -6.90 to 7.66 | | | schematic | cmpofs |
| SNDR on the model, -1 dBFS near Nyquist, 4096 samples, noise an estimate | >= 55 dB | 55.92 | 55.73 | 55.92 | model from block decks | model |
| SNDR on the model at typical (stretch) | >= 58 dB | 55.92 | | | model from block decks | model |
| DNL on the model after wake-up, 20 mismatch draws a corner, to 1/512 LSB (open) | +-0.8 LSB | 0.41 to 0.82 | -0.51 to 0.94 | 0.30 to 0.55 | model from block decks | model |
| power at 10 MS/s, transistors and routed logic | <= 1000 uW | 774 | (582) | (991) | drawn cells extracted, routed logic | chain |
| power-down current after conversions, clocks running, transistors and routed logic | <= 5 uA | 1.29 | (1.29) | 22.1 (stretch <= 40) | drawn cells extracted, routed logic | chain |
| model against the transistor ramp, largest difference | <= 1 LSB | 1 | 1 | 1 | model, drawn cells extracted | chain |
| control bench, failed checks | 0 | 0 | | | RTL around the model | ctrl |
| unknown outputs after reset | 0 | 0 | | | RTL | ctrl |
| routed logic, worst setup slack at slow and fast, 5 % derate | >= 0 ns | 0.158 | | | routed logic | flow |
| routed logic, worst hold slack at slow and fast, 5 % derate | >= 0 ns | 0.148 | | | routed logic | flow |
| routed logic, routing DRC, antenna and unrouted nets | 0 | 0 | | | routed logic | flow |

Figures in parentheses are printed but not judged at that corner. The chain's power splits into
332 uW of transistors and 442 uW of routed logic at tt, and its power-down current into 0.51 and
0.78 uA. Its DC input sits on a stage-2 threshold at tt, so the codes of the power window alternate
and the routed logic reads 25 uW more than with a steady code. The chain's slow run delays every
logic output by 2.7 ns plus a kit buffer, the logic's clock-to-output budget. The wake-up weight W
read 66.75 stage-2 codes at tt, 62.5 at slow and 69.25 at fast, with calerr low, and no logic bit
was unknown in either power-down window at any corner.

Rows of the project's own, from the block budgets and the design reviews:

| row | limit | tt | slow | fast | netlists | bench |
|---|---|---|---|---|---|---|
| sampler settling at 25 ns through 200 ohm | <= 0.5 LSB | 0.0002 | 0.0004 | 0.0061 | schematic | bootsw |
| sampler distortion, 32 held samples, -1 dBFS, 4.6875 MHz (estimate) | <= -70 dB | -79.9 | -78.7 | -78.0 | schematic | bootsw |
| sampler gate stress margin (open) | >= 0 V | -0.108 | -0.111 | -0.109 | schematic | bootsw |
| stage-1 alpha = Ctot1/(Ctot1+Cp1), real cmp1 and amplifier loads | >= 0.9 | 0.939 | 0.945 | 0.929 | schematic, extracted amplifier | cdac1 |
| vcm switch resistance | <= 1000 ohm | 178 | 218 | 187 | schematic | cdac1 |
| 16-unit / 8-unit / last step error 2.5 ns after the decision | <= 4 / 4 / 0.25 LSB | 0.16 / 0.20 / 0.044 | 1.31 / 1.50 / 0.097 | 0.72 / 0.19 / 0.088 | schematic | cdac1 |
| cmp1 decision time, 1 mV | <= 2 ns | 0.84 | 1.26 | 0.65 | schematic | cmp1 |
| cmp2 decision time, 1 mV, worse of 1.1 and 1.6 V common mode | <= 2 ns | 1.38 | 1.89 | 1.13 | extracted | cmp2 |
| amplify time | <= 10 ns | 6.50 | 8.01 | 5.95 | extracted | resamp |
| dither state 3 in stage-2 codes | 0.7 to 0.8 | 0.755 | 0.766 | 0.751 | schematic, extracted cmp2 | cdac2 |
| residue amplifier offset, mean +-3 sigma of 30 samples | +-5 mV | -3.81 to 4.74 | | | extracted | resampofs |
| cmp2 offset at the stage-1 input, mean +-3 sigma of 30 samples (open) | +-1 mV | -1.11 to 1.28 | | | extracted | cmp2ofs |
| stage-2 range margin at 25 % more gain | >= 0 mV | 1.81 | 4.43 | 0.42 | drawn cells extracted | chain |
| codes of 13 inputs 0.05 mV apart across the stage-1 MSB threshold, largest distance from their median | <= 2 LSB | 1 | 1 | 1 | drawn cells extracted | chain |
| cdac1 bit given no decision, bottom plates against the references its read-back names | <= 0.05 V | 0.000001 | 0.000002 | 0.000002 | schematic | cdac1 |
| cdac2 bit given no decision, the same | <= 0.05 V | 0.000005 | 0.000035 | 0.000008 | schematic, extracted cmp2 | cdac2 |
| power-down current before the first release, after a supply ramp or with the dither latches set | <= 5 uA | 1.75 | | 25.0 (stretch <= 40) | drawn cells extracted, routed logic | powerup |
| wake-up weight error under reading noise, 20 draws a corner (open) | +-0.25 codes | -0.34 to 0.36 | -0.29 to 0.18 | -0.40 to 0.54 | model from block decks | model |
| DNL of the model's two ramp passes, largest difference, 20 draws a corner | <= 0.03 LSB | 0.004 to 0.008 | 0.004 to 0.008 | 0.004 to 0.008 | model from block decks | model |
| routed logic power in conversion, committed trace | <= 500 uW | 415 | | | routed logic | logic |
| routed logic in power-down, clocks running, committed trace | <= 1 uA | 0.785 | | | routed logic | logic |

The remaining rows of the project's own (dither_still, stage2_readback) hold at every corner. The
drawn cells pass their own configurations: signoff/resamp.toml (8238 um2, amplify time and gain of
its own deck) and signoff/cmp2.toml (1989 um2, decision time), with zero DRC errors in KLayout and
Magic and an LVS match; the planted layout fault in cmp2 is caught by LVS.

| block | figure | tt | slow | fast | bench |
|---|---|---|---|---|---|
| cdac1 | power at 10 MS/s, vdd and references | 39.9 uW | 36.8 uW | 58.9 uW | cdac1 |
| cmp1, cmp2 | power at 10 MS/s | 24.0, 75.0 uW | 18.1, 60.0 uW | 33.2, 98.6 uW | cmp1, cmp2 |
| resamp | amplifier output against its cdac2 top plate at the trip | 0.19 V | 0.44 V | 0.07 V | resamp |
| cdac2 | stage-2 code q | 7.09 mV | 7.31 mV | 6.78 mV | cdac2 |

The model runs the real control logic. Its parameters come from short block decks at the same corner
and mismatch seed (schematic cells, the amplifier and cmp2 extracted), and its noise is an estimate
from .noise at frozen bias points, applied as seeded random numbers. The routed logic's share of
power comes from the routed netlist simulated in Icarus on each chain deck's record of the logic's
inputs, read by OpenSTA with the routed SPEF. The only cell on the free-running clk_bit is the clock
stop's A pin (a kit and2_4). The datasheet (doc/datasheet.md) gives every row and budget figure with
its source. Rows not met yet are listed in signoff/pending.

## Layout

| cell | picture | area | matching |
|---|---|---|---|
| resamp | doc/resamp_layout.png | 8238 um2 | input pair of ten segments a side in ABBA order with dummies, the detector's replica split about it, the two sense capacitors side by side, a guard ring on every device |
| cmp2 | doc/cmp2_layout.png | 1989 um2 | input pair D A B B A D, latch, precharge and output halves mirrored about one axis, ck and ckb tracks balanced about it |

Both are short Magic scripts in layout/ that place the kit's device generators and draw the wiring by
hand; `make` writes their GDS, which is never committed.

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
| dout[9:0] | out | straight binary, 512 at zero input; changes at the c6 edge of the next period, 115.6 ns (1.16 periods) after its sampling instant |
| dvalid | out | one clk_bit cycle high with each valid code, from the same edge as dout |
| calerr | out | the wake-up weight fell outside 44..88 stage-2 codes |

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file: bootsw, vcm_booster, cdac_bit, cdac1, cmp1, cmp2, resamp, cdac2; bampipe_core.spice wires them |
| layout/ | Magic scripts of the drawn cells (resamp, cmp2) and the script that pictures them |
| rtl/ | bampipe_ctrl.sv, its prefix adder and clock gate, and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that runs or reads them, the logic's flow, power and control benches |
| flow/ | ORFS configuration, constraints and run script of the control logic |
| signoff/ | the sign-off configurations (the converter, the drawn amplifier, the drawn cmp2), the locked limits (copies, never edited), the pending list, and sweeps/ with configurations for runs outside CI |
| tests/ | tests of the bench measurements, planted faults |
| doc/ | design notes, the design review table and small plots |

## Use

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, OpenROAD and OpenSTA
with the stock ORFS flow under FLOW_HOME, Magic, netgen, KLayout, GNU make, Python 3 with numpy and
pytest (installed by make when missing; matplotlib too for `make datasheet`), the SKY130 kit under
PDK_ROOT and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on
the pending list.

```
make chain    # the whole converter at typical: wake-up, ramp, threshold sweep, power-down, codes and figures
make flow     # the control logic routed into build/flow, which the flow and logic benches read
make test     # builds everything, routes the logic, runs the measurement tests, then signoff run on each configuration
```

`make` alone lints and synthesises the control logic, builds its d_cosim model and the real-number
model's Verilator executable (`make model`), and writes the GDS of the drawn cells from their Magic
scripts. `make sine` runs the coherent sine at typical. CI runs `.ci/run`,
which calls `make test` and prints its wall and CPU time. On a clean clone of commit 0119adf on 8
cores it took 2492 s (42 minutes) of wall time and 241 CPU-minutes, over the 200 CPU-minutes aimed
at (pending row ci_cpu). Every failure was on the pending list (SIGNOFF OPEN for the converter), its
four faults were caught and the two drawn cells signed off. Check out under a path in lowercase:
ngspice lowercases the path of the logic's d_cosim model, and the chain stops when it has capitals.

Runs outside CI, whose results are recorded in the design notes:

| target | what it runs |
|---|---|
| make step-check | the chain deck at 0.1 ns and at the usual 0.5 ns maximum step, at typical |
| make crossed | each block's shortest bench at eight crossed corners of process, supply, temperature and passives |
| make noise | .noise of the amplifier and cmp2 at frozen bias points, for the wake-up reading-noise estimate |
| make layout-png | the pictures of the drawn cells in doc/ |
| make datasheet RUN=dir | the datasheet's results table and plots from the finished run in the checkout dir |
