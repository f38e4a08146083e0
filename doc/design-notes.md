# Design notes

Each design failure met while building Bampipe, with its cause and the fix that was kept. A figure that
describes a failure comes from the development run of the cell version before its fix, which was not
committed. Entries of the first cut give figures from the `signoff sim` runs of the block decks on
commit 5631710 (schematic). Entries of the review of the first cut say which run and netlist each
figure comes from; "extracted" means the drawn amplifier and cmp2 in place.

## Whole converter and benches

- **The transient never left t = 0.** ngspice's d_cosim with Icarus hangs as soon as an output port
  wider than 32 bits changes. The control wrapper had one 37-bit output vector. We split it into a 25-bit
  port for the analog controls and a 12-bit port for the output word; the order of the nodes is kept.
- **Every XSPICE bridge input must not see a threshold band.** An adc_bridge with in_low below in_high
  gives an unknown level for the time an edge spends between them, and Verilog counts 0 to x and x to 1
  as two rising edges. Both thresholds are set to vdd/2.
- **The first chain runs took 1.5 s of CPU a nanosecond.** The .tran step was 20 ps, which ngspice also
  takes as the maximum step. With a 0.5 ns step and KLU the same stretch took a quarter of the time.
- **CI took about 50 minutes on 8 cores**, with the sine bench as the long pole: 32 conversions after
  the wake-up are 4.9 us of transient. Sixteen samples of the 4.6875 MHz tone take 7.5 cycles, so the
  second half of the record is the first half of the inverted sine. The bench now runs two 16-sample
  halves in parallel, each after its own wake-up, and joins them into the 32-sample record. It gives the
  same 32 codes and 58.26 dB as the single run; the CI run of commit f02b19c took 39 minutes, with the
  three chain corners as the long pole.
- **A checkout under a path with capitals ran the converter with no logic.** ngspice lowercases the
  d_cosim model's file argument, so Icarus found no model, the bridge counts read 0, and the chain
  ran 40 minutes before it failed with no code. benches/chain.py now stops at once when the model's
  path is not all lowercase.
- **Kit buffers wired with the output in the VGND slot.** The pin order of sky130_fd_sc_hd__buf_2 is
  A VGND VNB VPB VPWR X. The first block benches put the output second, so the logic inputs sat near
  0.5 V and the stimulus supply drew tens of mA. Every bench now uses the kit's order.
- **A long default step ended on a 100 ps logic edge** and stopped the resamp bench with "timestep too
  small". Its decks bound the maximum step to 100 ps.
- **The chain's model and logic shares.** The chain now runs the model's block decks of its own corner
  beside its two long decks and prints the model's ramp codes (noise off) and model_diff_lsb. It also
  replays each deck's record of the logic's inputs on the routed netlist in Icarus and adds OpenSTA's
  power with the routed SPEF: the active window of the wake-up deck to power_uw and the idle window of
  the ramp deck to pd_ua. Both parts are printed apart (power_transistors_uw, power_logic_uw,
  pd_transistors_ua, pd_logic_ua).
- **Three slips found while wiring them in**, each fixed with a test. A nominal run has an empty
  SIGNOFF_SEED, which the chain read as a number and failed on after its decks had run. The ramp deck
  ended 1 ns after its idle window, before the next clk_samp edge, so the wrapper's record stopped
  inside the window and the replay refused it; the deck now runs to the clk_samp edge of c3. With dout
  moved to c6 the sine halves ended 0.6 ns before their last code; they now run 1 ns past it.
- **The ctrl bench stopped in the CI run of 0a467ea.** The model had gained a stage-1 scale (its
  parameters stage1_held_k and stage1_scale_k), and the ctrl bench's ideal converter did not carry
  them, so the model stopped at time zero and ctrl_bench, ctrl_reset and the clamp-swap fault had
  nothing to judge. The ideal converter now has a scale of 1 at every held input, and a test checks
  that its parameter file holds every name the model reads (commit e91cd11; `signoff sim` of the
  ctrl bench at tt: 0 failed checks in 9 cases, 0 unknown outputs).

## Sampler (bootsw)

- **The bottom plate of the booster dipped 0.35 V below vss at turn-on**, stressing the gate pull-down
  (gate-source 2.14 V). An NMOS from the input to the bottom plate shorted the input to vss at the
  sampling edge (THD -52 dB). We now release the bottom pull-down two gate delays late, so the bottom
  plate stays grounded while the gate charges. The dip is 0.03 to 0.1 V; the worst gate-source still
  exceeds vdd by about 0.1 V for a few hundred ps at turn-on, which is open.
- **Gate stress at turn-on (row sampler_stress, open).** The worst pair is now phase_on to pgate:
  pgate is pulled 0.11 V below vss as the switch turns on (-0.108, -0.111 and -0.109 V of margin at
  tt, slow and fast, bootsw deck on the 6.6 um array). Several booster devices sit at exactly vdd
  across their gates when idle, so any edge kick of 10 to 100 mV reads as overstress. Eight attempts
  at tt, margin and THD each: a weaker pgate pull-down (-0.090 V, -75.4 dB); NAND pull-downs at
  l = 0.6 for a slower turn-on (-0.035 V, -74.0 dB); that with the top-gate PMOS at w = 2 (-0.123 V,
  -92.4 dB); 20 fF of MIM from pgate to boot_bottom (-0.050 V, -80.2 dB); that with a 12 um bottom
  pull-down (-0.051 V, -88.0 dB); that with the phase inverter doubled (-0.119 V, -91.6 dB); the
  MIM with 9 fF on each phase node (-0.040 V, -76.5 dB); 9 fF on each phase node alone (-0.058 V,
  -79.4 dB). Each fix moved the peak to another node. A repair needs the idle stress below vdd (for
  example a slightly raised off level on the gate node), which is a redesign, so the cell is kept.
- **The bootsw deck's 0.2 ns step moves its figures.** With a 20 ps step at tt the THD reads -87.6 dB
  against -79.9 dB and the stress margin -0.083 V against -0.108 V. The deck keeps 0.2 ns, which
  gives the worse figure of both.
- **HD3 of -69 dBc at slow** with a 20 um switch and a 300 fF booster. A 40 um switch gave -91 dBc at
  slow but -65 dBc at fast and left alpha at 0.902. We kept a 30 um switch with a 14 x 14 um booster:
  HD3 -79 to -91 dBc over the corners (estimate from 32 held samples on a capacitor load).

## Stage-1 CDAC (cdac1, cdac_bit)

- **The vcm switch measured 1.58 kohm at tt** with a 1 um device and a 37 fF booster, whose gate only
  reached 2.21 V. The vcm switches are now 2.5*sw um wide with a booster of side sqrt(12*sw+16) um:
  516 ohm at tt and 603 ohm at slow.
- **The next bit could take a stale decision.** The comparator's outputs return to zero a few hundred
  ps after clk falls, while the next pointer opens on that same edge. clk is in the set stack of the
  driver latches, so a bit is only set while clk is high.
- **cdac1 mismatch set the DNL at stage-1 boundaries.** A run of the combination arithmetic with units
  of 4 x 4 um (0.11 % sigma) missed the 0.8 LSB bound in 1.3 % of draws. The unit is now 6.6 x 6.6 um
  (91 fF, 0.07 % sigma at 0.47 %/sqrt(um2)), 2.92 pF a side at tt, and the bit switches and boosters
  are about 2.7 times wider (sw 11, 5.5, 2.7, 2.7, 2.7), so the settling time constants stay. cdac1
  now draws 35.6 uW at tt against 21.1 uW (cdac1 deck), 10.9 uW of it in the references, which is
  most of the 40 uW that the plan allots to the CDACs and references.
- **The calibration short lagged the larger array.** Its 0.84 um switch took about 12 ns at slow to
  bring 3.3 pF to vcm, so the wake-up readings drifted (D2(15) read 81, 84, 86, 87) and the chain at
  slow read W = 44 with calerr high (schematic, development cells). The short is now 2.5 um with a
  booster of side 5.3 um and leaves 1 mV of a 0.2 V step after 12.5 ns at slow.
- **The cdac1 deck counted 40 fF for the amplifier's input.** The drawn amplifier's larger pair shows
  79 to 85 fF a side with amp low. The deck now loads the top plates with cmp1 (disabled) and the
  amplifier (precharging) themselves, on the stimulus supply: alpha 0.939 at tt and 0.929 at fast
  (Cp1 188 fF at tt).

- **Decisions near a threshold were lost at slow (own rows threshold, stage1_undecided and
  stage2_undecided).** At slow cmp1 regenerates slowly from a small input: with the top plates within
  about 0.1 mV of a threshold it had not decided when clk fell, 2.95 ns after it rose. The driver
  latches only take a decision while clk is high, so neither latch of the pointed bit set. Its
  capacitor stayed at vcm while its read-back said D, and the code lost half that bit's weight. The
  chain's new threshold sweep showed it (`signoff sim signoff/bampipe.toml chain --corner slow` on
  commit 00f03f3): inputs of -0.3 to +0.3 mV read 16, 512, 512, 512, 32, 16, 16, 16, 16, 510, 511,
  511, 511, a threshold error of 494 LSB. The ramp deck and the DC level had never come near a
  threshold, and cmp1's deck times a 1 mV input alone. cdac2 uses the same cell, so stage 2 had the
  same hole (pending item stage2_threshold). No comparator can close the window, only narrow it, so
  the driver now decides for itself: an armed latch records that the bit was pointed at while clk
  was high, and once the pointer has moved on with neither latch set, the bit takes D. The array
  then matches the read-back, and the error is that of a comparison within the window, under one
  stage-2 code. A PMOS clears U whenever D is set, so a U latch left half set by a decision at the
  clk edge resolves against the default and the two latches are never set together. On the cell as
  kept (chain at each corner, development runs of this change on commit 00f03f3) the sweep reads
  512 and 511 at slow (threshold_error_lsb 1), 512 at tt (0) and 511 to 513 at fast (1). The cdac1
  deck now gives bit 2 no decision and the cdac2 deck withholds cmp2's enable for bit 3 of one
  conversion; each bit ends on D's references within 2 uV at cdac1 and 35 uV at cdac2 against
  0.45 V for a bit left at vcm (tt, slow and fast). The default fires about 0.5 ns after clk falls
  at slow and leaves the MSB's step 2.6 ns to settle. The extra load on the latch nodes moved the
  settling rows at slow from 1.12 to 1.31 LSB (16-unit step) and 1.36 to 1.50 LSB (8-unit step),
  and the transistors' power at tt from 321 to 332 uW, all of it from vdd (chain). One stage-2
  decision of the ramp at slow (bit 3 of the +0.114 V point) comes 2.3 ns after clk rises and sets
  its latch 0.2 ns before clk falls. On commit 00f03f3 the chain deck read stage-2 code 40 there
  run whole and 39 stopped at 3230 ns; with this change it reads 39 both ways. That ramp code is
  580 or 579 by the step sequence alone.
- **The armed latch did not reset at slow.** Its first reset PMOS, 0.42 um wide, lost to the
  0.42/1 keeper NMOS at ss and -40 C and left the latch node at 0.5 V, so every bit took D as soon
  as rst1 fell (cdac1 deck at slow: q1 read right but the 16-unit step 156 LSB off). The reset
  PMOS and the U-clearing PMOS are now 0.84 um, as the driver latches' own reset devices.

## Comparators (cmp1, cmp2)

- **The losing output rose to 0.5 V at fast** with a plain inverter buffer, because both latch nodes
  fall half way before one recovers. The outputs are NOR gates skewed low.
- **Return to zero took 0.7 ns at slow** when the output followed the latch precharge. The outputs are
  now NOR(latch node, inverted internal clock), back to zero 0.32 ns after clk falls at slow.
- **Offset against input capacitance.** 8 mV 3-sigma needs about 6 um2 of input pair, which shows
  16 fF a side in reset with its wire. We kept 10/0.6 in two fingers: -6.5 to +6.7 mV over 30 samples.
- **cmp2 offset at high common mode.** With the tail as a hard switch the pair enters with about 1 V of
  overdrive at 1.6 V and the latch mismatch comes through (16.6 mV 3-sigma). A strong pair on a weak
  tail (12/0.3 on 0.5/0.15) leaves the pair little overdrive: 8.3 to 11.4 mV over 1.1 to 1.6 V,
  1.0 to 1.4 mV referred to the stage-1 input. Still above the 1 mV allotted, so it is open.
- **cmp2 offset with its real source and load (row cmp2_offset).** At 1.6 V common mode the pair's
  drains reach triode soon after the latch NMOS turn on, so a latch threshold shift is divided by a
  gain of about 3.6 against 13.5 at 1.1 V (10 mV on one latch gate moves the offset by 2.79 mV at
  1.6 V and 0.74 mV at 1.1 V). Four sizings were tried, each over 30 or 12 samples at tt on the
  schematic, referred to the stage-1 input: the first cut gave -1.76 to +1.42 mV; a 12/0.6 pair
  missed the 2 ns decision time at slow (2.07 ns); a 20/0.4 pair gave -1.35 to +1.17 mV and 2.03 ns;
  a 12/0.45 pair with low-threshold latch NMOS and a 0.42/0.3 tail gave -1.16 to +1.03 mV but took
  2.9 ns at slow once drawn. The kept design (12/0.45 pair, lvt latch NMOS, 1/0.15 tail) gave
  -1.58 to +1.40 mV over a residue gain of 8.05. The deck had kept the first cut's gain; with the
  drawn amplifier's 8.93 at tt, the 16 um span in the source and cmp2 extracted it reads -1.11 to
  +1.28 mV (cmp2ofs bench, 30 samples at tt, clean-clone `.ci/run` of commit 9e2a8cf), so the row
  stays open.
- **The drawn cmp2 always chose outn.** The ck track ran next to la only and coupled 2.5 fF more to
  la than to lb, kicking la at each decision. The la/lb, xa/xb and outp/outn pairs now share track
  slots, ck and ckb run equally far each side of the axis, and ckb reaches the axis on metal 4.
- **The drawn cmp2 took 2.8 to 2.9 ns at slow.** The first wiring put 13 to 20 fF on la, lb, ck and
  ckb against about 2 fF of estimated load. Shared slots, la/lb tracks beside their rows, a 1/0.15
  tail, larger clock drivers and 3 um latch devices bring it to 1.92 ns at slow (extracted).
- **The drawn cmp2 draws twice its schematic power**, 75.7 uW at tt (extracted) against 33.4 uW,
  mostly from wiring on the clock gate and the core nets. It is over the comparators' 60 uW
  allocation, which is a budget and not a row; a more compact core would recover it.
- **Both comparators drew 63 uW at tt** after the NOR outputs were added. Two-finger pairs and a
  smaller cmp2 pair brought them to 57.7 uW against the 60 uW budget.

## Residue amplifier and stage-2 CDAC (resamp, cdac2)

- **First gain 6.2 at tt** (dVcm 0.40 V): the replica that sets the detector's reset level was too
  strong. Its length went from 2 to 4 um, which raised the reset level to about 0.95 V: dVcm about
  0.52 V and a gain of 7.9 at tt.
- **Amplify time 9.1 ns at tt** with the whole cdac2 load (1.3 pF a side). The tail mirror ratio went
  from 50 to 90: 5.4 ns at tt and 6.8 ns at slow.
- A half unit of the dither is below the kit's smallest MIM, so it is two units in series, with the
  middle node held by the junction of an off NMOS.
- **The dither capacitors' middle nodes floated.** Held only by a junction, they started near 0 V after
  the operating point or a long power-down, went below ground when the dither plate moved, and the top
  plates drifted 0.32 mV before the first decision: the first wake-up reading's dither step was short by
  up to 0.19 code (fast). A switch to vcm was too weak at slow (about 1 Mohm in weak inversion), so each
  middle node is now reset to vrefn while smp2 is closed. The quarter steps read 0.251, 0.502 and
  0.753 code at tt in the cdac2 deck, from the first conversion on.
- **The quarter step was 4.6% short** from about 0.7 fF on the middle node. The lower unit of each
  series pair is 2 x 2.2 um, which makes up for it.
- **The span capacitor tracks the units only at nominal.** It is one square against 2 x 2 um units,
  and the kit's MIM edge term moves their ratio with the capacitance corner (q 6.68 mV at tt, 7.12 at
  slow and 6.37 at fast with the first 17.25 um square). The wake-up weight absorbs it, so it is kept.
- **Stage 2 did not hold the residue at 25 % more gain with the drawn amplifier (row
  stage2_range).** In the chain with the drawn cells, W read 71.75 at tt, 60.25 at slow and 76.25 at
  fast: the drawn amplifier's gain in the converter was about 9.5 against 8 for the first-cut
  schematic, and the margin was -0.87 mV at tt and -2.99 mV at fast (+5.97 mV at slow). Three
  recorded attempts:
  1. A 14.5 um span (previous round) raised q to 7.74 mV at tt, 7.95 at slow and 7.43 at fast (cdac2
     deck) and brought the margins to +1.24 mV at fast and +4.6 mV at slow (W 67.75 and 62.25, chain
     decks of an interrupted CI run), but the lighter load raised the small-signal gain at slow to
     10.5 against 9.5 at tt and took residue_nonlin to 1.57 % at slow (resamp bench, extracted).
  2. A narrower detector replica md (2 x 0.6 um in place of 2 x 1.3 um), which trims the detector's
     step: the amplifier's own deck read 9.45 in place of 10.60 at tt (`signoff sim
     signoff/resamp.toml resampamp`), and the chain's W 64.0, 52.25 and 67.75 at tt, slow and fast
     (`signoff sim signoff/bampipe.toml chain`), which meets the row (+1.26 mV at fast). But with the
     smaller step the smp2 switch drop (below) took a larger share at slow: gain -18.7 % against tt
     and residue_nonlin 1.24 % (`signoff sim signoff/bampipe.toml resamp`, extracted amplifier). All
     development runs of commit 89ba367 with this one change, which was not committed. Not kept.
  3. The smp2 switch doubled (PMOS 20 um, NMOS 4 um), md at 2 x 0.8 um and the span at 16 um. In
     the resamp bench at slow (extracted amplifier; development runs of commit 89ba367 with each
     sizing, not committed) four sizings were run first: switch 20 um with
     md 2 x 1.3 um gave a gain of 10.7 at slow and 1.39 % (the outputs' common mode fell to 0.94 V,
     out of the cascodes' headroom at 1.62 V); 30 um with 2 x 1.3 um 1.44 %; 20 um with 2 x 0.8 um
     0.42 %; 30 um with 2 x 0.8 um 0.44 %. With 20 um, 2 x 0.8 um and a 17.25 um span, W at fast would
     sit near 72, so the span went to 16 um. Kept, with every figure from the clean-clone `.ci/run`
     of commit 9e2a8cf (extracted amplifier and cmp2): q 7.09 mV at tt, 7.31 at slow and 6.78 at
     fast (cdac2 bench); residue gain 8.93 at tt, -0.0 / +4.7 / -1.5 % small-signal at tt, slow and
     fast, residue_nonlin 0.43 / 0.63 / 0.16 % and amplify time 6.50 / 8.01 / 5.95 ns (resamp
     bench); in the chain W 66.75, 62.5 and 69.75 with stage2_range margins +1.81, +4.43 and
     +0.16 mV (chain bench). The margin at fast is thin; the bound counts the corner's gain deviation twice
     (below). The same CI run read function_tt 56.67 dB against 58.01 dB before the change (32
     noise-free samples at tt, limit 55 dB); the cause of the 1.3 dB drop was not looked into.
- **Power-down drew hundreds of microamps until the first release (own rows pd_powerup and
  pd_powerup_fast).** The dither drivers were reset by smp2, which stays low in power-down, while
  their force inputs (not smp2 and the dither state) act there. A latch pair that power-up left set
  was never cleared: on the cells of commit 00f03f3 both latches of a driver switched vrefp and vrefn
  onto one bottom plate, 492 uA at tt, which the new powerup bench counts once on each reference as
  the chain counts its idle current (985 uA). With the PMOS that clears U (above, Stage-1 CDAC) the
  forced U fought that PMOS instead: 184.5 uA at tt and 306.6 uA at fast, all from vdd (`signoff sim
  signoff/bampipe.toml powerup` on commit b5a56db). The chain never saw it, because it measures
  power-down only after conversions, when smp2 has cleared the drivers. The dither drivers are now
  reset by rst2, which is high from c3 to c10, over smp2's c4 to c10, and through power-down, so
  they take their dither state only once both have fallen at c11. The model's amplifier deck now
  lowers rst2 with smp2 as the converter does, so that its dither still takes state 0 when smp2
  opens. On this change (development runs, `signoff sim signoff/bampipe.toml powerup` and `cdac2`)
  pd_powerup reads 1.75 uA at tt (0.97 uA of transistors after the ramp, 0.05 uA with the latch
  pairs started set, and 0.785 uA of routed logic) and 24.96 uA at fast; dither_step reads 0.751 to
  0.766 codes and dither_still 0.5 uV or less, as before. The bench takes two decks of 424 ns a
  corner, about a minute each at tt alone, at tt and fast. In the ramp deck the wrapper records
  clk_bit's first edge while the supply is still rising, 3.1 ns off the clock's grid, so the
  logic's replay runs clk_bit half a cycle late. In power-down only the clock stop's input and the
  clk_samp flip-flops move, and the replayed share, 0.785 uA at tt, equals that of the chain's idle
  window.
- **The resamp bench read 44.5 % of gain deviation at slow once the driver cell changed.** Its
  cdac2 never took a decision, so the vcm gates kept whatever the operating point gave them, 1.2 to
  1.4 V at slow, and the bottom plates floated with the top plates. The extra devices of the
  default (above, Stage-1 CDAC) moved that operating point, and the gain at slow went from 9.14 to
  12.61 with a nonlinearity of 6.39 % (clean-clone `.ci/run` of commit d84139b). The bench and
  resampofs now set every cdac2 driver once before the first rst2, as the cdac2 deck and the
  model's amplifier deck already did, so that each vcm gate is boosted as in the converter. With it
  (`signoff sim signoff/bampipe.toml resamp` and `resampofs`, development runs on d84139b) the gain
  deviation reads -0.001 / +4.774 / -1.501 % and the nonlinearity 0.435 / 0.647 / 0.162 % at tt /
  slow / fast, against -0.002 / +4.736 / -1.501 % and 0.435 / 0.632 / 0.162 % before the driver
  change, and the amplifier's offset -3.81 to +4.74 mV (mean and 3 sigma of 30 samples at tt)
  against -3.43 to +4.29 mV.
- **The cdac2 deck read wrong at slow on its first conversion.** From the operating point the vcm
  switches' boosters are uncharged, so the bottom plates were not at vcm while sampling. The deck, like
  the converter's wake-up slot, lets every driver decide and reset once before it measures.

- **Residue amplifier offset 18.8 mV 3-sigma (row resamp_offset).** The 10/0.15 lvt pair gave a
  sigma of 6.1 mV over 30 samples, and each sample's offset scaled with 1/sqrt(WL) as the pair grew,
  so the pair's threshold mismatch dominates. We scaled W and L together (W/L about 66, same tail
  current) and gave the detector's low-density replica the pair's length, re-centring the gain with
  its width. Attempts (resampofs deck, tt, schematic): 20/0.3 (sigma about 2.2 mV from 5 samples,
  gain 11.4, stopped); 36/0.54 (5.38 mV 3-sigma, missed); 32/0.48 (6.1 mV after 15 samples,
  stopped); 36/0.72 (0.86 times the 36/0.54 offsets, stopped); 45/0.675, kept, 4.31 mV. Extracted it
  reads 4.25 mV 3-sigma.
- **The drawn amplifier stopped late.** The first extraction gave 12.4 ns and a gain of 14.7 in the
  amplifier's own deck against 5.9 ns and 9.8 on the schematic. The detector output dtn, pulled up by
  about 4.5 uA, carried 26 fF of wiring, and every fF delayed the stop (10 fF less saved 2 ns);
  wiring on x and go added about 1 ns each. dtn now runs only beside md, the replica's load is 2.4/0.6
  in place of 4/1, the first stop inverter is skewed low and the sense capacitors are 5 x 5 um against
  the wiring on x: 7.6 ns and a gain of 10.3 extracted in the same deck.
- **Amplify time under mismatch.** Across the 30 extracted offset samples the amplify time reached
  9.93 ns at tt (sigma 0.73 ns), from detector mismatch. The amplify_time row is judged at the
  corners only, so this is a margin to watch, not a miss.
- **The smp2 switch takes a large share of the detector's step (review case C3).** The resamp bench
  prints switch_drop_v, the largest difference between an amplifier output and its cdac2 top plate
  when the detector trips. With the drawn amplifier and the 10 um switch it read 0.30 V at tt,
  0.53 V at slow and 0.13 V at fast, against a detector step dVcm of about 0.5 V (resamp bench of an
  interrupted CI run on the cells of commit 9cfbd52, extracted). The detector senses the amplifier
  side, which runs ahead of the top plates by the integrating current times the switch resistance,
  so the gain falls with that product and depends on the signal through the PMOS resistance. The
  nonlinearity it left was 0.47, 0.93 and 0.15 % of the stage-2 full scale, and any trim of the
  detector's step (stage2_range, attempt 2) took it over 1 % at slow. The switch is now 20 um
  (PMOS) and 4 um (NMOS): the drop reads 0.19 V at tt, 0.44 V at slow and 0.07 V at fast, and the
  nonlinearity 0.43, 0.63 and 0.16 % with the detector re-trimmed (resamp bench, extracted
  amplifier, clean-clone `.ci/run` of commit 9e2a8cf). The drop at slow is still large because the PMOS carries the current near saturation
  there; sensing the common mode on the top plates would remove it from the gain and is the next
  step if the slow margin is needed.

## Review of the first cut: converter and benches

- **CI took 39 minutes, the chain 28 to 37 minutes a corner (review case C1).** The chain is now two
  decks run side by side: a wake-up deck (held in power-down from reset, released at 250 ns, a DC
  input until 23 periods after release, and the active power over ten normal conversions) and a
  ramp deck (a wake-up from reset, eight ramp points from period 14, then power-down with clocks
  running, whose idle current is averaged over periods 24 to 28). No figure was dropped: pd_ua now
  follows a full ramp of conversions and unknown_bits counts both power-down windows. The split
  halves the wall time of the longest deck but adds about 40 % of active periods, because each deck
  has its own wake-up. A 400 ns stretch of the chain takes about 5,500 time points, a fifth of them
  rejected, at about four Newton iterations each; the time points sit at clock and logic edges, so a
  1 ns step limit in place of 0.5 ns saved nothing, and trtol made no difference there. With the
  larger array, the drawn cells and three mismatch rows on real loads, CI takes more CPU than the
  150 CPU-minutes aimed at (pending row ci_cpu). In two CI runs on 8 cores that were stopped part way
  (commits 9cfbd52 and e57401a), every bench ran at once at a load of 13 to 16, the chain decks
  advanced about 1 us of simulated time in 20 minutes, the sine decks started 20 minutes after them,
  and the resamp bench took 22 minutes against its old 30-minute limit. The chain and sine now have a
  120-minute limit and resamp 60 minutes, the three longest benches are listed first, and the three
  configurations run side by side. The first complete `.ci/run` of this state on a clean clone
  (commit 9e2a8cf) took 4931 s of wall time and 506 CPU-minutes on 8 cores: the sine halves started
  18 minutes in and ended last, alone on two cores for their final 25 minutes. Still open (ci_cpu).
  With the model's 63 runs, the routed flow before the sign-off runs (341 s) and again for the
  clock-stop fault, the run of commit 0a467ea took 5980 s and 504 CPU-minutes: signoff started the
  sine halves 47 minutes in, after the model's draws, and they ran for about 15 minutes alone on two
  cores; the clock-stop fault's flow then took 25 minutes beside another run. With device bypass in
  the chain and sine decks the CPU time stayed at the level of the run before, although the model's
  runs and the flows were added. Still open (ci_cpu).
- **Frame at fast, first code high (review case C2).** The chain now prints the stage-1 and stage-2
  codes behind each ramp code. With the ramp deck (first level held from reset) and the 6.6 um array,
  the first code is in line with the others at every corner, so the 1.6 LSB offset of the first-cut
  run does not recur; the two changes were not run apart, so its cause is not pinned down. On the
  extracted core (`signoff sim signoff/bampipe.toml chain`, commit 513629c) the ramp reads 41 ... 983
  at tt, 43 ... 980 at slow and 36 ... 987 at fast, with frame errors of 0.71, 1.43 and 1.71 LSB. The
  largest step at every corner is the one across the stage-1 MSB (D1 13 to 18): from the stage codes
  it is about 1.2 LSB larger than the others at tt, which reads as a stage-1 MSB about 0.04 of a
  stage-1 step short. The wake-up weight is measured across that same boundary (codes 15 and 16), so
  the short MSB also enters W. The cause is not found yet; the frame row holds with 0.29 LSB of
  margin at fast.
- **The simulation step (review case C4).** `make step-check` runs the ramp deck at 0.1 ns and at
  0.5 ns maximum step on the same cells. At tt all eight codes were equal (46, 179, 312, 445, 579,
  712, 845, 978; step_moved_lsb 0), on the cells as they stood during this round (6.6 um cdac1
  units, amplifier and cmp2 before their final sizes, schematic).
- **Stage-2 range (review case C7).** The chain prints range_margin_mv: the residue that stage 2
  holds, 63.5 codes at 25 % more than the corner's own gain, less half a stage-1 step and the RSS of
  the 3-sigma bounds of cmp1_offset (8 mV), resamp_offset (5 mV), cmp2_offset (1 mV) and the 4 LSB
  bound of stage1_step_settling, in mV at the amplifier input. It takes the wake-up weight W, which
  is the simulated ratio of one stage-1 step to one stage-2 code, and the smallest alpha that
  stage1_alpha allows. The 25 % is applied to the corner's gain, not to the typical gain, which
  counts the corner's own deviation twice; the figure is therefore a bound, not an estimate.
- **Wake-up reading noise (review case C9), an estimate.** `make noise` runs .noise on the amplifier
  with its integration frozen (tail switch held on, outputs held half way down the detector's step)
  and on cmp2 at the start of its evaluation (latch nodes held at vdd), each referred to its input.
  The white density is integrated over the integration window, 1/(2T): the amplify time for the
  amplifier and the time from ck to the latch's turn-on for cmp2. At tt (extracted cells) that is
  5.73 nV/rtHz over 7.8 ns, 46 uV, for the amplifier and 8.36 nV/rtHz over 434 ps, 284 uV at cmp2's
  input or 34 uV at the stage-1 input, for cmp2. The calibration short's release freezes
  sqrt(2kT/C) of 52 uV on 3.1 pF a side, and smp2's opening about 10 uV referred to the stage-1 input.
  Their RSS is 78 uV at tt, 63 uV at slow and 95 uV at fast, or 0.09, 0.06 and 0.12 stage-2 code rms
  with W of 63, 52 and 67: under the 0.15 code rms that the DNL budget allows. Flicker noise is left
  out, since the readings are taken within a microsecond. After the detector's trim and the wider
  smp2 switch (stage2_range, attempt 3) the amplifier's noise deck reads the same density
  (5.73 nV/rtHz at tt; `signoff sim signoff/sweeps/noise.toml noise_resamp` on the cells of commit
  9e2a8cf, cmp2's deck not run again); over the shorter amplify time (6.50 ns, resamp bench of the
  CI run of 9e2a8cf) it is 50 uV, cmp2's 284 uV over a
  gain of 8.93 is 32 uV, and with W at 66.75 the RSS is about 80 uV or 0.10 stage-2 code rms at tt
  (slow and fast not recomputed).

## Model

The real-number model wraps the real bampipe_ctrl and replaces each analog block by its equation:
the held input with kT/C noise, cdac1 as one weight per bit and side (a fraction of the whole
top-plate capacitance, so alpha is inside) times a large-signal scale that depends on the input's
magnitude (below), each comparator as an offset and a Gaussian input noise
per decision, the amplifier as a cubic in its input, and cdac2 as bit weights with the dither in
quarter codes. The controller's outputs drive it cycle by cycle and it hands back q1 and q2 as the
driver latches would. The `model` bench takes every parameter from block decks of the same corner
and mismatch draw:

| parameters | deck | method |
|---|---|---|
| cdac1 weights, top-plate capacitance | cdac1 with both samplers, cmp1 and the amplifier on its top plates | small-signal current into each bottom plate, drivers forced to 10101, top-plate difference over bottom-plate voltage |
| stage-1 scale at 0, 0.4 and 0.8 V | the amplifier, cmp1 and both samplers on a lumped array (31 units to a driven bottom node, the rest to ground) | three periods of the converter's timing, each after an amplify phase: top plates released 44 ns after it (0 V, as a forced slot) or tracking the level from c15 to c3, then a bottom-plate step of the code's DAC value, read 81 ns after the amplify phase; the step over the small-signal step of the same deck |
| amplifier curve, offset, amplify time | amplifier into cdac2 and cmp2 | five amplify cycles of 50 ns at 0, -45, -22.5, +22.5 and +45 mV, held difference 1.5 ns after smp2 opens, cubic fit |
| cdac2 weights | the same deck | small signal from each reference with every bit up, split in the binary ratio |
| comparator offset and noise | each comparator at a frozen evaluation point | drain-current difference over the pair's gm; .noise density over the time to the latch's turn-on |
| amplifier noise | the amplifier's .noise deck | density over the amplify time |

Left out of the model: sampler distortion and jitter, settling, reference ripple, comparator memory
and kickback, the amplifier's memory of the previous residue, the top plates' excursions during
the stage-1 search (the stage-1 scale follows the held input alone), latch mismatch in the comparator
offsets, and cdac2 unit mismatch (a stage-2 code edge moves by about 0.01 code from it). The dither
steps are taken as exact quarter codes, which the dither_step row checks on the cell. The block
decks drive their controls from ideal 100 ps sources, not through kit buffers, and the amplifier
deck sets its held input through an ideal switch, to keep a run short. Sampling and the wake-up readings use the same noise on the held input.

- **Wake-up reading noise (review case C9), from the model's parameters.** The calibration short
  leaves sqrt(2kT/C) on the top plates, the amplifier adds its input noise over the amplify time, and
  cmp2 its own; referred to stage-2 codes that is 0.105 code rms at tt, 0.078 at slow and 0.135 at
  fast, against the 0.15 code rms budget (`signoff sim signoff/bampipe.toml model --corner X
  --samples 0` on commit ce819eb, cdac1 schematic, amplifier and cmp2 extracted, no mismatch).
- **The amplifier deck read a gain of 11 at slow, with a memory of half the previous residue.**
  cdac2's drivers never switched in the deck, so their vcm gates were never boosted, and at slow
  the vcm switches stayed off: the bottom plates floated and kept charge from cycle to cycle. Every
  driver is now set once and reset before the first amplify cycle, as the converter's wake-up slot
  does; the gain reads 9.27 at slow.
- **Short precharge changed the curve.** With 7.5 ns of precharge between amplify cycles the reading
  at zero moved by 4 mV at the amplifier input; 18 ns still moved the gain by 5 % against 27 ns.
  At 50 ns a cycle (32.5 ns of precharge) the readings lie within 0.8 % of those at 65 ns (tt).
  A maximum step of 1 ns in place of 0.25 ns moved the gain by 1.7 %, so the deck keeps 0.25 ns.
- **Most of a run is netlist expansion.** ngspice spends about 9 s expanding cdac2 and 6 s expanding
  cdac1, because each cdac_bit nests a booster and kit devices two levels down; the same drivers at
  the top level expand in a tenth of that. The comparators therefore come from frozen operating
  points rather than a transient ramp. One run takes 43 CPU-seconds at each corner when run alone,
  of which 10 to 15 s are Icarus's 12,500 conversions (the controller alone costs 0.5 to 0.75 ms a
  conversion there).

The figures of one run each, no mismatch (`signoff sim signoff/bampipe.toml model --corner X
--samples 0` on commit ce819eb):

| corner | sndr_db | dnl_lsb | inl_lsb | W | true step | weight_error_codes |
|---|---|---|---|---|---|---|
| tt | 57.53 | +0.38 | +0.93 | 69.25 | 69.23 | +0.02 |
| slow | 56.90 | +0.63 | -0.89 | 66.25 | 66.29 | -0.04 |
| fast | 57.79 | +0.50 | +0.88 | 71.25 | 71.26 | -0.01 |

Over mismatch draws (`signoff sim signoff/bampipe.toml model --corner X --samples N` on commit
6472923, which only adds a measure to the amplifier deck), the rows dnl and weight_error are not met
in every draw:

| corner | draws | sndr_db | dnl_lsb | outside +-0.8 | weight_error_codes | outside +-0.25 |
|---|---|---|---|---|---|---|
| tt | 20 | 56.58 to 58.14 | 0.38 to 0.88 | 4 | -0.41 to +0.17 | 3 |
| slow | 5 | 55.45 to 58.19 | 0.75 to 1.00 | 1 | -0.12 to +0.25 | 1 |
| fast | 5 | 57.25 to 58.03 | 0.50 to 1.00 | 1 | -0.06 to +0.07 | 0 |

- **DNL came from the rounding and from the stage-1 boundaries.** With W at 69.25 each output
  code takes two or three stage-2 codes (0.92 or 1.39 LSB), so the rounding alone gives +0.39 LSB
  in every stage-1 step: the tt figure above. The step between forced codes 15 and 16, where W is
  read, came out 1.6 % shorter than the mean stage-1 step, so the other boundaries jumped by up to
  1.7 stage-2 codes (0.8 LSB) more than W expects. In the draw that failed worst at tt (0.88 LSB)
  the widest codes were 64, 192, 576 and 704, all stage-1 boundaries. The short step was the
  cdac1 deck's, not the circuit's (below).
- **The weight error is mostly quantisation.** The four dither states move the readings by quarter
  codes, so W keeps up to a quarter code of quantisation error before any noise; with 0.08 to 0.13
  code rms on each reading a few draws in twenty land outside +-1/4 code, as review case C15
  expected.
- **The model's W sits above the chain's.** W reads 69.25, 66.25 and 71.25 against 66.75, 62.5 and
  69.75 in the chain of commit 9e2a8cf (tt, slow, fast). Over the mismatch draws at slow W reads
  61.5 to 63.75, against 66.25 without mismatch. The codes depend on the gain only through the
  amplifier's nonlinearity, since W is read on the model itself.
- **The model's ramp against the transistors.** With the parameters of the runs above (no noise,
  no mismatch) the model's 8-point ramp reads 44, 178, 311, 445, 578, 712, 845, 979 at tt,
  47 ... 977 at slow and 38 ... 985 at fast: spans of 93.65, 93.15 and 94.85 %, against 94.35,
  93.75 and 95.25 % in the chain of commit 9e2a8cf. That 0.6 % puts the end codes 2 to 4 LSB
  apart, above the model_agree row's 1 LSB.

We then compared the model with one conversion of the transistor core. A development deck, not
committed, ran the core of commit 9e2a8cf at tt with the controller's waveforms as PWL sources
through the kit buffers, the hookup's references and source resistors, and five slots: a settle
slot, forced codes 15 and 16 at dither state 0, and two conversions at +5 and +48 mV. It took
6 CPU-minutes. The chain's own ramp gives the rest: its stage-2 codes rise by 40 and 41 over three
levels inside the segments and fall by 51 across the 15/16 boundary.

| quantity (tt) | model deck | core deck |
|---|---|---|
| residue of forced code 15 / 16 | +26.68 / -26.68 mV | +26.33 / -26.31 mV |
| top-plate common mode, forced / conversion | 0.900 V | 0.8995 / 0.885 V |
| held residue over input in a conversion | 1 | 0.9977 |
| amplifier gain, forced / conversion | 9.33 near +-22.5 mV | 9.02 / 9.04 |
| amplifier kick on the held residue, deck with the controller's cycles | -2.9 % | -3.1 % |

- **The short stage-1 MSB step was an error of the cdac1 deck.** The deck solved two bits a run,
  one driven in phase and one in quadrature, and took both weights as real. The drivers'
  on-resistance gives every transfer an imaginary part of 0.4e-4 to 4e-4 at 1 MHz, which leaked
  from one bit into the other: weights moved by up to 0.1 %, and the step between codes 15 and
  16 came out 1.6 % short of the mean step. With one bit a run the weights are binary to within
  0.01 % on both sides (p side at tt: 0.0296437, 0.0592875, 0.118575, 0.237150, 0.474300), so the
  15/16 step equals the mean step. The core deck agrees: the forced step and the mean step of the
  chain's ramp differ by less than 0.5 %. The deck now drives one bit a run. In a run at tt
  (`signoff sim signoff/bampipe.toml model --corner tt --samples 0`, development run of this
  change) sndr reads 59.54 dB against 57.53, dnl +0.375 LSB (the rounding alone), inl -0.25 LSB
  against +0.93, and W 70.5 against a true step of 70.31 (weight_error +0.19 codes).
  Four mismatch draws at tt (`--samples 4`, same change) read dnl 0.37 to 0.50 LSB, sndr 59.23
  to 59.45 dB and weight_error -0.17 to +0.32 codes, one draw outside +-0.25. Slow and fast were
  not rerun.
- **Every stage-1 step of the core is about 1 % shorter than the cdac1 weights give.** The forced
  15/16 step reads 52.64 mV at the top plates against 53.35 mV, and the chain's mean step, from
  its span, about 52.9 mV at the input. This was the model's remaining span error: its ramp read
  44 ... 979 at tt against 41 ... 983 (3, 3, 1, 1, 0, -2, -3, -4 LSB apart). The cause and what
  we tried are below.

The short step comes from the amplifier's input pair. While amp is low the integration switch is
off and the pair's tail floats. Each amplify phase pulls it down, and afterwards the pair charges
it up towards the higher top plate less a threshold, so the pair's gate capacitance on the top
plates depends on the time since the amplify phase and on the largest top-plate voltage since.
At the operating point of the cdac1 deck the tail sits at 0.77 V and the pair is nearly off. After
an amplify phase it sits at 0.51 V (20 ns after) to 0.55 V (60 ns after) and the pair adds about
30 fF a side. A larger input pumps it higher (0.65 V after tracking 0.4 V, 0.81 V after 0.8 V), so the stage-1 step grows with the
input's magnitude. In a converter this is a gain error that W calibrates only at zero input, and
a bow in the transfer. Attempts, in development decks that are not committed, all at tt on the cells
of commit 9e2a8cf unless stated, against the chain of that commit:

| attempt | why | result |
|---|---|---|
| bottom-plate voltages of the forced code (operating point of the cdac1 deck) | drivers short of the references | 1.35 and 0.45 V exactly, not the cause |
| forced 15/16 step in a transient of the cdac1 deck, cal short released 1 ns before frc1, and at the same instant as in the core | large-signal weights, a short still on while the drivers move | 26.676 mV both ways, equal to the small-signal weights, not the cause |
| the same with cmp1 and cdac1's clock toggling, and with a 0.5 ns step | the core's clocks, the chain's step | 26.676 and 26.676 mV, not the cause |
| the same after one amplify phase of 18.75 ns | the core fires the amplifier every period | 26.285 mV, 1.5 % short, with the tail at 0.51 V against 0.77 V |
| the forced slot of the converter in the cdac1 deck: amplify, release 44 ns later, read 81 ns after, 8 fF wire, cdac2's 1.2 pF on the outputs | the core's timing and loads | 52.68 mV step against 52.64 mV in the core deck |
| samplers tracking 0.39 and 0.78 V after the amplify phase, then the code forced | conversions start from the input, not from vcm | the step is 0.9896, 0.9944 and 0.9973 of the small-signal step at 0, 0.39 and 0.78 V (same at -0.78 V) |
| model with one scale, the forced slot's (0.9891) | the W slot alone | ramp 38 ... 986 against 41 ... 983: 3 LSB the other way |
| model with the scale against the held input, from the cdac1 transient at 0, 0.4 and 0.8 V (commit 4e015fa) | the input-dependent step | 41 ... 982 at tt, 45 ... 979 at slow, 37 ... 986 at fast: within 1 LSB at every corner, but the cdac1 deck's transient cost 20 CPU-seconds more |
| the same scale from a short deck of the amplifier, cmp1 and the samplers on a lumped array (commit d8869e0) | the cdac1 transient's cost | 3.3 CPU-seconds, scales 0.9884, 0.9945, 0.9975 at tt against 0.9891, 0.9956, 0.9976, ramp within 1 LSB at every corner (below) |

The short deck reads the forced-slot scale 0.5 % lower than the cdac1 transient at slow (0.9874
against 0.9922), where the real calibration short, left out of it, is slowest to open. Its ramp
still agrees at slow. The scale also shapes the model's transfer. With it the model's SNDR at tt
reads 55.8 dB without mismatch, against 59.5 dB with small-signal weights and 56.7 dB from the
transistor sine run of commit 9e2a8cf, so the stretch target of 58 dB at tt (sndr_tt) is no
longer met on the model. Holding the amplifier's tail while amp is low would remove the effect at
its source. That is a change to the amplifier and is listed on the open items.

| corner | model ramp, commit d8869e0 | chain ramp, commit 9e2a8cf | model_diff |
|---|---|---|---|
| tt | 41 175 309 444 579 714 848 982 | 41 175 310 444 579 714 849 983 | 1 |
| slow | 44 178 311 444 579 713 846 979 | 44 178 311 445 578 712 846 980 | 1 |
| fast | 37 172 307 443 580 716 851 986 | 36 172 307 443 580 717 852 987 | 1 |

The model's ramps above come from `extract_parameters` and `model_ramp_codes` on the header and
netlist of the chain's CI run of commit 9e2a8cf, noise off, as the chain calls them.

With the stage-1 scale, the tied cdac2 latches and the comparators' integration time to the first
latch node to fall (commit 99efd28), the draws read as below (`signoff sim signoff/bampipe.toml model
--corner X --samples 20`, one corner at a time, cdac1 schematic, amplifier and cmp2 extracted).
The first column is the run without mismatch.

| corner | sndr_db | sndr_db, 20 draws | dnl_lsb, 20 draws | weight_error_codes, 20 draws | outside +-0.25 |
|---|---|---|---|---|---|
| tt | 55.83 | 54.97 to 56.37 | -0.50 to +0.63 | -0.26 to +0.28 | 2 |
| slow | 55.72 | 54.56 to 56.42 | -0.62 to +0.75 | -0.28 to +0.33 | 2 |
| fast | 55.99 | 55.28 to 56.40 | -0.50 to +0.63 | -0.29 to +0.19 | 1 |

- **dnl holds in all 60 draws.** Since the cdac1 deck solves one bit a run the stage-1 boundaries
  no longer jump, and the rounding of two or three stage-2 codes an output code sets the floor.
  The widest draw reads 0.75 LSB at slow.
- **The weight error is still quantisation and reading noise.** Nothing was changed for it this
  round. Five draws in 60 land outside +-0.25 code, as review case C15 expects from four dither
  states and 0.08 to 0.13 code rms a reading. More readings or dither states are a change to the
  control logic.
- **SNDR over the draws dips below 55 dB.** The sndr row is judged on the run without mismatch
  (55.8, 55.7 and 56.0 dB). The draws reach 54.6 dB at slow, because the stage-1 scale's bow
  adds to each draw's offsets.
- **Two draws at slow failed in the block decks before commit 99efd28.** In one the amplifier deck's
  small-signal run found two of cdac2's bistable latches down and two half way, despite their
  nodesets (gmin stepping at -40 C), and read a negative weight sum. The latches are now tied in
  that run by switches that open for the transient. In the other, cmp2's zero-input instance
  decided towards lb, so la never reached the trip point and the integration time was not
  measured. The time now runs to the first latch node to fall. That changes the noise of a
  mismatch draw by up to 10 % (0.59 against 0.49 ns in a draw at slow) and leaves the run without
  mismatch as it was.
- **CPU of a run.** One run alone at tt takes 53 CPU-seconds on the shared machine: the amplifier
  deck 24.7, cdac1 6.6, the stage-1 deck 3.3, cmp1 1.8, cmp2 2.0, the amplifier's noise 0.8 and
  Icarus 11.4 (each timed alone, development run of this change). Under signoff's draws a run
  took 75 CPU-seconds at tt, 67 at slow and 65 at fast, counting signoff's own work. The amplifier
  deck spends 10.9 s parsing and expanding and 15.3 s in its transient. We did not shorten it, for
  the reason below, so a run stays above the 40 CPU-seconds aimed at.
- **The amplifier deck's first cycle reads 2 to 3 % low.** It starts from the operating point,
  where the tail has floated up (above). A first cycle at +22.5 mV read 198.0 mV against 204.0 mV
  in a later cycle, and one at -45 mV 404.4 against 412.3 mV. The deck's first level is 0 mV, so
  the bias only lands in the offset (1.8 mV at the amplifier output, 0.2 mV at its input). Dropping
  a level to save time would put the biased cycle into the curve, so the deck keeps its five.
- **The amplifier deck reads a gain about 3 % above the loop's.** At 50 ns a level the deck's
  precharge is 32.5 ns against 81.25 ns in the converter. With 100 ns a level it read 9.03, and
  with the controller's own cycles (amp in c9..c11, smp2 open from c11 to c3) 9.18, 9.21 with
  amp and smp2 through kit buffers and 9.31 with cmp2 clocked (development runs at tt on the
  cells of commit 9e2a8cf). Either timing doubles the deck's 20 CPU-seconds, so it keeps 50 ns.
  The offset goes into W and the combination on the model alike, so it moves no code, but the
  model's W stays about 3 % above the chain's.
- **Icarus takes 11 to 24 CPU-seconds for one model run**, and the bench runs 66 times in CI. A
  build of the model with Verilator (`verilator --binary --timing`, about 25 CPU-seconds once) ran
  the same 12,500 conversions in 0.3 CPU-seconds, and on the parameters of a tt run its CODE,
  STAGES, WEIGHT, READING and RAMP records equalled Icarus's line for line, with the noise off and
  on at four seeds, in sine and in levels mode (development runs of commit 3734ca8). Two faults had
  to be mended for that. Verilator 5.046 takes the seed argument of $dist_normal as an output only
  and made every draw start again from seed 0, which `-fno-localize` cures. The testbench holds
  rst_n low from time 0, which gives no falling edge, so the control's asynchronous reset never
  fires: Icarus resets the flops only through the X edges that the unknown state puts on the gated
  clocks, and its wake-up skips the pd synchroniser's two clk_samp edges, so the first code comes
  at sample 9 where the chip gives it at 11. With rst_n falling at 0.5 ns both simulators agree, the
  noise-free codes are unchanged at their own samples, and the noise draws fall at other instants.
- **With the reset mended, one draw at tt misses DNL.** In the clean-clone run of commit eb19dc5
  (six cores) draw 6 at tt read a weight error of -0.26 codes and DNL 0.876 LSB against the 0.8 LSB
  limit, where the testbench of before reads +0.24 codes and 0.50 LSB for the same draw. Every
  other draw at every corner stayed within 0.75 LSB, and the nominal SNDR moved from 55.83 to
  55.86 dB at tt. The weight's reading noise and its quarter-code quantisation (row weight_error)
  thus decide the DNL row by the draw of the noise, not by the design's margin. The Verilator build
  and the reset were taken back out, so that the model bench runs as before, and the finding is
  listed in signoff/pending (model_reset) beside review case D3. The round after keeps the mended
  reset and the Verilator build (below).

### Verilator, the mended reset, DNL read finer and cdac2's own bits

- **The model is built by Verilator with its reset mended.** The testbench of the round before held
  rst_n low from time 0, so the control's reset fired only through Icarus's X edges and the wake-up
  ran two periods short (above). That testbench was kept because the mended one made a tt draw miss
  DNL; a known fault in a bench is not a reason to keep it, so the mended reset and the Verilator
  build (`make model`) are back, and the dnl row is on the pending list with the figures below. The
  run that Verilator makes takes 4.6 CPU-seconds with a ramp 32 times longer than before (128
  samples an LSB in two passes), against Icarus's 11 to 24 for the short ramp.
- **DNL is read to 1/512 LSB (review case D3).** The ramp runs in two passes of 256 samples an
  LSB, the second shifted half a step, and DNL comes from the histogram of both; the testbench keeps
  one histogram a pass and prints it at the end (DENSITY records), so that the log stays near 100
  kB. The bench prints the largest difference between the two passes' DNL at any code
  (dnl_phase_diff_lsb), an own row at 0.03 LSB. At 64 samples an LSB a pass it read 0.031 in one
  draw at tt, one code taking two samples more in one pass than in the other; at 128 it read 0.008
  to 0.016 in all 60 draws, 0.014 from the limit and so under three steps of 1/128, hence 256. A
  pytest hands the density a transfer with one code 1.87 LSB wide at eight ramp phases and reads
  0.87 +- 0.03 at each. In the draws of the Verilator build at
  8 samples an LSB, draw 6 at tt read 0.876 LSB; read to 1/256, with cdac2 as before, it is 0.818.
- **cdac2's bits come from their own runs (review case D4).** The amplifier deck ends with twelve
  small-signal runs, a current into one bottom plate a run, the stage-2 difference over that plate's
  voltage, as the cdac1 deck does, in place of one run from the references whose sum was shared out
  as 63.5 equal units. The two disagreed by 1.0 % at tt: the bits' own runs give 7.906e-3 for bit 1
  on the p side, the shared sum 7.827e-3. One stage-2 code in the model's weight and in the true
  weight is now the bits' average over the 63 units they switch, and the dither's quarter code a
  quarter of that. The model's W at tt fell from 69.25 to 69.0 codes (the chain reads 66.75). With
  these weights the model's noise-free ramp equals the one before at tt and moves by 1 LSB in one
  code at slow (713 to 712) and at fast (986 to 987), and it stays within 1 LSB of the chain's
  transistor ramp at each corner (model_agree: `extract_parameters` and `model_ramp_codes` of this
  tree on the header and netlist of the chain's runs of commit eb19dc5, whose cells this tree
  keeps).
- **The bit runs first read nothing.** The amplifier deck saves only a few vectors, so the first
  cut's ratios over v(xcdac2.bKs) were empty and ngspice stopped on them; the bottom plates are now
  saved too.
- **A test fixture of unequal values (review case D6).** Every block of the fixture gives its own
  values: the two comparators differ, the stage-1 scales differ at each held input, each cdac2 bit
  and side has its own weight. Three slips were each made on a copy of the bench and each failed
  the tests: the dither quarter divided by 2, cmp1's parameters taken from cmp2, and alpha from the
  scale at the first held input in place of the last.

`signoff sim signoff/bampipe.toml model --corner X` at each corner with these changes at 128
samples an LSB a pass (commit 3c8b346; Verilator build, cells as in commit eb19dc5, nominal run
and 20 draws):

| corner | sndr_db | dnl_lsb, 20 draws | weight_error_codes, 20 draws | outside +-0.25 | dnl_phase_diff_lsb |
|---|---|---|---|---|---|
| tt | 55.93 | +0.40 to +0.83 | -0.43 to +0.42 | 5 | 0.008 to 0.016 |
| slow | 55.75 | -0.50 to +0.63 | -0.23 to +0.41 | 5 | 0.008 to 0.016 |
| fast | 55.92 | +0.31 to +0.68 | -0.34 to +0.31 | 3 | 0.008 to 0.016 |

At 256 samples an LSB a pass, as this tree reads it (the same command on commit 329437b,
development runs): sndr 55.93, 55.75 and 55.92 dB; dnl +0.40 to +0.83 LSB at tt (draw 12 at 0.826), -0.50 to
+0.63 at slow and +0.31 to +0.68 at fast; weight_error as above; dnl_phase_diff_lsb 0.004 to 0.008
at every corner, 0.022 from its limit, over five steps of 1/256.

- **Draw 12 at tt misses DNL at 0.826 LSB, and not from its weight.** Its weight error is -0.20
  codes. Its eight widest codes are all stage-1 boundary codes (multiples of 32), +0.80 to +0.83
  LSB, and its narrowest, -0.12 LSB, sit half way between boundaries. One stage-2 code is 32/W =
  0.46 output LSB, so an inner code is two or three stage-2 codes wide (about -0.07 or +0.39 LSB), while
  a boundary code gathers the last codes of one segment and the first of the next, up to four (+0.85
  LSB) as the amplifier's and comparators' offsets move the stage-1 cut against the stage-2 grid.
  The weight error moves each boundary by 32e/W, 0.09 LSB for 0.2 codes.
- **The weight error spread wider with cdac2's mismatch**, from -0.27 to +0.30 codes at tt to -0.43
  to +0.42. W is read between the codes near 98 and 29 of the stage-2 array, and a draw's bit
  mismatch makes the code size there differ from the bits' average, which the true weight uses.
  The row stays open (C15).
- **CPU of a run.** Three runs (nominal and two draws at tt) took 173 s of wall time on one core
  with nothing beside them, 58 CPU-seconds a run: the amplifier deck 32.4 s, cdac1 7.7, the
  stage-1 deck 3.1, cmp1 1.2, cmp2 1.8, the amplifier's noise 0.7, Verilator 4.6 and signoff's
  and the bench's own work the rest (each deck and the Verilator run timed alone on the same
  machine). The same amplifier deck timed 24.7 s in an earlier round, so the machine was slower
  that day. At 256 samples an LSB a pass, as kept, the Verilator run has 535,000 conversions, for
  about 10 CPU-seconds by its count against the runs timed at 128 (4.6 s) and 512 (21 s).

### A dither in normal conversions, tried and taken back (row dnl)

The boundary codes above come from the stage-2 grid: a code at a stage-1 boundary is made of the
last stage-2 codes of one segment and the first of the next, and how many of each depends on
where the offsets put the stage-1 cut against that grid. cdac2 already has a dither of four
states a quarter code apart for the wake-up's readings. In commit 8fe499f normal conversions
stepped through the four states, one a conversion, and the combination took the state out again:
D = 32*D1 + 16 + round((D2 - dth/4 - 63.5)*32/W). For a slowly moving input each boundary code is
then the average of four grids a quarter code apart.

- **Logic.** A two-bit count set dth at c4 of each normal conversion; the read-back group kept the
  state that each code2 was read at, and the combination subtracted R/2 and R as two more terms of
  its carry-save tree (each the inverse of its value or all ones, the two ones given back by the
  low bit of code1's term and the adder's carry in). With the count in the stage-2 control group
  the routed setup slack at slow fell from 0.158 to 0.011 ns on the rst2 output, whose gate's clock
  reached it 1.35 ns after clk_bit against 1.24 before; with the count in the read-back group it
  read -0.013 ns, and -0.015 with the flow's repair aimed at 0.1 ns of setup slack
  (SETUP_SLACK_MARGIN). With rst2 a flop on the stopped clock itself, like da_en, it read +0.171
  ns (the rst1 output), hold 0.195 ns, and the logic took 420.8 uW on the committed trace against
  415.3.
- **Model**, 20 draws a corner at 512 samples an LSB a pass (`signoff sim signoff/bampipe.toml
  model --corner X`, development runs):

| corner | sndr_db | dnl_lsb, 20 draws | dnl_phase_diff_lsb |
|---|---|---|---|
| tt | 56.02 | -0.16 to +0.58 | 0.004 to 0.010 |
| slow | 55.68 | -0.21 to +0.54 | 0.004 to 0.010 |
| fast | 55.84 | +0.12 to +0.49 | 0.004 to 0.010 |

  At 256 samples a pass the two passes differed by up to 0.0235 LSB at tt, under three steps of
  the reading from the 0.03 limit, hence 512; the Verilator run then took 21 CPU-seconds.
- **Control bench.** Its ramp cases failed five times on codes that stepped back by one LSB from
  one conversion to the next, which the dither does near a transition; judged within each dither
  state (every fourth sample), with no step back of more than one LSB, they passed, and the
  weight_clamps_swapped fault still failed them. The model's levels run needed the chain's release
  at 250 ns (+release) so that each ramp level met the chain's dither state.
- **The chain.** At tt (development run) first_valid read 13, model_agree 1 LSB and the power
  753.99 uW. In the clean-clone `.ci/run` of commit 8fe499f at slow, one DC conversion of thirteen
  read 632 among codes of 639 and 640: its stage-2 code was 16 where its neighbours read 31 and 32,
  and first_valid read 19 against 16. The DC input puts the stage-2 residue on the threshold of
  stage 2's 32-code decision at slow (W = 62.5), and the dither's states move it across that
  threshold by quarter codes. Why the code came out 16 rather than 31 or 32 was not traced: the run
  keeps no waveforms, and a decision, driver latch and read-back that disagree is a guess. The sine at tt read 56.76
  dB against 58.14, six of its 32 codes one LSB apart. The dither is taken back out and the dnl
  row is open again.
- **What this shows about the converter.** A stage-2 residue within a small fraction of a code of
  a decision threshold at slow can give a code far off, not the one-LSB error that the redundant
  decision is there to absorb. Without the dither the chain's DC codes stayed within 2 LSB at every
  corner (clean-clone run of commit eb19dc5, whose cells and logic this tree keeps), which says
  nothing of other input levels. It is listed as open (stage2_threshold) until a bench sweeps the
  residue across a threshold at slow and the cause is found.

## Crossed corners

Each block's shortest bench was run once outside CI (`make crossed`) at eight crossings of the
specified ranges beyond tt, slow and fast: ss at 105 C and 1.62 V, ss at -40 C and 1.98 V, ff at
105 C and 1.62 V, ff at -40 C and 1.98 V, ss transistors with low passives, ff transistors with high
passives, and sf and fs at -40 C and 1.62 V. The cells are those of this round (drawn amplifier and
cmp2 extracted).

- cmp1, cdac2 and the amplifier's own deck hold every row at every crossing. The amplifier's gain in
  its own deck spanned 9.4 (ff, high passives) to 13.4 (ss, low passives) against 10.6 at tt, and its
  amplify time reached 9.5 ns at ss, 105 C. After the detector's trim, the wider smp2 switch and the
  16 um span (stage2_range, attempt 3) the two affected benches were run again at every crossing
  (`signoff sim signoff/sweeps/crossed.toml resampamp` and `cdac2` on the cells of commit 9e2a8cf):
  the gain spans 8.76 to 12.28 against 9.78 at tt, the amplify time reaches 8.58 ns at ss, 105 C,
  and cdac2's rows hold everywhere (dither state 3 from 0.750 to 0.766 codes).
- cdac1 holds every row; the 8-unit step's error reaches 3.1 LSB of 4 at ss, -40 C, 1.98 V.
- bootsw misses its distortion row at ff with high passives (-69.5 dB against -70 dB, an estimate on a
  capacitor load with the deck's 0.2 ns step, which reads the worse figure), and its gate stress
  margin reaches -0.18 V at ss, 105 C. Both are listed in signoff/pending.
- cmp2 (extracted) gives no decision for a 1 mV input at 1.6 V common mode with a 1.62 V supply at
  105 C (ss and ff). At that supply the stage-2 common mode stays near vdd less the detector's step,
  about 1.1 V, so the 1.6 V point lies outside its operating range there; listed all the same.

## Simulation accuracy

- **Device bypass in the chain and sine decks.** Device evaluation takes three quarters of a chain
  deck's time (181 of 242 s in a 600 ns stretch of the wake-up deck at tt, 29,000 Newton iterations
  at about 6 ms each). With `bypass=1` a 300 ns stretch in power-down took the same 9,640 iterations
  and a third less load time (32 against 46 s, 87 against 99 s in all). Both decks of the chain at tt
  were run again with it on the cells of commit 9e2a8cf, against that commit's CI run: W 66.75 and all
  eight ramp codes equal (41 ... 983), the active supply currents within 0.05 %, the power-down vdd
  current 0.49 against 0.47 uA, and the wake-up deck's DC code 642 in place of 641 from the third
  code on (its input sits on that code edge: the CI run read one 642 too). The chain and sine decks
  now set it; the block decks and the resamp bench do not. The whole runs took 1316 and 1291 CPU-s
  on a loaded machine, so their saving is not measured.
- **The sine bench counted the Nyquist bin twice.** The one-sided spectrum of 32 samples has no
  mirror image at bin 16, so its power is now halved before the noise is summed. On the codes of the
  CI run of 9e2a8cf this reads 56.75 dB in place of the 56.67 dB that run printed.
- **cmp2 made 6 wrong decisions of 21 at slow, with inputs up to 34 mV, in the cdac2 deck.** The
  comparators alone were right. The deck let ngspice take steps of up to 0.5 ns with its default
  truncation tolerance, and the regeneration was integrated wrongly. A 0.1 ns step limit or
  `trtol=1` both give 21 right decisions. We keep the 0.5 ns limit and set `trtol=1` in every deck
  that closes a SAR loop (cdac2, chain, sine): about 30% more time instead of twice as much.
- **The comparators remembered their last decision.** The middle node of each output NOR's PMOS
  stack held the previous decision through reset and, recharged as the clock rose, pushed la-lb by
  2.7 mV: a threshold shift of 0.47 mV (cmp2) and 0.55 mV (cmp1) at slow. The la/lb-gated PMOS is
  now on the vdd side and a minimum PMOS shorts the two middle nodes in reset. Resetting each middle
  node to vdd instead left one off device in the stack and doubled cmp1's leakage at fast. The
  comparator decks now print memory_mv (0.000 at slow).

## Logic

The control logic is synthesised and routed by the kit's stock ORFS (sky130hd) with `make flow`,
which takes about 5 minutes on two threads (319 s in the clean-clone run of commit eb19dc5 pinned to
two cores), most of it in pin access and detailed routing. The figures of this section come from
the flow, the flow bench and the logic bench on the commit that adds them, except where a later run
is named.

- **The combination did not fit one bit cycle (review case C10).** Code registers, the 8 x 10 multiply,
  the rounding add and the clamp took 12.8 ns at ss_n40C_1v60 against 6.25 ns. dout is now loaded at
  the c6 edge from code2 (loaded at c3), code1 (c10) and the weight (wake-up), so the combination has
  three cycles. The SDC states this as a multicycle path, which holds because each source is loaded
  by its own gated clock only at those edges. The nine terms meet in a carry-save tree and one prefix
  adder. dout and dvalid change together at c6, 115.6 ns (1.16 periods) after the sampling instant,
  and the chain takes its codes at the falling edge of c6 of the next period.
- **The kit's ripple adders take about 1 ns a bit at the slow corner.** The weight's accumulator, the
  divider's trial subtraction and the offset missed 6.25 ns by up to 3 ns, with ABC's mapping for the
  typical Liberty. ORFS's wrapped Kogge-Stone adders need a hierarchical flow, whose netlist and SPEF
  disagree on the names of 110 drivers. ABC folds a prefix tree written in plain RTL back into a
  ripple of maj3 cells. The RTL's own adder (bampipe_adder) keeps its prefix wires, so they survive
  mapping. The offset, 1024 - 127R + 16*2048, is formed as (33792 + R) - 128R, which needs an adder
  only above bit 6, and the divider shifts its dividend and quotient instead of indexing them.
- **Synthesis merged the group clock gates with the clock stop**, leaving six and3 cells with an input
  on the free-running clk_bit (review case C12). Each group gate is now the kit's latch-based gate
  (dlclkp_4) and the clock stop a kit and2_4, instantiated under BAMPIPE_KIT_GATES in the flow only.
  The flow bench lists the loads of clk_bit: the clock stop's A pin alone.
- **Paths from clk_samp had half a cycle.** clk_samp rises at a clk_bit falling edge, and the cycle
  decode took it straight into the gate enables. clk_samp now only enters a flop (c0 is found one
  edge later, from two registered samples), and pd_sync reaches the gated domain through one more
  flop. The clock stop still samples parked at clk_samp's falling edge, nine cycles after kind moves;
  the SDC gives that path two clk_bit cycles.
- **The stock clock tree** put four insertion-delay clkbuf_16 ahead of the registers to balance them
  against the gates, 2.5 ns of latency at slow where the outputs must settle within 3 ns of clk_bit,
  and it buffered clk_samp with three clkbuf_16, which run in power-down. With it the routed logic took
  1.04 mW at typical. The clock stop and the gates now drive their flip-flops directly, and only the
  weight group, which runs at wake-up, gets a tree of small buffers.
- **The last conversion before power-down had no stage 2** but was given out on release as a code
  (592 for an input of code 634), from the code2 read just before the clock stopped. The ctrl bench
  found it by releasing pd at each of the 16 cycles. A code is now given out only when the slot after
  its own is not parked.
- **With the weight clamped at 88 the codes stepped back** by one LSB at each stage-1 boundary, since a
  true step of 95 stage-2 codes is then scaled to 34.5 output codes. With calerr set, a code is now
  held inside its stage-1 step, so the codes stay monotonic (with flat spots) where the weight is known
  to be wrong. The redundancy is kept in normal operation, where it corrects stage-1 decisions.

### Power budget from the Liberty

Clock-pin energy at typical from sky130_fd_sc_hd__tt_025C_1v80, including the pin's own capacitance
charged to 1.8 V: 0.047 pJ a clock for dfrtp_1 and dfstp_1, 0.040 pJ for dlclkp_1 (0.043 pJ for
dlclkp_4) and 0.005 pJ for an and2 input. At 10 MS/s each conversion has 16 clk_bit cycles.

| group | flip-flops | clocks a conversion | uW |
|---|---|---|---|
| cycle counter, clk_samp and pd samples, da_en | 8 | 16 | 60 |
| stage-1 controls and dvalid | 11 | 9 | 47 |
| stage-2 controls | 13 | 11 | 67 |
| sequence, read-back, dout and calerr | 32 | 1 | 15 |
| weight and divider | 81 | wake-up only | 0 |
| group gates (7) | | 16 | 48 |
| clock stop input, clk_samp flip-flops (3) | | | 2 |
| total of clock pins | | | 239 |

Before the control groups were split, the 32 control and counter flip-flops ran on every cycle: 240 uW
of clock pins, and 538 uW for the routed logic with a tree of clkbuf_8. In power-down only the
three clk_samp flip-flops and the clock stop's input switch: 1.3 uW (0.74 uA at 1.8 V) inside the cells,
and 0.9 uW that the drivers of clk_bit and clk_samp spend on the pins, outside the macro's supply in
the chain's hookup. Leakage at typical is about 0.01 nW a cell.

The routed logic, simulated on the committed trace and read by OpenSTA with its SPEF at typical, takes
411 uW in conversion and 0.785 uA in power-down. With the clock stop left out (the planted fault
clock_never_stops, routed afresh in a copy) the power-down figure is 205 uA.

## CI cost (review case D8)

Clean-clone runs of `.ci/run` took 82 to 108 minutes of wall time and 505 to 547 CPU-minutes on 8
cores, against CI's limit of 120 minutes a run. A 2-core machine could land nothing. We measured
every bench first, then cut where the table pointed, largest first, with nothing dropped: every row,
corner, sample count, fault and check is still run.

### Measured

Each bench of commit 75bfc62 was run in a clean clone by `signoff sim signoff/bampipe.toml BENCH
-j 1` under `/usr/bin/time`, at each of its corners. The machine was not quiet: the measurements ran
up to eight at a time on 8 cores, beside development runs, at a load of 8 to 14. Against a run
alone every figure is inflated, by about 70 % for the model (91 CPU-s a run here against 53 alone),
so the table ranks the benches rather than timing them. The model draws and the mismatch rows were
run with fewer samples (marked), and their CI share is the CPU a run times the runs that CI makes.
The faults were not run apart: each is the cost of the row that it reruns.

| bench | corner or samples | CPU-s measured | CI share, CPU-s | % | dominated by |
|---|---|---|---|---|---|
| chain | tt, slow, fast | 3988, 3652, 3641 | 11,281 | 34 | two decks a corner (2686 and 2923 ns), 13.5 accepted time points a ns at 4.4 Newton iterations, 6 ms of device evaluation an iteration; the model's decks beside them |
| model | tt 21 runs, slow 5, fast 5 | 1904, 514, 459 | 6000 (63 runs) | 18 | the amplifier deck (250 ns at 0.25 ns, cdac2's netlist expansion) and Icarus's 12,500 conversions (11 to 24 s) |
| sine | tt | 4866 | 4866 | 15 | two 16-sample halves, each after its own wake-up (3143 ns each) |
| resamp | tt, slow, fast | 1277, 1287, 1287 | 3851 | 12 | three decks at a 100 ps step on the SPARSE solver |
| cmp2ofs | tt, 10 samples | 517 | 1457 (31 runs) | 4 | 18 bisection transients a sample |
| faults | four | | 2387 | 7 | cmp1_short_pair reruns cmpofs (995), clock_never_stops routes the logic again (1096), cdac1_missing_unit reruns sndr (three model runs, 290), weight_clamps_swapped the ctrl bench (6) |
| build and flow | make all flow | 1090 | 1090 | 3 | detailed routing 706 and global routing with repair 213, on 8 threads |
| cmpofs | tt, 10 samples | 353 | 995 (31 runs) | 3 | 11 bisection transients a sample at a 10 ps step |
| resampofs | tt, 10 samples | 311 | 876 (31 runs) | 3 | two 70 ns transients a sample at 100 ps |
| block decks | bootsw, cdac1, cmp1, cmp2 at 3 corners | 77, 86, 109, 145 | 417 | 1 | short transients (cdac2 not measured: about 530 CPU-s in the run below) |
| drawn cells | resamp.toml (cmp2.toml not measured) | 28 | 28 | < 1 | DRC, LVS, extraction |
| ctrl, logic, flow benches | | 6, 6, 5 | 17 | < 1 | Icarus, OpenSTA |

The sum, about 33,000 CPU-s or 550 CPU-minutes, agrees with the CI runs above. One more cost did
not show in the table but in those runs: the three configurations started at once, so that
signoff's runs and the benches' own parallel decks (two in the chain and the sine, three in the
model, two in resamp) put 13 to 17 processes on 8 cores, which slowed each by 25 to 40 %.

### Cuts

Each cut was checked by an A/B run against the measured run of the same corner, where the
measured run is the reference.

- **Never more simulations than cores.** `make test` runs the configurations one after another,
  each with `signoff run -j $(nproc)`, and every bench but the sine runs one ngspice at a time: the
  chain its deck and then the model's decks, the model its six decks in series, resamp its three
  decks in series. The flow runs on two threads at most; signoff gives the fault's second routing
  one core of its own, where nproc reads 1. Every job count comes from `nproc`, which follows the
  CPU affinity.
- **The chain: one deck a corner.** Held in power-down from reset, released at 250 ns, the DC input
  until period 25 (the settled value from the last four DC codes, 20 to 23 periods after release, as
  before), the eight ramp points in periods 26 to 33, pd raised in period 32, and power-down with
  clocks running averaged over periods 36 to 40: 4124 ns in place of 2686 plus 2923 ns. The active
  power window, the idle window and the two power-down windows of unknown_bits are those of the two
  decks. A/B at tt (`signoff sim signoff/bampipe.toml chain --corner tt` of this change against the
  measured run of commit 75bfc62): W 66.75 from the same instant, every DC code, all eight ramp codes
  (41 ... 983) with their stage codes, first_valid 13 and the model's codes equal, power 731.14
  against 731.12 uW and pd current 1.2901 against 1.2902 uA, 2909 against 3988 CPU-s on the same
  loaded machine. At slow and fast the clean-clone run below gives the same W, first_valid, DC code
  and ramp and model codes as the measured runs, and the transistors' power and pd current within
  0.01 %. The chain no longer prints weight_ramp, the second deck's own weight, which no row judged.
- **The sine: one deck, tried and taken back.** 32 samples after one wake-up, 4742 ns in place of
  two 16-sample halves of 3143 ns, saves 14 periods of the converter. In the clean-clone run of
  commit eb19dc5 all 32 codes equalled those of the two halves in the measured run of commit
  75bfc62 (905, 161, 808 ... 88, 941, 93, function_tt 58.14 dB both). But signoff starts the sine
  only after the model's 63 runs, since its row comes after theirs in the locked list, and the one
  deck then ran 58 minutes, most of it alone, which set that run's wall time at 119 minutes on six
  cores, against CI's limit of 120. The sine is back to its two halves in parallel, about 40
  minutes. They are the one place where a bench runs two simulations in one of signoff's slots,
  and they overlap the last model and offset runs by a few minutes.
- **resamp on KLU.** Its decks keep the 100 ps step and drop ngspice's SPARSE solver for KLU. The
  chain's 0.5 ns step with device bypass, which the plan named, moved gain_dev_pct at slow from
  +4.74 to +1.84 % and the nonlinearity from 0.63 to 0.42 %, and 0.25 ns without bypass still
  moved the nonlinearity to 0.50 %, so both were dropped. With KLU at 100 ps (`signoff sim
  signoff/bampipe.toml resamp` at each corner against commit 75bfc62): tt -0.001 %, 0.4337 %,
  6.504 ns, all equal; slow +4.736 %, 0.6324 %, 8.012 ns, all equal; fast -1.493 against -1.496 %,
  0.1615 against 0.1619 %, 5.951 against 5.950 ns. CPU 850 to 910 against 1277 to 1287 s a corner.
- **The offset rows.** A slow ramp in place of the bisection would need one decision a clock cycle
  across the search range: 2000 cycles of 6.25 ns to reach the 24 uV step that cmpofs's eleven
  bisection transients of 3.5 ns reach, so the bisection stays. cmpofs ran at a 10 ps step (the
  default bound of `.tran 10p`); at 25 ps its CPU a sample falls by a third (20.6 against 32 s) and
  in ten samples (`--samples 10` at tt) seven offsets are equal and three move by 24 uV, one step
  of the search. cmp2ofs at 40 ps in place of 20 ps moved one offset at 1.6 V common mode by 0.31 mV
  at cmp2's input and saved a quarter of its CPU, so it keeps 20 ps. resampofs on KLU moved one
  offset by 0.09 mV and saved 12 %, so it keeps SPARSE.
- **The model.** Its six decks now run in series. A build with Verilator cut Icarus's 11 to 24
  CPU-s a run to 0.3 s, but needed a mended reset in the testbench, and with it one tt draw missed
  DNL (notes under Model), so the model stays on Icarus for now. KLU with device bypass on the
  amplifier deck saved 18 % of that deck but moved its held outputs by up to 0.4 %, and KLU alone
  saved nothing, so the decks are unchanged. A run took 55.5 CPU-s on average over the 63 runs of
  the clean-clone run of commit eb19dc5 with the Verilator build, so about 70 s with Icarus; of a
  run alone at tt, the amplifier deck took 30 s (18 s of it netlist expansion and parsing) and
  cdac1's deck 10 s.
- **The flow.** A core at 45 % utilisation with one site of padding either side of every cell, in
  place of 35 % unpadded, and no per-stage metric reports. The padding leaves met1 room to reach the
  li1 pins: the detailed router's first pass fell from about 560 violations to 380, routing cleared
  in one pass fewer, and pin access fell from about 200 to 120 CPU-s. One routing took 652 CPU-s
  on two threads against 1125 (`FLOW_CORES=2 bash flow/run.sh`, beside the fault's routing), with
  setup slack 0.158 ns and hold slack 0.148 ns at the worse of slow and fast (0.115 and 0.140 before),
  no violation, clk_bit still loading only the clock stop's A pin, and the routed logic's power at
  415.27 uW and 0.785 uA on the committed trace (411.34 and 0.785 before). The fault's routing
  completed in 926 CPU-s with one antenna diode, and its pd_ua reads 205 uA. Skipping pin access
  inside detailed routing saved another 240 CPU-s but made the fault's reroute stop on the diode that
  the antenna repair added, so it was dropped. Pin access costs about 2 CPU-minutes a call and runs
  at least twice, so a flow of 5 CPU-minutes is out of reach with the stock flow.

### Result

`.ci/run` on a clean clone of commit eb19dc5, pinned to six cores (`taskset -c 2-7`, so that
nproc reads 6), with CI=true and a read-only copy of shared/ beside it, took 7147 s of wall time
and 23,938 s user plus 312 s system CPU, 404 CPU-minutes. cmp2.toml and resamp.toml signed off;
bampipe.toml failed on dnl alone (draw 6 at tt, the Verilator build's testbench, notes under Model),
its other misses all on the pending list, and its four faults were caught (881 s). Against the
measured commit the CPU fell by about a quarter, less than the cuts promised, because each
simulation ran slower on the machine that day: the chain decks at 0.6 s a ns, the sine at up to
0.85 s a ns when it ran alone. By the runs' own file times the benches took (CPU-s, one run a core):
chain 7462 (2487 a corner), model 3494 (55.5 a run, Verilator), sine 3487, resamp 2671 (890 a
corner), cmp2ofs 1788, resampofs 1052, cmpofs 674, cdac2 529, cmp2 178, cmp1 135, cdac1 92,
bootsw 78, the flow, logic and ctrl benches 13; 21,653 in all, and the faults 881 s of wall time.

That run was the one of this round to reach its end. A run of the same commit pinned to two cores
(`taskset -c 0,1`) was started beside it and stopped after 25 minutes, when its chain decks had
reached 1.8 us of 4.1 us at 0.67 s a ns; at that pace it needed about 150 minutes. The tree as left
differs from eb19dc5 in the model (back on Icarus, about 15 CPU-s a run more) and the sine (two
halves again, 14 periods more), so it takes about 430 CPU-minutes, over twice the 200 aimed at, and
a 2-core machine could still land nothing. It was not run whole: its model checked against the
measured run at tt (nominal and six draws, every figure equal) and its sine halves are the code of
commit 75bfc62. Still open (ci_cpu, model_cpu).

What is left is the converter itself. Three chain decks of 4124 ns and the two sine halves take
about 55 % of the CPU, at 13.5 time points a ns, 4.4 Newton iterations each and 6 ms of device
evaluation an iteration, set by the clock and logic edges, not by the step or trtol (trtol 1 against
7 and itl4 40 moved nothing in a 700 ns stretch; method=gear took 37 % more points). The model's
66 runs take another fifth, most of it in netlist expansion and the amplifier deck.

### The run of this round

`.ci/run` on a clean clone of commit 0119adf on this machine's 8 cores, with CI=true and a
read-only copy of shared/ beside it, took 2492 s of wall time and 14,199 s user plus 287 s system
CPU, 241 CPU-minutes. bampipe.toml read SIGNOFF OPEN, every failure on the pending list; its four
faults were caught (329 s); cmp2.toml and resamp.toml signed off. By the run folders' file times (one
run a core): chain 5432 CPU-s (1811 a corner, the model's decks included), model 2416 (38 a run),
sine 1167 a half, resamp 1171, cmp2ofs 893, resampofs 677, cmpofs 329, cdac2 294, powerup 229 (two
decks at tt and fast), the other block decks 255. This round added the chain's threshold sweep, 13
periods on a deck of 4124 ns (now 5424 ns), the powerup bench and 45 ns on the cdac2 deck's 381 ns.
The run of commit 8fe499f took 459 CPU-minutes on six cores of another machine of this kind, where
each simulation ran about twice as slowly (the chain at about 0.6 CPU-seconds a ns against 0.33
here), so the two totals do not compare. No 2-core run was made; at 241 CPU-minutes it would need
about two hours, at CI's limit.

### Where the rest goes: netlist expansion and the floor

- **Netlist expansion grows faster than the device count.** Each of the kit's MOSFETs is a
  subcircuit whose binned models (48 for nfet_01v8) take their sheet resistance from the
  instance's width and finger count, so every instance carries its own copy of every bin. A deck of
  the kit header and N nfet_01v8 instances with a resistor each, run for 1 ns, took 1.2
  CPU-seconds at N = 100, 4.0 at 400 and 60.7 at 1600, nearly the square of N at the top, as a
  search of each instance's bin among all the copies would give (string comparison is the largest
  single function in a profile of the chain deck). The chain deck, 1197 MOSFETs with the kit buffers, spends 47 CPU-seconds
  before its first time point (the deck run to 1 ns), and the model's amplifier deck, 637 MOSFETs
  and 145 MIM capacitors, 14 of its 32. The header is signoff's, so this stays. It is why a deck of
  one block costs more than its share of devices, and why merging the model's decks into one
  would cost more, not less.
- **The transient itself.** In a 100 ns stretch of normal conversion the chain deck took 1231 time
  points, 12.3 a ns: 220 of them in the 250 ps after the 16 clk_bit rising edges and 273 after the
  falling edges, where the comparators regenerate and the logic's outputs move through the kit
  buffers, with the smallest step 2.3 ps and the median 39 ps (development run at tt on the deck of
  commit eb19dc5 with a sine input). Between the edges the step is long. No option bounds it.
- **The floor of this set of benches.** Three chain decks of 4124 ns at about 0.5 CPU-seconds a ns
  alone take some 100 CPU-minutes, the sine's 32 samples at least 40 with one wake-up, and 66 model
  runs of 58 CPU-seconds 64: about 200 CPU-minutes before resamp (about 45), the mismatch rows
  (about 60), the faults, the two routings and the block decks. With every row, corner, sample
  count and fault kept, these benches cannot bring CI down to 200 CPU-minutes. Candidates not
  taken, each worth under 5 % of the whole: releasing the chain a period earlier and shortening its
  settled-code and power windows (about 400 ns of 4124, with power figures that would move), the
  resamp reference deck run once rather than at each corner (identical at each, but shared between
  runs), and a regula-falsi search in cmp2ofs in place of its nine bisection steps.
