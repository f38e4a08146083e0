# Design notes

Each design failure met while building Bampipe, with its cause and the fix that was kept. Figures are
from the schematic. A figure that describes a failure comes from the development run of the cell
version before its fix, which was not committed; a figure after a fix comes from the `signoff sim`
runs of the block decks on commit 5631710 at the corner named.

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
- **Kit buffers wired with the output in the VGND slot.** The pin order of sky130_fd_sc_hd__buf_2 is
  A VGND VNB VPB VPWR X. The first block benches put the output second, so the logic inputs sat near
  0.5 V and the stimulus supply drew tens of mA. Every bench now uses the kit's order.
- **A long default step ended on a 100 ps logic edge** and stopped the resamp bench with "timestep too
  small". Its decks bound the maximum step to 100 ps.

## Sampler (bootsw)

- **The bottom plate of the booster dipped 0.35 V below vss at turn-on**, stressing the gate pull-down
  (gate-source 2.14 V). An NMOS from the input to the bottom plate shorted the input to vss at the
  sampling edge (THD -52 dB). We now release the bottom pull-down two gate delays late, so the bottom
  plate stays grounded while the gate charges. The dip is 0.03 to 0.1 V; the worst gate-source still
  exceeds vdd by about 0.1 V for a few hundred ps at turn-on, which is open.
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
- The unit capacitor is 4 x 4 um (about 34 fF, Ctot1 about 1.1 pF a side): 3 x 3 um gave 0.19 LSB rms of
  mismatch at the mid-scale step against the 0.15 LSB budget.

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
  2.9 ns at slow once drawn. The kept design (12/0.45 pair, lvt latch NMOS, 1/0.15 tail) gives
  -1.58 to +1.40 mV, so the row stays open.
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
- **The span capacitor tracks the units only at nominal.** It is one 17.25 um square against 2 x 2 um
  units, and the kit's MIM edge term moves their ratio with the capacitance corner: q is 6.68 mV at tt,
  7.12 at slow and 6.37 at fast. The wake-up weight absorbs it and the range still holds the residue, so
  it is kept for now.
- **The cdac2 deck read wrong at slow on its first conversion.** From the operating point the vcm
  switches' boosters are uncharged, so the bottom plates were not at vcm while sampling. The deck, like
  the converter's wake-up slot, lets every driver decide and reset once before it measures.

## Simulation accuracy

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
