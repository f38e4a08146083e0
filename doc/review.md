# Design review table

The plan was reviewed twice before circuit work, by reading the requirements and the plan side by side
and working concrete failing cases through them. Every case below is kept with the test or run that
covers it. Where a part is not built yet, the case stands in signoff/pending until that part lands.

## First review

| # | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | Stage 2 no finer than the output LSB: a 1-bit-overlap stage 2 with W = 32 skips or doubles codes for any gain error beyond 2% | serious | Stage 2 makes seven decisions with six switched capacitors (D2 in 0..127, W nominal 64, clamp 44..88) | ctrl bench with gains 10% and 25% off, model DNL at slow and fast: not built yet (pending) |
| R2 | cdac2's top plates never precharged: closing smp2 only with amp high drops the common mode at once and trips the detector, gain about 1 | serious | cdac2 returns to vcm, then smp2 closes early (c4) so the amplifier's precharge resets the top plates to vdd through c8 | resamp bench: top plates start away from vdd, previous residue at either extreme (gain_dev_pct, memory_pct); chain wake-up weight |
| R3 | SAR loop through synthesised logic longer than a bit cycle at slow | serious | comparators clocked from clk_bit through a glitch-free gate, enable and pointer set a cycle ahead, decision written by the analog into the driver latch; logic reads back | chain at slow with the logic's outputs delayed by 2.7 ns plus a kit buffer (clock_to_output_ns); cdac1 deck prints the last step's settling |
| R4 | Top-plate parasitics shrink the DAC span below full scale | serious | references at 1.35/0.45 V, Cp1 at most 10% of Ctot1, ramp over +-0.78 V | cdac1 deck prints alpha at every corner; chain ramp_span_pct and frame at every corner |
| R5 | vcm switches off at the slow corner | serious | vcm switches are NMOS with the gate bootstrapped to vcm+vdd | cdac1 deck at slow prints the vcm switch resistance and the 8-unit step's settling |
| R6 | No safe, low-power way into power-down | serious | pd taken in on clk_samp by two flip-flops; the logic parks the analog, then a flip-flop on clk_samp's falling edge drops the enable of an AND gate on clk_bit; release in reverse | chain pd_current; ctrl bench with pd at each of the 16 cycles: not built yet (pending) |
| R7 | Power-down current read from an undefined start | serious | asynchronous rst_n puts every output and the clock enable in the power-down state; stimulus buffers on their own supply; bridges' unknown level 0 | chain prints pd_ua and unknown_bits, the count of unknown bits on both sides of the bridges in the power-down window |
| R8 | The power rows cannot see the logic | serious | the routed netlist's power from OpenSTA with SPEF is added to the transistors' | a planted fault that removes the clock stop fails pd_current: not built yet, waits for the flow (pending) |

## Second review

| # | failing case | severity | fix | test or run |
|---|---|---|---|---|
| S1 | cmp2 decided and switched cdac2's MSB in c11 while smp2, opened at the same edge, was still closed for up to 3 ns: charge error of about 1.5 stage-2 codes | serious | the seven stage-2 decisions run in c12..c2; cdac2's reset, smp2's closing and dout each move one cycle later (c3, c4, c4) | built into the control logic; row stage2_readback (cdac2 deck); chain at slow with delayed logic outputs |
| S2 | Rounding in the combination costs up to 0.5 LSB of DNL, not 0.33: with W = 65 one output code collects three stage-2 codes (a numeric run of the combination formula gives a widest code of 1.47 LSB) | serious | DNL budget taken as 0.5 LSB for rounding, leaving 0.3 LSB for weight error, comparator offset and cdac1 mismatch at stage-1 boundaries; the combination arithmetic is to be run over mismatch and noise draws with the model before the DNL row is judged | model DNL over 20 draws a corner: not built yet (pending) |
| S3 | A dither level held through the whole conversion moves no charge, so all four wake-up readings are equal | serious | cdac2 holds its dither capacitors at a rest level while smp2 is closed and moves them to the dth state only after smp2 opens; the middle node of each series half unit is reset to vrefn while smp2 is closed | rows dither_step and dither_still (cdac2 deck); the chain prints the eight wake-up readings |
| S4 | CDAC driver latches had no clock to align pointers set a cycle ahead: a latch takes the decision meant for the previous bit | serious | both CDACs take clk_bit; each pointer passes a latch transparent while clk_bit is low; the comparators' outputs return to zero in reset | row stage2_readback (cdac2 deck); cdac1 deck read-back; chain |
