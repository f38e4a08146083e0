.subckt resamp inp inn outp outn amp en vcm vdd vss

* BIAS REFERENCE FROM VCM
* the enable sits in the drain so that vcm itself is never switched
xmref nref vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; about 4 uA at tt
xmen vbp en nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bias enable
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror diode
xmpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; mirror off when en low

* TAIL MIRROR
xmpt vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1x
xmtd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  ; tail diode
xmtoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; tail off when en low
xmtail sw vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; 90x, about 250 uA
xmsw tail go sw vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; integration switch

* INPUT PAIR AND CASCODES
* the pair's current density is copied by the detector's two devices; its
* area sets the input offset (1.4 mV sigma), and W/L stays near 66 so the
* tail current and gm/Id stay those of the first cut
xmin1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.68 ad=13.05 as=13.05 pd=90.58 ps=90.58  ; input pair, ten segments drawn
xmin2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.68 ad=13.05 as=13.05 pd=90.58 ps=90.58
xmc1 outn vc d1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode
xmc2 outp vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE BIAS
xmpc vc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1x
xmcd1 vc vc vcm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; two stacked diodes
xmcd2 vcm2 vcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT PRECHARGE
xmpre1 outp amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; precharge with cdac2 through smp2
xmpre2 outn amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeq outp amp outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; equaliser

* COMMON-MODE DETECTOR
* x averages the outputs through two equal capacitors and starts from vb;
* it trips when x falls below the gate voltage at which md carries the
* load's current. vb - trip is the difference of two gate voltages of the
* input device at two current densities, so it follows 1/(gm/Id).
xcs1 outp x sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; common-mode sense, large against the wiring on x
xcs2 outn x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmpb vb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1x
xmb vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; high density replica
xmrn x ampb vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; x reset while amp low
xmrp x amp vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd dtn x vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.68 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; low density replica, the pair's length; its width sets the gain (about 9 in the converter)
xmpdl dtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.6 ad=0.7 as=0.7 pd=5.38 ps=5.38  ; 2x load, short to keep dtn light
xmdoff dtn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; tripped when en low

* STOP LOGIC
xmi1n s1 dtn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; s1 high until the trip, threshold skewed low
xmi1p s1 dtn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 gob amp nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; amp NAND s1
xmn2 nx s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn3 gob amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn4 gob s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn go gob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the switch gate
xmgp go gob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmabn ampb amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; amp inverter
xmabp ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmebn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; en inverter
xmebp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends resamp
