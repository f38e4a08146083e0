Design review
=============

The plan was reviewed twice before circuit work (cases R and S), once more on the first cut, the
whole converter on schematic transistors (cases C), and once on the built converter with its drawn
cells, model, routed logic and datasheet (cases D). Each review worked concrete failing cases through
the plan or the circuits. Cases E are faults found in the converter after those reviews. Every case
is kept here with the test or run that covers it. A case whose part is not built yet stands in
signoff/pending until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - Stage 2 no finer than the output LSB: a 1-bit-overlap stage 2 with W = 32 skips or doubles
       codes for any gain error beyond 2 %
     - serious
     - Stage 2 makes seven decisions with six switched capacitors (D2 in 0..127, W nominal 64,
       clamp 44..88)
     - ctrl bench, cases gain_low_25 to gain_high_25: weight within 1/4 code, calerr low, no missing
       code across two stage-1 boundaries; model DNL at slow and fast
   * - R2
     - cdac2's top plates never precharged: closing smp2 only with amp high drops the common mode at
       once and trips the detector, gain about 1
     - serious
     - cdac2 returns to vcm, then smp2 closes early (c4), so the amplifier's precharge resets the top
       plates to vdd through c8
     - resamp bench with the top plates starting away from vdd and the previous residue at either
       extreme (gain_dev_pct, memory_pct); chain wake-up weight
   * - R3
     - SAR loop through synthesised logic longer than a bit cycle at slow
     - serious
     - comparators clocked from clk_bit through a glitch-free gate, enable and pointer set a cycle
       ahead, decision written by the analog into the driver latch, read back by the logic
     - chain at slow with the logic's outputs delayed by 2.7 ns plus a kit buffer; row
       stage1_last_settling (cdac1 deck)
   * - R4
     - Top-plate parasitics shrink the DAC span below full scale
     - serious
     - references at 1.35 and 0.45 V, Cp1 at most 10 % of Ctot1, ramp over +-0.78 V
     - row stage1_alpha (cdac1 deck) at every corner; chain frame and function at every corner
   * - R5
     - vcm switches off at the slow corner
     - serious
     - vcm switches are NMOS with the gate bootstrapped to vcm + vdd
     - rows vcm_switch and stage1_step_settling (cdac1 deck) at every corner
   * - R6
     - No safe, low-power way into power-down
     - serious
     - pd taken in on clk_samp by two flip-flops; the logic parks the analog, then a flip-flop on
       clk_samp's falling edge drops the enable of an AND gate on clk_bit; release in reverse
     - chain pd_current; ctrl bench case power_down (pd asserted and released at each of the 16
       cycles: first valid code within 16 periods, no unknown output); row logic_pd
   * - R7
     - Power-down current read from an undefined start
     - serious
     - asynchronous rst_n puts every output and the clock enable in the power-down state; stimulus
       buffers on their own supply; bridges' unknown level 0
     - chain prints pd_ua after the ramp's conversions and unknown_bits in both power-down windows
   * - R8
     - The power rows cannot see the logic
     - serious
     - the routed netlist's power from OpenSTA with SPEF is added to the transistors'
     - rows power and pd_current: the chain replays each deck's record of the logic's inputs on the
       routed netlist in Icarus and adds OpenSTA's power with the routed SPEF; rows logic_power and
       logic_pd on a committed trace; planted fault clock_never_stops fails logic_pd
   * - S1
     - cmp2 decided and switched cdac2's MSB in c11 while smp2 was still closed for up to 3 ns
     - serious
     - the seven stage-2 decisions run in c12..c2; cdac2's reset, smp2's closing and dout each move
       one cycle later (c3, c4, c4)
     - row stage2_readback (cdac2 deck); chain at slow with delayed logic outputs
   * - S2
     - Rounding in the combination costs up to 0.5 LSB of DNL, not 0.33
     - serious
     - DNL budget takes 0.5 LSB for rounding, leaving 0.3 LSB for weight error, comparator offsets
       and cdac1 mismatch at stage-1 boundaries
     - model DNL over 20 draws a corner: not built yet (pending)
   * - S3
     - A dither level held through the whole conversion moves no charge, so all four wake-up
       readings are equal
     - serious
     - dither capacitors rest while smp2 is closed and take the dth state after it opens; the middle
       node of each series half unit is reset to vrefn while smp2 is closed
     - rows dither_step and dither_still (cdac2 deck); the chain prints the eight wake-up readings
   * - S4
     - CDAC driver latches had no clock to align pointers set a cycle ahead
     - serious
     - both CDACs take clk_bit; each pointer passes a latch transparent while clk_bit is low; the
       comparators' outputs return to zero in reset
     - row stage2_readback (cdac2 deck); chain
   * - C1
     - CI cost: the chain took 28 to 37 minutes a corner, CI 39 minutes on 8 cores and about 200
       CPU-minutes
     - serious
     - the chain split into a wake-up deck and a ramp deck run side by side, no figure dropped; device bypass in the chain and sine decks; CI on a clean clone of 0a467ea, with the model's 63 runs and the routed flow added, took 100 minutes and 504 CPU-minutes on 8 cores, still over the aim (pending row ci_cpu)
     - .ci/run prints wall and CPU time
   * - C2
     - Frame at fast 1.57 of 2 LSB, the first ramp code 1.6 LSB above the line of the others
     - moderate
     - the chain prints the stage-1 and stage-2 codes behind each ramp code; with the ramp deck's first level held from reset and the larger stage-1 array the first code is in line; the largest step now sits at the stage-1 MSB, whose cause is not found (design notes)
     - row frame at every corner on the extracted cells; design notes
   * - C3
     - smp2 switch drop: the detector senses the amplifier side, 0.23 V away from the cdac2 top
       plate at tt
     - moderate
     - widened: with the 10 um switch any trim of the detector's step took the residue nonlinearity over 1 % at slow; the switch is now 20 um (PMOS), the drop 0.19 / 0.44 / 0.07 V and the nonlinearity 0.43 / 0.63 / 0.16 % at tt / slow / fast with the detector re-trimmed (design notes)
     - rows residue_gain and residue_nonlin on the extracted amplifier; resamp prints
       switch_drop_v
   * - C4
     - Loop decks at 0.5 ns maximum step, never compared with a finer step
     - moderate
     - make step-check runs the ramp deck at 0.1 ns beside 0.5 ns: all eight codes equal at tt
     - make step-check; design notes
   * - C5
     - Sampler gate stress about 0.11 V over vdd at turn-on
     - moderate
     - eight recorded attempts, best -0.035 V at tt; each fix moved the peak to another node, and the row stays open (pending)
     - row sampler_stress
   * - C6
     - vcm_booster was a second block inside cdac_bit.spice
     - minor
     - its own cell file, cells/vcm_booster.spice
     - the cell list in signoff/bampipe.toml
   * - C7
     - The stage-2 range rule had no figure; no deck for the amplifier's or cmp2's offset
     - serious
     - mismatch decks for both offsets and a range margin from simulated figures
     - rows cmp2_offset (open, pending), resamp_offset and stage2_range (met after three recorded attempts: +1.81 / +4.43 / +0.16 mV at tt / slow / fast)
   * - C8
     - Offset decks fed from plain capacitors and loaded by stand-ins
     - moderate
     - kit MIM units for the source and the real next stage as the load
     - rows cmp1_offset and cmp2_offset
   * - C9
     - DNL rests on cdac1 mismatch and the weight's reading noise
     - serious
     - cdac1 unit 6.6 x 6.6 um for 0.07 % sigma with wider switches and calibration short; reading noise estimated from .noise at 0.06 to 0.12 stage-2 code rms, applied in the model as seeded random numbers
     - design notes (noise estimate, Model); row dnl on the model over 20 draws at every corner
   * - C10
     - The combination does not fit one bit cycle at slow (slack -6.7 ns)
     - serious
     - dout at c6 from registers loaded at c3 and earlier: a three-cycle path, multicycle in the SDC;
       prefix adders for the weight's one-cycle steps
     - flow_setup at slow and fast on the routed logic
   * - C11
     - About 138 flip-flops on the one running clock take about 0.9 mW at 160 MHz
     - serious
     - seven register groups behind kit clock gates, each clocked only at the edges where it works;
       trees only on the weight group
     - row logic_power; the chain's power with the routed logic
   * - C12
     - A clock-gating cell on the free-running clk_bit costs about 3.5 uA
     - serious
     - one plain AND input (a kit and2_4) on the ungated clk_bit; the gates sit behind it
     - flow bench lists the loads of clk_bit; row logic_pd
   * - C13
     - Faults rerun long rows at every corner
     - moderate
     - every fault is aimed at a short row: the clock stop at logic_pd, the clamp swap at ctrl_bench,
       the missing cdac1 unit at the model's sndr (three runs), the short cmp1 pair at cmp1_offset
     - .ci/run CPU time
   * - C14
     - calerr is never exercised
     - moderate
     - ctrl bench cases at W near 40 and 95; with calerr set a code stays inside its stage-1 step,
       so the codes stay monotonic; planted fault weight_clamps_swapped
     - ctrl bench, cases weight_near_40 and weight_near_95
   * - C15
     - The weight's accuracy is never judged under noise
     - moderate
     - the model prints each noisy draw's weight error against its true stage-1 step (row
       weight_error at +-1/4 code)
     - ctrl bench with the model's noise off: the weight within 1/4 code in every gain case; the
       model's own row
   * - D1
     - The amplifier's floating tail bows the transfer: the stage-1 step is about 1 % larger at 0.8 V
       than at 0 V
     - serious
     - open: hold the tail while amp is low; until then the model carries the stage-1 scale
     - pending row amp_tail
   * - D2
     - The vcm booster puts 2.2 to 2.4 V across 1.8 V devices each conversion
     - serious
     - open: bottom plate held low until the gate has risen, with stress rows on the cdac decks
     - pending row review_d2
   * - D3
     - DNL is read in eighths of an LSB, with 0.05 LSB of margin
     - serious
     - the model's ramp in two passes of 256 samples an LSB, half a step apart, DNL from both
       (1/512 LSB); read so, a draw at tt misses (a stage-1 boundary code four stage-2 codes
       wide), pending row dnl; a dither in normal conversions met the row on the model but gave a
       wrong DC code at slow in the chain and was taken back (pending item stage2_threshold)
     - pytest: a code 1.87 LSB wide reads 0.87 +- 0.03 at eight ramp phases; own row
       dnl_resolution (`signoff sim` of the model at each corner, design notes, Model)
   * - D4
     - cdac2 mismatch is left out of the DNL draws
     - moderate
     - each cdac2 bit and side from its own small-signal run in the amplifier deck, as cdac1; one
       stage-2 code is the bits' average
     - pytest with unequal bits and sides; the 60 draws carry cdac2's mismatch (design notes,
       Model)
   * - D5
     - The model's W is 3 to 7 % above the chain's
     - serious
     - open: the cause found on the core deck, the model's amplifier deck driven as in the converter
     - pending row review_d5
   * - D6
     - The model's parameter mapping is untested
     - moderate
     - a fixture of unequal values asserted against each source figure
     - pytest; the dither quarter halved, cmp1 taken from cmp2 and alpha from the first held point,
       each made on a copy, each failed it
   * - D7
     - The routed logic takes 411 uW, 56 % of the macro's power
     - serious
     - open: pointers and enables decoded from a synchronous counter, one gate for the slow controls
     - pending row review_d7
   * - D8
     - CI took 82 to 108 minutes and about 505 CPU-minutes on 8 cores; a 2-core machine could land
       nothing
     - serious
     - each bench measured, then: never more simulations than cores (configurations one after
       another on nproc cores, every bench but the sine one ngspice at a time, flows on two threads);
       one chain deck a corner; resamp on KLU (the chain's step and bypass failed its A/B at
       slow); cmpofs at a 25 ps step (a slow ramp costs more than the bisection); the model's decks
       in series; a padded floorplan. Nothing dropped. Still over the budget (pending row ci_cpu)
     - design notes, CI cost: the table and each cut's A/B run; .ci/run on a clean clone of eb19dc5
       pinned to six cores, 7147 s and 404 CPU-minutes; the 2-core run not completed
   * - D9
     - cmp2 is judged at 1.1 and 1.6 V common mode, which the converter never has together
     - moderate
     - open: cmp2's rows judged over the stage-2 common mode measured at each corner
     - pending row review_d9
   * - D10
     - Power-down sequences untried; the chain's logic delay is a typed constant
     - moderate
     - open: ctrl cases for pd during the wake-up, a one-period pulse and an early release; output
       arrivals from the routed timing
     - pending row review_d10
   * - E1
     - At slow a decision within about 0.1 mV of its threshold comes after clk falls: the bit stays
       at vcm but reads back D
     - serious
     - an undecided bit takes D once its pointer moves on
     - own rows threshold, stage1_undecided, stage2_undecided
   * - E2
     - From power-up until the first release the dither drivers keep a latch pair in its power-up
       state: 492 uA from vrefp into vrefn at tt
     - serious
     - the dither drivers are reset by rst2, which holds through power-down
     - own rows pd_powerup, pd_powerup_fast
