.subckt cmp2 inp inn clk en outp outn vdd vss

* CLOCK GATE
* The enable latch opens one and two inverter delays after clk falls, while the
* NAND has already forced the internal clock low: no runt pulse whenever en moves.
xmclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, runs every cycle
xmclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclkdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclkdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en inverter
xmenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpassn enb clkb enx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; open while clk low
xmpassp enb clkd enx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenln enl enx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latched en
xmenlp enl enx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfbn enfb enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
xmfbp enfb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn enfb clkd enx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; closed while clk high
xmholdp enfb clkb enx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnand1 ckb clk nandx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; clk AND latched en
xmnand2 nandx enl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnand3 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnand4 ckb enl vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; tail, precharge and output gates, and about 20 fF of wiring when drawn
xmckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT PAIR AND TAIL
* With a hard tail switch the pair would enter with about 1 V of overdrive at 1.6 V
* common mode, its integration gain near 1, and the latch mismatch would come through.
xmin1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.45 nf=2 ad=1.74 as=3.48 pd=6.58 ps=25.16 ; 5.4 um2: a larger pair costs energy, the tail node charging through it in every reset
xmin2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.45 nf=2 ad=1.74 as=3.48 pd=6.58 ps=25.16
* A weaker tail (0.42/0.3) keeps more gain at 1.6 V and takes a third off the
* offset there, but decides in 2.9 ns at slow once drawn.
xmtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak: sets the current, tail node rises

* REGENERATIVE LATCH
* la falls first when inp is above inn. At 1.6 V common mode the pair's drains reach
* triode soon after the latch NMOS turn on, so their offset is divided by less gain
* than at 1.1 V. Low-threshold NMOS turn on earlier, while the pair still has gain.
xmlan la lb xa vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlbn lb la xb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlap la lb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; off until the NMOS decide, little offset
xmlbp lb la vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PRECHARGE
* all four internal nodes, so no decision leaves a memory
xmrla la ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset in 0.5 ns at slow
xmrlb lb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrxa xa ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrxb xb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* NOR of the latch node and the inverted internal clock: both outputs fall two gate
* delays after clk, without waiting for the latch precharge. Skewed low, so that the
* losing side's dip while both latch nodes fall stays well below the driver latches.
* The latch-driven PMOS sits on the vdd side and the two middle nodes are shorted
* while the clock is low, so both start each decision at one level. With the clocked
* PMOS on top, the middle node kept the last decision through reset and its recharge
* kicked the last winner's latch node as the next decision began: about 0.5 mV of
* input-referred memory at slow. A reset to vdd in place of the short leaves a single
* off device in the power-down stack: twice the leakage at fast.
xmoutpn outp la vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; skewed NOR
xmoutpr outp ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; return to zero
xmoutpp outpx la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series: 20 fF in 0.15 ns
xmoutpc outp ckb outpx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoutmid outpx ck outnx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; middle nodes shorted in reset
xmoutnn outn lb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmoutnr outn ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutnp outnx lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoutnc outn ckb outnx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cmp2
