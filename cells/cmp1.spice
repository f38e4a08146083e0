.subckt cmp1 inp inn clk en outp outn vdd vss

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
xmnand1 ckb clk nandx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clk AND latched en
xmnand2 nandx enl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnand3 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnand4 ckb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 15 fF of tail and precharge gates
xmckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND TAIL
xmin1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=5.58 ps=21.16 ; 6 um2: 3-sigma offset 6.7 mV; 13 fF a side in reset
xmin2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=5.58 ps=21.16
xmtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong: decision in 1.2 ns at slow

* REGENERATIVE LATCH
* la falls first when inp is above inn
xmlan la lb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long: its offset is divided only by the pair's gain
xmlbn lb la xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlap la lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to the NMOS
xmlbp lb la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* WIRE LOADS
cw_inp inp vss 3f ; 30 um
cw_inn inn vss 3f ; 30 um
cw_clk clk vss 4f ; 40 um
cw_en en vss 4f ; 40 um
cw_outp outp vss 2f ; 20 um
cw_outn outn vss 2f ; 20 um
cw_clkb clkb vss 1f ; 10 um
cw_clkd clkd vss 1f ; 10 um
cw_enb enb vss 0.5f ; 5 um
cw_enx enx vss 0.5f ; 5 um
cw_enl enl vss 1f ; 10 um
cw_enfb enfb vss 0.5f ; 5 um
cw_nandx nandx vss 0.2f ; 2 um
cw_ckb ckb vss 1f ; 10 um
cw_ck ck vss 3f ; 30 um
cw_tail tail vss 1.5f ; 15 um
cw_xa xa vss 1.5f ; 15 um
cw_xb xb vss 1.5f ; 15 um
cw_la la vss 2f ; 20 um
cw_lb lb vss 2f ; 20 um
cw_outpx outpx vss 0.5f ; 5 um, across to the other stack
cw_outnx outnx vss 0.5f ; 5 um
.ends cmp1
