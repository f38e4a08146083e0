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

A comparator whose input lies within a fraction of a millivolt of its threshold may still be
regenerating when clk_bit falls, most of all at the slow corner. The driver latch of such a bit then
sets D on its own once the pointer has moved on, so the array always holds what the logic reads
back, and the code stays within one stage-2 code of what an in-time decision would give. The chain
bench converts 13 inputs 0.05 mV apart across the stage-1 MSB threshold at every corner (row
threshold), and the cdac1 and cdac2 benches give one bit no decision (rows stage1_undecided and
stage2_undecided).

## Wake-up and power-down

pd is taken in on clk_samp by two flip-flops. When it is released the logic holds the samplers off and
shorts the stage-1 top plates to vcm, which gives a mid-scale input. It lets the bias settle for one
conversion and then forces the stage-1 codes 15 and 16 once each at the four dither states (0, 1/4,
1/2 and 3/4 of a stage-2 code), eight conversions in all. W is the mean of the four differences
D2(15) - D2(16), in steps of 1/8 code. A W outside 44 to 88 is clamped and raises calerr. dvalid stays
low until the first valid code. In the CI run of commit 0119adf the first valid code came out in the
13th conversion after release at every corner (limit 16), and the chain read W = 66.75 at tt, 62.5 at
slow and 69.25 at fast, with calerr low.

When pd is asserted the logic finishes the conversion in progress and parks every analog block: the
amplifier off, the comparators disabled, the samplers off and both CDACs at vcm. A flip-flop on the
falling edge of clk_samp, which falls together with clk_bit, then drops the enable of the AND gate that
clocks the analog cells. Both clocks may keep running in power-down. rst_n is asynchronous and puts
every output and the clock enable into the power-down state. From the first reset on, every driver
latch, the dither drivers' included, is held cleared in power-down, so the macro may wait in
power-down for its first frame: after a 20 ns ramp of the supply and references from 0 V, or with
the dither latches started set, it draws 1.75 uA at tt and 25.0 uA at fast (rows pd_powerup and
pd_powerup_fast, transistors and routed logic, CI run of commit 0119adf).

## Results

Every figure of the table below comes from one sign-off run of the three configurations: the
converter, the drawn residue amplifier and the drawn stage-2 comparator. The residue amplifier (with its detector and bias)
and the stage-2 comparator are drawn in Magic and enter every bench that uses them as extracted
netlists. Every other block is its schematic with estimated wire loads. Rows marked (own) are the
project's block budgets and the cases of its design reviews, and rows marked (stretch) are printed
without gating anything. Open items that no row shows, such as a share of power not yet counted,
are listed under the table.

<!-- results table: generated by doc/datasheet_table.py, edits by hand are lost -->

This table is generated by doc/datasheet_table.py from the run of commit 0119adf (`bash .ci/run`),
which ran `signoff run` on each configuration. It reads each configuration's values and report from
build/signoff in that run, and the limits from the run's own configurations. Corners: tt (tt, 1.8 V,
27 C); slow (ss, 1.62 V, -40 C, high R and C); fast (ff, 1.98 V, 105 C, low R and C).

A corner reads n/a where the row is not judged there, and no value where it is judged but the run
printed nothing. A sampled row gives the lowest and highest value that it is judged by. The netlists
column tells whether each figure comes from the model, the schematic or an extracted layout.

| row | what it measures | limit | tt | slow | fast | netlists | bench | result |
|---|---|---|---|---|---|---|---|---|
| wakeup | wake-up: sample periods from power-down release until the first code within 2 LSB of its settled value is out | <= 16 conversions | 13 | 13 | 13 | schematic, cmp2 and resamp extracted | chain | met |
| frame | frame conversion after this corner's wake-up: 8 conversions of a full-scale ramp, largest error from the end-point line | <= 2 LSB | 1 | 1.714 | 1.429 | schematic, cmp2 and resamp extracted | chain | met |
| residue_gain | residue amplifier gain, deviation from the typical corner's gain | -25 to 25 % | -0.001 | 4.774 | -1.501 | schematic, cmp2 and resamp extracted | resamp | met |
| residue_nonlin | residue amplifier nonlinearity over the residue range, in percent of stage-2 full scale | <= 1 % | 0.4347 | 0.6466 | 0.1617 | schematic, cmp2 and resamp extracted | resamp | met |
| cmp1_offset | stage-1 comparator offset before trim: mean and 3 sigma of a fixed-seed mismatch run at typical | -8 to 8 mV, mean +-3 sigma of 30 samples | -6.899 to 7.663 | n/a | n/a | schematic | cmpofs | met |
| sndr | SNDR on the model, -1 dBFS near Nyquist, 4096 samples; noise estimated from .noise at frozen bias points | >= 55 dB | 55.92 | 55.73 | 55.91 | model, parameters from schematic, cmp2 and resamp extracted | model | met |
| dnl | DNL on the model after the wake-up weight, each of 20 mismatch draws | -0.8 to 0.8 LSB, each of 20 samples | 0.4062 to 0.8198 | -0.5055 to 0.9449 | 0.2951 to 0.5475 | model, parameters from schematic, cmp2 and resamp extracted | model | open, missed |
| power | power at 10 MS/s: transistors plus the routed logic | <= 1000 uW | 774.2 | n/a | n/a | schematic, cmp2 and resamp extracted | chain | met |
| pd_current | power-down current, clocks running: transistors plus the routed logic | <= 5 uA | 1.295 | n/a | n/a | schematic, cmp2 and resamp extracted | chain | met |
| function_tt | whole circuit on transistors at typical: 32 coherent conversions of a -1 dBFS sine near Nyquist, noise-free | >= 55 dB | 58.14 | n/a | n/a | schematic, cmp2 and resamp extracted | sine | met |
| function | whole circuit on transistors at every corner: code span of the 8-point full-scale ramp against the ideal span | 80 to 120 % | 94.34 | 93.46 | 95.12 | schematic, cmp2 and resamp extracted | chain | met |
| model_agree | model with its noise off against the transistor ramp codes of the same corner, largest difference | <= 1 LSB | 1 | 1 | 1 | model against schematic, cmp2 and resamp extracted | chain | met |
| ctrl_bench | self-checking bench of the conversion control around the model: failed checks | <= 0 | 0 | n/a | n/a | RTL in Icarus | ctrl | met |
| ctrl_reset | reset test in Icarus: outputs unknown after reset | <= 0 | 0 | n/a | n/a | RTL in Icarus | ctrl | met |
| flow_setup | routed logic: worst setup slack at the slow and fast corners, 5% derate | >= 0 ns | 0.158 | n/a | n/a | routed logic | flow | met |
| flow_hold | routed logic: worst hold slack at the slow and fast corners, 5% derate | >= 0 ns | 0.148 | n/a | n/a | routed logic | flow | met |
| flow_violations | routed logic: routing DRC, antenna and unrouted-net violations | <= 0 | 0 | n/a | n/a | routed logic | flow | met |
| pd_current_fast (stretch) | power-down current at the fast corner, 1.98 V and 105 C | <= 40 uA | n/a | n/a | 22.09 | schematic, cmp2 and resamp extracted | chain | stretch, met |
| sndr_tt (stretch) | SNDR on the model at typical | >= 58 dB | 55.92 | n/a | n/a | model, parameters from schematic, cmp2 and resamp extracted | model | stretch, missed |
| sampler_settling (own) | sampler error 25 ns after the track edge through 200 ohm into one side of the stage-1 array | <= 0.5 LSB | 0.0001855 | 0.0004329 | 0.00606 | schematic | bootsw | met |
| sampler_distortion (own) | distortion of 32 held samples of a -1 dBFS 4.6875 MHz tone, an estimate on a capacitor load | <= -70 dB | -79.87 | -78.74 | -78 | schematic | bootsw | met |
| sampler_stress (own) | vdd less the worst gate-source or gate-drain voltage in the sampler | >= 0 V | -0.1083 | -0.111 | -0.1093 | schematic | bootsw | open, missed |
| stage1_alpha (own) | Ctot1/(Ctot1+Cp1), so that the DAC span holds the full scale (review case R4) | >= 0.9 | 0.9393 | 0.9447 | 0.9288 | schematic, resamp extracted | cdac1 | met |
| vcm_switch (own) | vcm switch resistance at its operating point (review case R5) | <= 1000 ohm | 177.8 | 218.2 | 186.4 | schematic, resamp extracted | cdac1 | met |
| stage1_step_settling (own) | error of the 8-unit step 2.5 ns after the decision | <= 4 LSB | 0.1981 | 1.503 | 0.1933 | schematic, resamp extracted | cdac1 | met |
| stage1_msb_settling (own) | error of the 16-unit step 2.5 ns after the decision | <= 4 LSB | 0.1566 | 1.306 | 0.7231 | schematic, resamp extracted | cdac1 | met |
| stage1_last_settling (own) | error of the last stage-1 step 2.5 ns after the decision (review case R3) | <= 0.25 LSB | 0.04352 | 0.09727 | 0.0877 | schematic, resamp extracted | cdac1 | met |
| cmp1_decision (own) | cmp1 decision time for a 1 mV input | <= 2 ns | 0.8368 | 1.257 | 0.6456 | schematic | cmp1 | met |
| cmp2_decision (own) | cmp2 decision time for a 1 mV input at 1.1 and 1.6 V common mode | <= 2 ns | 1.383 | 1.893 | 1.128 | extracted | cmp2 | met |
| amplify_time (own) | from amp rising to the detector stopping the integration | <= 10 ns | 6.504 | 8.013 | 5.946 | schematic, cmp2 and resamp extracted | resamp | met |
| dither_step (own) | dither state 3 moves the stage-2 thresholds by 3/4 code after smp2 opens (review case S3) | 0.7 to 0.8 codes | 0.7549 | 0.7657 | 0.7508 | schematic, cmp2 extracted | cdac2 | met |
| dither_still (own) | no dither charge reaches the top plates while smp2 is closed (review case S3) | <= 0.1 mV | 1.35e-05 | 0.0005347 | 1.353e-05 | schematic, cmp2 extracted | cdac2 | met |
| stage2_readback (own) | stage-2 code read back from the driver latches against the held residue, decisions in c12 to c2 (review cases S1 and S4) | 0 to 0 codes | 0 | 0 | 0 | schematic, cmp2 extracted | cdac2 | met |
| cmp2_offset (own) | stage-2 comparator offset at the stage-1 input (over the typical residue gain, 8.93), the worse of 1.1 and 1.6 V common mode: mean and 3 sigma of a fixed-seed mismatch run at typical (review case C7) | -1 to 1 mV, mean +-3 sigma of 30 samples | -1.109 to 1.278 | n/a | n/a | schematic, cmp2 extracted | cmp2ofs | open, missed |
| resamp_offset (own) | residue amplifier input offset before trim: mean and 3 sigma of a fixed-seed mismatch run at typical (review case C7) | -5 to 5 mV, mean +-3 sigma of 30 samples | -3.806 to 4.735 | n/a | n/a | schematic, cmp2 and resamp extracted | resampofs | met |
| stage2_range (own) | residue that stage 2 holds at 25 % more than this corner's gain, less half a stage-1 step and the RSS of the offset and settling bounds, at the amplifier input (review case C7) | >= 0 mV | 1.812 | 4.432 | 0.421 | schematic, cmp2 and resamp extracted | chain | met |
| threshold (own) | 13 inputs 0.05 mV apart from -0.3 to +0.3 mV across the stage-1 MSB threshold after this corner's wake-up: largest distance of a code from their median | <= 2 LSB | 1 | 1 | 1 | schematic, cmp2 and resamp extracted | chain | met |
| stage1_undecided (own) | cdac1 bit 2 given no decision: largest distance of its bottom plates from the references that its read-back names, at the end of the conversion (a bit left at vcm reads 0.45 V) | <= 0.05 V | 1e-06 | 2e-06 | 2e-06 | schematic, resamp extracted | cdac1 | met |
| stage2_undecided (own) | cdac2 bit 3 given no decision: largest distance of its bottom plates from the references that its read-back names, at the stage-2 read (a bit left at vcm reads 0.45 V) | <= 0.05 V | 5e-06 | 3.52e-05 | 7.8e-06 | schematic, cmp2 extracted | cdac2 | met |
| pd_powerup (own) | power-down current before the first release, clocks running, transistors plus the routed logic: the worse of a 20 ns supply and reference ramp from 0 V with no initial condition and the dither drivers' latch pairs started set | <= 5 uA | 1.753 | n/a | n/a | schematic, cmp2 and resamp extracted | powerup | met |
| logic_pd (own) | routed logic in power-down with clocks running (the AND input on clk_bit and the clk_samp flip-flops), OpenSTA with the routed parasitics on a replayed trace | <= 1 uA | 0.7849 | n/a | n/a | schematic | logic | met |
| logic_power (own) | routed logic in normal conversion at 10 MS/s, OpenSTA with the routed parasitics on a replayed trace | <= 500 uW | 415.3 | n/a | n/a | schematic | logic | met |
| weight_error (own) | wake-up weight read with the model's noise, less the true stage-1 step of this draw in stage-2 codes (review case C15) | -0.25 to 0.25 codes, each of 20 samples | -0.3405 to 0.3591 | -0.2866 to 0.1757 | -0.3956 to 0.5413 | model, parameters from schematic, cmp2 and resamp extracted | model | open, missed |
| dnl_resolution (own) | largest difference at any code between the DNL of the model's two ramp passes, half a ramp step apart, each at 256 samples an LSB (review case D3) | <= 0.03 LSB, each of 20 samples | 0.0039 to 0.0078 | 0.0039 to 0.0078 | 0.0039 to 0.0078 | model, parameters from schematic, cmp2 and resamp extracted | model | met |
| pd_powerup_fast (stretch) | power-down current before the first release at the fast corner, as pd_powerup | <= 40 uA | n/a | n/a | 24.96 | schematic, cmp2 and resamp extracted | powerup | stretch, met |
| cmp2_decision (cmp2 drawn) | decision time of the drawn comparator for a 1 mV input at 1.1 and 1.6 V common mode | <= 2 ns | 1.398 | 1.922 | 1.139 | extracted | cmp2 | met |
| amplify_time_drawn (resamp drawn) | from amp rising to the detector stopping the integration, into 1.3 pF a side | <= 10 ns | 6.532 | 7.802 | 5.983 | extracted | resampamp | met |
| gain_drawn (resamp drawn) | small-signal gain of the drawn amplifier into 1.3 pF a side | 4 to 16 | 9.783 | 11.05 | 9.55 | extracted | resampamp | met |

Verdicts of the run: bampipe OPEN, cmp2 PASS, resamp PASS.

Rows on the pending list of the run, with its reasons:

- dnl: model, 20 draws at each corner, read to 1/512 LSB with cdac2's bits from their own runs: +0.41 to +0.82 LSB at tt (draw 12 at 0.820), -0.51 to +0.94 at slow (draw 19 at 0.945), +0.30 to +0.55 at fast in the clean-clone run of d84139b. Draw 19 at slow read +0.36 LSB on the cells of 00f03f3: its amplifier gain is 11.40 against 9.28 nominal, and its wake-up read W 77.25 against a true 77.49, where those cells read 78.00 against 77.71, a reading noise of a quarter code or two that the row weight_error also shows. An output LSB is 2.2 stage-2 codes, so an inner code is 2 or 3 of them wide (about -0.07 or +0.39 LSB) and a code at a stage-1 boundary gathers codes of both segments, up to 4 of them (+0.85 LSB), as the offsets move the cut: in draw 12 at tt the ten widest codes are boundary codes at +0.79 to +0.82 LSB with a weight error of -0.29 codes, and in draw 19 at slow at +0.89 to +0.94 LSB. Attempt (1): a dither in normal conversions, subtracted in the combination, met the row on the model (+0.58 LSB at worst in 60 draws) but in the chain at slow one DC code came out 7 LSB low and first_valid read 19, so it was taken back (design notes, Model; stage2_threshold)
- sampler_stress: pgate 0.11 V below vss at turn-on at every corner; eight recorded attempts in the design notes, best -0.035 V at tt
- cmp2_offset: -1.11 to +1.28 mV at the stage-1 input (extracted cmp2, residue gain 8.93, 30 samples at tt) against +-1 mV; four recorded sizings in the design notes
- weight_error: model, 20 draws at each corner with cdac2's bits from their own runs: -0.34 to +0.36 codes at tt (6 outside +-0.25), -0.29 to +0.18 at slow (1), -0.40 to +0.54 at fast (6) in the clean-clone run of d84139b; four dither states leave up to a quarter code of quantisation in W, the readings add 0.08 to 0.13 code rms of noise (review case C15) and cdac2's mismatch at the two read codes adds its own part; by analysis the row needs about twice the eight readings that the wake-up fits before its first valid code at conversion 13 of 16, or eight dither states, which are changes to the control logic and cdac2 (design notes, Model)

Open items of the project's own on that list:

- ci_cpu: .ci/run on a clean clone of 8fe499f pinned to six cores took 6545 s of wall time and 459 CPU-minutes (eb19dc5: 7147 s and 404), against 200 CPU-minutes and 45 minutes on 8 cores; that run's model read its ramp at 512 samples an LSB (21 CPU-s of Verilator a run), this tree reads 256 (about 10), about 12 CPU-minutes less over 66 runs. By analysis the chain's three decks, the sine and the model's 66 runs alone need about 200 CPU-minutes at this machine's speed, with netlist expansion growing as the square of a deck's device count (design notes, CI cost), so the target is out of reach with every row, corner, sample count and fault kept; no 2-core run was made this round (about 230 minutes at 459 CPU-minutes). Attempts (design notes, CI cost, and Review of the first cut): (1) the chain as two decks side by side and the sine as two halves, with device bypass; (2) configurations one after another on nproc cores, one chain deck a corner, resamp on KLU, cmpofs at 25 ps, the model's decks in series, a padded floorplan for the flow; (3) tried and taken back: one sine deck, resamp at 0.5 and 0.25 ns, cmp2ofs at 40 ps, resampofs on KLU, the amplifier deck on KLU with bypass; (4) the model on Verilator
- crossed_bootsw: at ff with high passives the sampler's distortion reads -69.5 dB against -70 dB, and at ss, 105 C its gate stress margin -0.18 V (make crossed)
- crossed_cmp2: at 1.62 V and 105 C (ss and ff) the drawn cmp2 gives no decision for 1 mV at 1.6 V common mode, a point above the stage-2 common mode at that supply (make crossed)
- model_cpu: one model run takes about 63 CPU-seconds alone at tt, against about 40 aimed at: the amplifier deck 32.4 s, cdac1's deck 7.7 s, Verilator about 10 s for a ramp of 535,000 conversions (two passes of 256 samples an LSB for the dnl_resolution row; 4.6 s measured at 128, 21 s at 512); 58 s was measured for three runs at 128 on one core. Attempts (design notes, Model and CI cost): (1) Verilator in place of Icarus's 11 to 24 s for the short ramp, kept with the mended testbench reset; (2) KLU with device bypass on the amplifier deck, 18 % less for that deck but its held outputs moved up to 0.4 %; (3) KLU alone and signoff's start-up file, no saving. The amplifier deck's netlist expansion grows faster than its device count (design notes, CI cost); not tried yet: the Verilator build's C++ optimisation
- amp_tail: review case D1: the amplifier's input pair leaves its tail floating while amp is low, so its gate capacitance on the stage-1 top plates follows the input's magnitude: the stage-1 step is 1.2 % short at zero input and 0.25 % at 0.8 V (tt), which the model now carries; its SNDR reads 55.8 dB at tt against the 58 dB stretch target (sndr_tt) and 54.6 dB in the worst draw at slow; holding the tail while amp is low is a change to resamp (design notes, Model)
- cmp2_power: the drawn cmp2 takes 75.7 uW at tt (extracted) against the 60 uW that the plan allots to both comparators
- review_d2: the vcm booster releases its bottom plate with its gate charge, so 2.2 to 2.4 V stand across 1.8 V devices each conversion; not repaired yet and no stress row on the cdac decks (review case D2)
- review_d5: the model's W sits 3 to 7 % above the chain's; cause not found yet (review case D5)
- review_d7: the routed logic takes 411 uW at tt on a DC trace, 56 % of the macro's power; its clocking is not redesigned yet (review case D7)
- review_d9: cmp2's decks judge 1.1 and 1.6 V common mode, not the stage-2 common mode that the amplifier gives at each corner (review case D9)
- review_d10: pd during the wake-up, a one-period pd pulse and a release before the clock stops are not ctrl cases yet, and the chain's logic delay is a typed constant (review case D10)
- stage2_threshold: a stage-2 decision that has not regenerated when clk falls now takes D together with its read-back (own row stage2_undecided, a decision withheld in the cdac2 deck), which leaves the code within one stage-2 code of its neighbours, and the chain's ramp at slow holds one decision that sets its latch 0.2 ns before clk falls; no bench sweeps the stage-2 residue finely across a threshold at slow, since the window there is tens of microvolts at cmp2's input and no threshold's place is known to that precision (design notes, Stage-1 CDAC)

The drawn cells in their own configurations:

| cell | area | wiring | DRC | LVS | planted layout fault |
|---|---|---|---|---|---|
| cmp2 | 1989 um2 | 186.5 fF | pass, no violation | pass, 40 devices and 8 ports match | caught |
| resamp | 8238 um2 | 499.2 fF | pass, no violation | pass, 40 devices and 9 ports match | none listed |

<!-- end of the generated results table -->

The rows logic_pd and logic_power are the routed logic, not a schematic, whatever their netlist
column says. The chain's frame ramp takes its eight conversions at -0.8 + 1.6k/7 V (k = 0 to 7), and
its power-down current is averaged over four periods after its conversions; pd_powerup averages two
periods after the first reset.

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

A noise-free ramp 2 % past both ends of the span after the wake-up, in two passes of 256 samples a
nominal LSB half a ramp step apart. DNL and INL are taken from the end-point line of codes 1 to
1022, the two end codes being open. The combination rounds (D2 - 63.5)*32/W to whole codes, so with W
near 69 an output code holds either two or three stage-2 codes and most codes sit near +0.38 or
-0.08 LSB. A code at a stage-1 boundary gathers stage-2 codes of both segments and reads up to
+0.60 LSB. The INL bows by about 1 LSB either way because the stage-1 step follows the input's
magnitude (the amplifier's input pair on the top plates, design notes, Model). Plot made by
`python3 doc/plots.py linearity RUN` from the model bench's density.txt at tt.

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
