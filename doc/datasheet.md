# Bampipe datasheet

Bampipe is a 10-bit, 10 MS/s two-stage pipelined-SAR ADC hard macro in SKY130 (sky130A, 1.8 V
devices only). It is the readout converter of one 32-column group of a CMOS image sensor. It draws
under 1 mW at 10 MS/s, powers down between frames and returns valid codes within 16 conversions of
release, from 1.62 to 1.98 V and -40 to 105 C.

A 5-bit stage-1 SAR with Vcm-based switching resolves the coarse bits on its top plates. A dynamic
residue amplifier then integrates the residue until a common-mode detector trips, so its gain follows
the input pair's gm/Id and the detector's step rather than the tail current or the load. A 6-bit
stage-2 CDAC with one redundant decision resolves the amplified residue in half-LSB steps. The
conversion control is synthesisable SystemVerilog. At wake-up it measures the interstage gain as a
weight W in stage-2 codes, and in normal conversion it combines the stages as

    D = 32*D1 + 16 + round((D2 - 63.5)*32/W), clamped to 0..1023

with D1 in 0..31 and D2 in 0..127.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vrefp, vcm, vrefn | reference | 1.35 V, 0.9 V and 0.45 V from an off-macro buffer |
| inp, inn | analog in | +-0.8 V differential full scale at 0.9 V common mode |
| clk_bit | in | 160 MHz bit clock, 16 cycles a conversion |
| clk_samp | in | 10 MHz sample clock, its falling edge samples |
| rst_n | in | asynchronous reset into the power-down state |
| pd | in | power-down request, taken on clk_samp |
| dout[9:0] | out | straight binary, 512 at zero input |
| dvalid | out | high for one clk_bit cycle with each valid code |
| calerr | out | the wake-up weight fell outside 44 to 88 stage-2 codes |

One code is 1.8*alpha/1024 V, where alpha = Ctot1/(Ctot1+Cp1) is the stage-1 array's share of its
top-plate capacitance. The converter's span is therefore +-0.9*alpha V, and the +-0.8 V input stays
inside it at every corner as long as alpha is at least 0.9 (row stage1_alpha).

## Timing

A conversion takes 16 clk_bit cycles, c0 to c15, of 6.25 ns each. The benches drive every clock and
logic input with 100 ps edges through a kit buffer, and the input through 200 ohm per side.

| interval | clk_bit cycles | what happens |
|---|---|---|
| track | c15 (falling edge) to c3 (falling edge) | clk_samp high for 25 ns; its falling edge is the sampling instant |
| stage 1 | c4 to c8 | five stage-1 decisions, one a cycle; cmp1 evaluates while clk_bit is high |
| amplify | c9 to c11 | the residue amplifier integrates until its detector trips (at most 10 ns) |
| stage 2 | c12 to c2 of the next period | seven stage-2 decisions, overlapping the next track |
| output | c6 of the next period | dout is updated and dvalid is high for one cycle, from the same edge |

A code therefore leaves the macro 115.6 ns (1.16 sample periods) after its sampling instant. The
combination of the two stages takes three clk_bit cycles, from the stage-2 read at c3 to c6. The logic's
outputs reach the analog blocks within 3 ns of the clk_bit edge at the slow corner and act a cycle
later, so the SAR loops are closed in the analog cells and not through the logic.

## Normal operation

In normal conversion every clk_samp period gives one code. The stage-1 decisions set the cdac1 driver
latches directly, the amplifier hands the residue to cdac2 while stage 1 starts tracking the next
sample, and the control logic reads both stages back from the driver latches. The dither capacitors
stay at state 0 and the weight W found at wake-up is used unchanged until the next power-down. The
offsets of the comparators and the amplifier are not trimmed, since the stage-2 range and the
redundant decision absorb them.

## Wake-up and power-down

pd is taken in on clk_samp by two flip-flops. When it is released the logic holds the samplers off and
shorts the stage-1 top plates to vcm, which gives a mid-scale input. It lets the bias settle for one
conversion and then forces the stage-1 codes 15 and 16 once each at the four dither states (0, 1/4,
1/2 and 3/4 of a stage-2 code), eight conversions in all. W is the mean of the four differences
D2(15) - D2(16), in steps of 1/8 code. A W outside 44 to 88 is clamped and raises calerr. dvalid stays
low until the first valid code. In the CI run of commit 0a467ea the first valid code came out in the
13th conversion after release at every corner (limit 16), and the chain read W = 66.75 at tt, 62.5 at
slow and 69.5 at fast, with calerr low.

When pd is asserted the logic finishes the conversion in progress and parks every analog block: the
amplifier off, the comparators disabled, the samplers off and both CDACs at vcm. A flip-flop on the
falling edge of clk_samp, which falls together with clk_bit, then drops the enable of the AND gate that
clocks the analog cells. Both clocks may keep running in power-down. rst_n is asynchronous and puts
every output and the clock enable into the power-down state.

## Results

Every figure of the table below comes from one sign-off run of the three configurations: the
converter, the drawn residue amplifier and the drawn stage-2 comparator. The residue amplifier (with its detector and bias)
and the stage-2 comparator are drawn in Magic and enter every bench that uses them as extracted
netlists. Every other block is its schematic with estimated wire loads. Rows marked (own) are the
project's block budgets and the cases of its design reviews, and rows marked (stretch) are printed
without gating anything. Open items that no row shows, such as a share of power not yet counted,
are listed under the table.

<!-- results table: generated by doc/datasheet_table.py, edits by hand are lost -->

This table is generated by doc/datasheet_table.py from the run of commit 0a467ea (`bash .ci/run`),
which ran `signoff run` on each configuration. It reads each configuration's values and report from
build/signoff in that run, and the limits from the run's own configurations. Corners: tt (tt, 1.8 V,
27 C); slow (ss, 1.62 V, -40 C, high R and C); fast (ff, 1.98 V, 105 C, low R and C).

A corner reads n/a where the row is not judged there, and no value where it is judged but the run
printed nothing. A sampled row gives the lowest and highest value that it is judged by. The netlists
column tells whether each figure comes from the model, the schematic or an extracted layout.

| row | what it measures | limit | tt | slow | fast | netlists | bench | result |
|---|---|---|---|---|---|---|---|---|
| wakeup | wake-up: sample periods from power-down release until the first code within 2 LSB of its settled value is out | <= 16 conversions | 13 | 13 | 13 | schematic, cmp2 and resamp extracted | chain | met |
| frame | frame conversion after this corner's wake-up: 8 conversions of a full-scale ramp, largest error from the end-point line | <= 2 LSB | 0.714 | 0.857 | 1.429 | schematic, cmp2 and resamp extracted | chain | met |
| residue_gain | residue amplifier gain, deviation from the typical corner's gain | -25 to 25 % | -0.001 | 4.736 | -1.496 | schematic, cmp2 and resamp extracted | resamp | met |
| residue_nonlin | residue amplifier nonlinearity over the residue range, in percent of stage-2 full scale | <= 1 % | 0.4337 | 0.6324 | 0.1619 | schematic, cmp2 and resamp extracted | resamp | met |
| cmp1_offset | stage-1 comparator offset before trim: mean and 3 sigma of a fixed-seed mismatch run at typical | -8 to 8 mV, mean +-3 sigma of 30 samples | -6.899 to 7.662 | n/a | n/a | schematic | cmpofs | met |
| sndr | SNDR on the model, -1 dBFS near Nyquist, 4096 samples; noise estimated from .noise at frozen bias points | >= 55 dB | 55.83 | 55.72 | 55.99 | model, parameters from schematic, cmp2 and resamp extracted | model | met |
| dnl | DNL on the model after the wake-up weight, each of 20 mismatch draws | -0.8 to 0.8 LSB, each of 20 samples | -0.5001 to 0.6258 | -0.6248 to 0.7515 | -0.4999 to 0.6258 | model, parameters from schematic, cmp2 and resamp extracted | model | met |
| power | power at 10 MS/s: transistors plus the routed logic | <= 1000 uW | 731.1 | n/a | n/a | schematic, cmp2 and resamp extracted | chain | met |
| pd_current | power-down current, clocks running: transistors plus the routed logic | <= 5 uA | 1.29 | n/a | n/a | schematic, cmp2 and resamp extracted | chain | met |
| function_tt | whole circuit on transistors at typical: 32 coherent conversions of a -1 dBFS sine near Nyquist, noise-free | >= 55 dB | 58.14 | n/a | n/a | schematic, cmp2 and resamp extracted | sine | met |
| function | whole circuit on transistors at every corner: code span of the 8-point full-scale ramp against the ideal span | 80 to 120 % | 94.35 | 93.75 | 95.15 | schematic, cmp2 and resamp extracted | chain | met |
| model_agree | model with its noise off against the transistor ramp codes of the same corner, largest difference | <= 1 LSB | 1 | 1 | 1 | model against schematic, cmp2 and resamp extracted | chain | met |
| ctrl_bench | self-checking bench of the conversion control around the model: failed checks | <= 0 | no value | n/a | n/a | RTL in Icarus | ctrl | error |
| ctrl_reset | reset test in Icarus: outputs unknown after reset | <= 0 | no value | n/a | n/a | RTL in Icarus | ctrl | error |
| flow_setup | routed logic: worst setup slack at the slow and fast corners, 5% derate | >= 0 ns | 0.115 | n/a | n/a | routed logic | flow | met |
| flow_hold | routed logic: worst hold slack at the slow and fast corners, 5% derate | >= 0 ns | 0.14 | n/a | n/a | routed logic | flow | met |
| flow_violations | routed logic: routing DRC, antenna and unrouted-net violations | <= 0 | 0 | n/a | n/a | routed logic | flow | met |
| pd_current_fast (stretch) | power-down current at the fast corner, 1.98 V and 105 C | <= 40 uA | n/a | n/a | 20.56 | schematic, cmp2 and resamp extracted | chain | stretch, met |
| sndr_tt (stretch) | SNDR on the model at typical | >= 58 dB | 55.83 | n/a | n/a | model, parameters from schematic, cmp2 and resamp extracted | model | stretch, missed |
| sampler_settling (own) | sampler error 25 ns after the track edge through 200 ohm into one side of the stage-1 array | <= 0.5 LSB | 0.0001855 | 0.0004329 | 0.00606 | schematic | bootsw | met |
| sampler_distortion (own) | distortion of 32 held samples of a -1 dBFS 4.6875 MHz tone, an estimate on a capacitor load | <= -70 dB | -79.87 | -78.74 | -78 | schematic | bootsw | met |
| sampler_stress (own) | vdd less the worst gate-source or gate-drain voltage in the sampler | >= 0 V | -0.1083 | -0.111 | -0.1093 | schematic | bootsw | open, missed |
| stage1_alpha (own) | Ctot1/(Ctot1+Cp1), so that the DAC span holds the full scale (review case R4) | >= 0.9 | 0.9393 | 0.9448 | 0.9288 | schematic, resamp extracted | cdac1 | met |
| vcm_switch (own) | vcm switch resistance at its operating point (review case R5) | <= 1000 ohm | 177.8 | 217.8 | 186.5 | schematic, resamp extracted | cdac1 | met |
| stage1_step_settling (own) | error of the 8-unit step 2.5 ns after the decision | <= 4 LSB | 0.1606 | 1.363 | 0.1809 | schematic, resamp extracted | cdac1 | met |
| stage1_msb_settling (own) | error of the 16-unit step 2.5 ns after the decision | <= 4 LSB | 0.1531 | 1.122 | 0.717 | schematic, resamp extracted | cdac1 | met |
| stage1_last_settling (own) | error of the last stage-1 step 2.5 ns after the decision (review case R3) | <= 0.25 LSB | 0.04591 | 0.1003 | 0.0943 | schematic, resamp extracted | cdac1 | met |
| cmp1_decision (own) | cmp1 decision time for a 1 mV input | <= 2 ns | 0.8368 | 1.257 | 0.6456 | schematic | cmp1 | met |
| cmp2_decision (own) | cmp2 decision time for a 1 mV input at 1.1 and 1.6 V common mode | <= 2 ns | 1.383 | 1.893 | 1.128 | extracted | cmp2 | met |
| amplify_time (own) | from amp rising to the detector stopping the integration | <= 10 ns | 6.504 | 8.012 | 5.95 | schematic, cmp2 and resamp extracted | resamp | met |
| dither_step (own) | dither state 3 moves the stage-2 thresholds by 3/4 code after smp2 opens (review case S3) | 0.7 to 0.8 codes | 0.7552 | 0.7655 | 0.7509 | schematic, cmp2 extracted | cdac2 | met |
| dither_still (own) | no dither charge reaches the top plates while smp2 is closed (review case S3) | <= 0.1 mV | 4.56e-05 | 7.27e-05 | 1.2e-05 | schematic, cmp2 extracted | cdac2 | met |
| stage2_readback (own) | stage-2 code read back from the driver latches against the held residue, decisions in c12 to c2 (review cases S1 and S4) | 0 to 0 codes | 0 | 0 | 0 | schematic, cmp2 extracted | cdac2 | met |
| cmp2_offset (own) | stage-2 comparator offset at the stage-1 input (over the typical residue gain, 8.93), the worse of 1.1 and 1.6 V common mode: mean and 3 sigma of a fixed-seed mismatch run at typical (review case C7) | -1 to 1 mV, mean +-3 sigma of 30 samples | -1.109 to 1.277 | n/a | n/a | schematic, cmp2 extracted | cmp2ofs | open, missed |
| resamp_offset (own) | residue amplifier input offset before trim: mean and 3 sigma of a fixed-seed mismatch run at typical (review case C7) | -5 to 5 mV, mean +-3 sigma of 30 samples | -3.34 to 4.213 | n/a | n/a | schematic, cmp2 and resamp extracted | resampofs | met |
| stage2_range (own) | residue that stage 2 holds at 25 % more than this corner's gain, less half a stage-1 step and the RSS of the offset and settling bounds, at the amplifier input (review case C7) | >= 0 mV | 1.812 | 4.432 | 0.287 | schematic, cmp2 and resamp extracted | chain | met |
| logic_pd (own) | routed logic in power-down with clocks running (the AND input on clk_bit and the clk_samp flip-flops), OpenSTA with the routed parasitics on a replayed trace | <= 1 uA | 0.785 | n/a | n/a | schematic | logic | met |
| logic_power (own) | routed logic in normal conversion at 10 MS/s, OpenSTA with the routed parasitics on a replayed trace | <= 500 uW | 411.3 | n/a | n/a | schematic | logic | met |
| weight_error (own) | wake-up weight read with the model's noise, less the true stage-1 step of this draw in stage-2 codes (review case C15) | -0.25 to 0.25 codes, each of 20 samples | -0.2619 to 0.2768 | -0.2752 to 0.325 | -0.2867 to 0.1919 | model, parameters from schematic, cmp2 and resamp extracted | model | open, missed |
| cmp2_decision (cmp2 drawn) | decision time of the drawn comparator for a 1 mV input at 1.1 and 1.6 V common mode | <= 2 ns | 1.398 | 1.922 | 1.139 | extracted | cmp2 | met |
| amplify_time_drawn (resamp drawn) | from amp rising to the detector stopping the integration, into 1.3 pF a side | <= 10 ns | 6.532 | 7.802 | 5.983 | extracted | resampamp | met |
| gain_drawn (resamp drawn) | small-signal gain of the drawn amplifier into 1.3 pF a side | 4 to 16 | 9.783 | 11.05 | 9.55 | extracted | resampamp | met |

Verdicts of the run: bampipe FAIL, cmp2 PASS, resamp PASS.

Rows on the pending list of the run, with its reasons:

- sampler_stress: pgate 0.11 V below vss at turn-on at every corner; eight recorded attempts in the design notes, best -0.035 V at tt
- cmp2_offset: -1.11 to +1.28 mV at the stage-1 input (extracted cmp2, residue gain 8.93, 30 samples at tt) against +-1 mV; four recorded sizings in the design notes
- weight_error: model, 20 draws at each corner: -0.26 to +0.28 codes at tt (2 outside +-0.25), -0.28 to +0.33 at slow (2), -0.29 to +0.19 at fast (1): four dither states leave up to a quarter code of quantisation in W and the readings add 0.08 to 0.13 code rms of noise (review case C15); tried: nothing on the model, since more readings or dither states are a change to the control logic (design notes, Model)

Open items of the project's own on that list:

- ci_cpu: .ci/run on a clean clone of 9e2a8cf took 4931 s of wall time and 506 CPU-minutes on 8 cores against 30 minutes and 150 CPU-minutes aimed at (on a 2-core machine it would exceed CI's 120-minute limit): the chain's six decks (208 CPU-minutes in a development run), the sine halves (started 18 minutes in, the last to end), the resamp bench and three mismatch rows of 30 samples dominate
- crossed_bootsw: at ff with high passives the sampler's distortion reads -69.5 dB against -70 dB, and at ss, 105 C its gate stress margin -0.18 V (make crossed)
- crossed_cmp2: at 1.62 V and 105 C (ss and ff) the drawn cmp2 gives no decision for 1 mV at 1.6 V common mode, a point above the stage-2 common mode at that supply (make crossed)
- model_cpu: one model run takes 53 CPU-seconds alone at tt and 65 to 75 under signoff's draws, against about 40 aimed at: the amplifier deck 24.7 s (10.9 s of netlist expansion), cdac1 6.6, the new stage-1 deck 3.3, the comparators 3.8 and Icarus 11.4 on 12,500 conversions; the amplifier deck keeps its five levels because its first cycle reads 2 to 3 % low (design notes, Model)
- amp_tail: the amplifier's input pair leaves its tail floating while amp is low, so its gate capacitance on the stage-1 top plates follows the input's magnitude: the stage-1 step is 1.2 % short at zero input and 0.25 % at 0.8 V (tt), which the model now carries; its SNDR reads 55.8 dB at tt against the 58 dB stretch target (sndr_tt) and 54.6 dB in the worst draw at slow; holding the tail while amp is low is a change to resamp (design notes, Model)
- cmp2_power: the drawn cmp2 takes 75.7 uW at tt (extracted) against the 60 uW that the plan allots to both comparators

The drawn cells in their own configurations:

| cell | area | wiring | DRC | LVS | planted layout fault |
|---|---|---|---|---|---|
| cmp2 | 1989 um2 | 186.5 fF | pass, no violation | pass, 40 devices and 8 ports match | caught |
| resamp | 8238 um2 | 499.2 fF | pass, no violation | pass, 40 devices and 9 ports match | none listed |

<!-- end of the generated results table -->

In that run the ctrl bench stopped before its checks (rows ctrl_bench and ctrl_reset read error),
because the ideal converter that it hands the model lacked the model's new stage-1 scale. Commit
e91cd11 adds it; `signoff sim signoff/bampipe.toml ctrl --corner tt` on that commit reads 0 failed
checks in 9 cases and 0 unknown outputs after reset. The rows logic_pd and logic_power are the routed
logic, not a schematic, whatever their netlist column says.

## Plots

### Spectrum on transistors

![32-point spectrum of the sine bench](spectrum_sine.png)

The whole converter on transistors at tt (drawn cells extracted) converts 32 coherent samples of a
-1 dBFS, 4.6875 MHz sine after its wake-up, with no device noise. The record is joined from two
16-sample halves, each after its own wake-up, as the sine bench joins it. The title's SNDR counts the
Nyquist bin once, as Parseval's relation requires, so it reads slightly above the sine bench's own
figure for the same codes (row function_tt). Plot made by `python3 doc/plots.py sine RUN` from the
sine bench's logs of the run named in its title, the same run as the table.

### Model: transfer, linearity and spectrum

The real-number model runs the real control logic, with its parameters taken from block decks of the
same corner (schematic cells, amplifier and cmp2 extracted) and its noise an estimate from .noise at
frozen bias points, applied as seeded random numbers. Both plots show the nominal draw at tt (no
mismatch), and each names its run in its title, the same run as the table.

![code density of the model](linearity.png)

A ramp 2 % past both ends of the span, eight samples a nominal LSB, after the wake-up with noise on.
DNL and INL are taken from the end-point line of codes 1 to 1022, the two end codes being open. The
DNL sits near +0.38 and -0.12 LSB because the combination rounds (D2 - 63.5)*32/W to whole codes, so
with W near 69 an output code holds either two or three stage-2 codes, and eight samples a code
resolve the DNL in steps of 1/8 LSB. The INL bows by about 1 LSB either way because the stage-1 step
follows the input's magnitude (the amplifier's input pair on the top plates, design notes, Model). Plot made by `python3 doc/plots.py linearity RUN` from the model
bench's density.txt at tt.

![spectrum of the model](spectrum_model.png)

4096 coherent samples of a -1 dBFS sine at 4.69 MHz (1921 cycles), noise on. Plot made by
`python3 doc/plots.py spectrum RUN` from the model bench's sine_codes.txt at tt.

### Layout

![resamp layout](resamp_layout.png)

The residue amplifier with its common-mode detector and bias, 8238 um2. The input pair has ten
segments a side in ABBA order with dummies, the detector's replica is split about it, and the two
sense capacitors sit side by side. Picture made by layout/snapshot.py (`make layout-png`) from the GDS
that layout/resamp.tcl writes.

![cmp2 layout](cmp2_layout.png)

The stage-2 comparator, 1989 um2. The input pair is placed D A B B A D, the latch, precharge and
output halves are mirrored about one axis, and the ck and ckb tracks are balanced about it. Picture
made by layout/snapshot.py (`make layout-png`) from the GDS that layout/cmp2.tcl writes.
