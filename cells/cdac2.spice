.subckt cdac2 outp outn t2p t2n clk smp2 ptr2_6 ptr2_5 ptr2_4 ptr2_3 ptr2_2 ptr2_1 ptr2_0 dp dn
+ q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0 rst2 dth_1 dth_0 vrefp vcm vrefn vdd vss

* SAMPLING SWITCHES
* the top plates sit near vdd, so the PMOS carries the sample. The amplifier's
* detector senses its own side of this switch, so the drop across it while it
* integrates cuts the gain by a signal-dependent amount: at 10 um the residue
* nonlinearity reached 1.2 % at slow once the detector step was trimmed; 20 um
* holds it near 0.6 % (review case C3)
xsnp outp smp2 t2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; sampling TG
xspp outp smp2b t2p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsnn outn smp2 t2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn outn smp2b t2n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsbn smp2b smp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; smp2 inverter
xmsbp smp2b smp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* BIT DRIVERS
xb6 b6p b6n clk ptr2_6 dp dn q2_6 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
xb5 b5p b5n clk ptr2_5 dp dn q2_5 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
xb4 b4p b4n clk ptr2_4 dp dn q2_4 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
xb3 b3p b3n clk ptr2_3 dp dn q2_3 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
xb2 b2p b2n clk ptr2_2 dp dn q2_2 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
xb1 b1p b1n clk ptr2_1 dp dn q2_1 rst2 vss vrefp vcm vrefn vdd vss cdac_bit
* seventh decision: a latch read back, no capacitor
xb0 b0p b0n clk ptr2_0 dp dn q2_0 rst2 vss vrefp vcm vrefn vdd vss cdac_bit

* DITHER
* two drivers preset through frc once smp2 opens, cleared by rst2, which covers smp2's closing
* and holds through power-down, where smp2 stays low and frc would otherwise act on a latch
* pair in its power-up state: da moves only the p half unit, db only the n half unit, each by
* half a reference step, so dth = 0..3 gives -2, -1, 0, +1 quarter codes
xda dap dan_open vss dth1b vss vss qda rst2 frca vrefp vcm vrefn vdd vss cdac_bit
xdb dbp_open dbn vss vdd vss vss qdb rst2 frcb vrefp vcm vrefn vdd vss cdac_bit
xmd1bn dth1b dth_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; dth_1 inverter
xmd1bp dth1b dth_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* sel = dth_1 AND NOT dth_0 (state 2, da at vcm)
xmsl1 sel dth1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; NOR2
xmsl2 sel dth_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsl3 sel dth1b sl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsl4 sl dth_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* frca = NOT smp2 AND NOT sel
xmfa1 frca smp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; NOR2
xmfa2 frca sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfa3 frca smp2 fa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmfa4 fa sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* frcb = NOT smp2 AND state 0
xmfb1 frcb smp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; NOR3
xmfb2 frcb dth_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfb3 frcb dth_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfb4 frcb smp2 fb1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmfb5 fb1 dth_1 fb2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmfb6 fb2 dth_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* P ARRAY
* unit 2x2 um, the kit's smallest MIM: 8.8 fF
xcp6_0 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_1 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_2 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_3 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_4 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_5 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_6 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_7 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_8 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_9 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_10 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_11 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_12 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_13 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_14 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_15 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_16 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_17 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_18 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_19 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_20 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_21 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_22 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_23 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_24 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_25 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_26 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_27 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_28 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_29 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_30 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_31 t2p b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_0 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_1 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_2 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_3 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_4 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_5 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_6 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_7 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_8 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_9 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_10 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_11 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_12 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_13 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_14 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_15 t2p b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_0 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_1 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_2 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_3 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_4 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_5 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_6 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_7 t2p b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_0 t2p b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_1 t2p b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_2 t2p b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_3 t2p b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_0 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp1_0 t2p b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpu t2p vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; fixed unit
xcps t2p vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; span, about 64 units: W near 66 with the drawn amplifier (row stage2_range)
* half unit as two in series; the lower one is 10% larger to make up for the
* middle node's parasitic (switch junction and wire, about 0.7 fF)
xcpd1 t2p dmp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpd2 dmp dap sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2
* The middle node is reset to vrefn while smp2 is closed. A switch to vcm is too
* weak at slow (0.72 V of gate drive, still settling when smp2 opens); from
* 0.45 V it has 1.17 V. Open, the node stays within about 0.1-0.8 V, so the
* junction never conducts and the gate sits at or below both ends.
xmpdr dmp smp2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; middle reset
* N ARRAY
xcn6_0 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_1 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_2 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_3 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_4 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_5 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_6 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_7 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_8 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_9 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_10 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_11 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_12 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_13 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_14 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_15 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_16 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_17 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_18 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_19 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_20 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_21 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_22 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_23 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_24 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_25 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_26 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_27 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_28 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_29 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_30 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_31 t2n b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_0 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_1 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_2 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_3 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_4 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_5 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_6 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_7 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_8 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_9 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_10 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_11 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_12 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_13 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_14 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_15 t2n b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_0 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_1 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_2 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_3 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_4 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_5 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_6 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_7 t2n b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_0 t2n b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_1 t2n b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_2 t2n b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_3 t2n b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_0 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn1_0 t2n b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnu t2n vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; fixed unit
xcns t2n vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; span, about 64 units: W near 66 with the drawn amplifier (row stage2_range)
xcnd1 t2n dmn sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; half unit as two in series
xcnd2 dmn dbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2
xmndr dmn smp2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; middle reset

* WIRE LOADS
cw_outp outp vss 5f  ; 50 um
cw_outn outn vss 5f  ; 50 um
cw_t2p t2p vss 20f  ; 200 um over the array
cw_t2n t2n vss 20f  ; 200 um over the array
cw_smp2 smp2 vss 3f  ; 30 um
cw_smp2b smp2b vss 3f  ; 30 um
cw_clk clk vss 10f  ; 100 um to eight drivers
cw_dp dp vss 10f  ; 100 um
cw_dn dn vss 10f  ; 100 um
cw_rst2 rst2 vss 10f  ; 100 um
cw_dth_1 dth_1 vss 2f  ; 20 um
cw_dth_0 dth_0 vss 2f  ; 20 um
cw_dth1b dth1b vss 1f  ; 10 um
cw_sel sel vss 1f  ; 10 um
cw_sl sl vss 0.5f  ; 5 um
cw_fa fa vss 0.5f  ; 5 um
cw_fb1 fb1 vss 0.5f  ; 5 um
cw_fb2 fb2 vss 0.5f  ; 5 um
cw_frca frca vss 2f  ; 20 um
cw_frcb frcb vss 2f  ; 20 um
cw_qda qda vss 1f  ; 10 um
cw_qdb qdb vss 1f  ; 10 um
cw_dap dap vss 3f  ; 30 um
cw_dbn dbn vss 3f  ; 30 um
cw_dan_open dan_open vss 1f  ; 10 um, unused driver output
cw_dbp_open dbp_open vss 1f  ; 10 um, unused driver output
cw_dmp dmp vss 0.5f  ; 5 um
cw_dmn dmn vss 0.5f  ; 5 um
cw_b6p b6p vss 6f  ; 60 um
cw_b6n b6n vss 6f  ; 60 um
cw_b5p b5p vss 4f  ; 40 um
cw_b5n b5n vss 4f  ; 40 um
cw_b4p b4p vss 2.5f  ; 25 um
cw_b4n b4n vss 2.5f  ; 25 um
cw_b3p b3p vss 1.5f  ; 15 um
cw_b3n b3n vss 1.5f  ; 15 um
cw_b2p b2p vss 1f  ; 10 um
cw_b2n b2n vss 1f  ; 10 um
cw_b1p b1p vss 1f  ; 10 um
cw_b1n b1n vss 1f  ; 10 um
cw_b0p b0p vss 0.5f  ; 5 um
cw_b0n b0n vss 0.5f  ; 5 um
cw_ptr2_0 ptr2_0 vss 2f  ; 20 um
cw_q2_0 q2_0 vss 2f  ; 20 um
cw_ptr2_1 ptr2_1 vss 2f  ; 20 um
cw_q2_1 q2_1 vss 2f  ; 20 um
cw_ptr2_2 ptr2_2 vss 2f  ; 20 um
cw_q2_2 q2_2 vss 2f  ; 20 um
cw_ptr2_3 ptr2_3 vss 2f  ; 20 um
cw_q2_3 q2_3 vss 2f  ; 20 um
cw_ptr2_4 ptr2_4 vss 2f  ; 20 um
cw_q2_4 q2_4 vss 2f  ; 20 um
cw_ptr2_5 ptr2_5 vss 2f  ; 20 um
cw_q2_5 q2_5 vss 2f  ; 20 um
cw_ptr2_6 ptr2_6 vss 2f  ; 20 um
cw_q2_6 q2_6 vss 2f  ; 20 um
.ends cdac2
