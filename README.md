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

RESULTS_PLACEHOLDER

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
| cells/ | one block a file: bootsw, vcm_booster, cdac_bit, cdac1, cmp1, cmp2, resamp, cdac2; bampipe_core.spice wires them |
| layout/ | Magic scripts of the drawn cells (resamp, cmp2) and the script that pictures them |
| rtl/ | bampipe_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that runs or reads them |
| signoff/ | the sign-off configurations (the converter, the drawn amplifier, the drawn cmp2), the locked limits (copies, never edited), the pending list, and sweeps/ with configurations for runs outside CI |
| tests/ | tests of the bench measurements, planted faults |
| doc/ | design notes, the design review table and small plots |

## Use

The project needs ngspice 45, Icarus Verilog 13, Verilator, Yosys with read_slang, Magic, netgen, KLayout,
GNU make, Python 3 with numpy and pytest (installed by make when missing), the SKY130 kit under PDK_ROOT
and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on
the pending list.

```
make chain    # the whole converter at typical: wake-up, power-down, ramp codes and figures
make test     # builds everything, runs the measurement tests, then signoff run on each configuration
```

`make` alone lints and synthesises the control logic, builds its d_cosim model and writes the GDS of the
drawn cells from their Magic scripts. `make sine` runs the coherent sine at typical. CI runs `.ci/run`,
which calls `make test` and prints its wall and CPU time.

Runs outside CI, whose results are recorded in the design notes:

| target | what it runs |
|---|---|
| make step-check | the ramp deck at 0.1 ns and at the usual 0.5 ns maximum step, at typical |
| make crossed | each block's shortest bench at eight crossed corners of process, supply, temperature and passives |
| make noise | .noise of the amplifier and cmp2 at frozen bias points, for the wake-up reading-noise estimate |
| make layout-png | the pictures of the drawn cells in doc/ |
