.subckt bampipe_core vdd vss vrefp vcm vrefn inp inn clk_bit clk_samp
+ clk_en bs_en cal rst1 frc1 en1 ptr1_4 ptr1_3 ptr1_2 ptr1_1 ptr1_0
+ da_en amp smp2 rst2 en2 ptr2_6 ptr2_5 ptr2_4 ptr2_3 ptr2_2 ptr2_1 ptr2_0 dth_1 dth_0
+ q1_4 q1_3 q1_2 q1_1 q1_0 q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0

* ANALOG CLOCK GATE
* The enable only moves while clk_bit is low, so a plain AND gate is glitch-free.
xgate clk_bit clk_en vss vss vdd vdd clk_a sky130_fd_sc_hd__and2_4
cw_clk_a clk_a vss 30f

* SAMPLERS
xsamp_p inp topp clk_samp bs_en vdd vss bootsw
xsamp_n inn topn clk_samp bs_en vdd vss bootsw

* STAGE 1
xcdac1 topp topn clk_a ptr1_4 ptr1_3 ptr1_2 ptr1_1 ptr1_0 dp1 dn1 q1_4 q1_3 q1_2 q1_1 q1_0
+ rst1 frc1 cal vrefp vcm vrefn vdd vss cdac1
xcmp1 topp topn clk_a en1 dp1 dn1 vdd vss cmp1

* RESIDUE AMPLIFIER
xamp topp topn resp resn amp da_en vcm vdd vss resamp

* STAGE 2
xcdac2 resp resn t2p t2n clk_a smp2 ptr2_6 ptr2_5 ptr2_4 ptr2_3 ptr2_2 ptr2_1 ptr2_0 dp2 dn2
+ q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0 rst2 dth_1 dth_0 vrefp vcm vrefn vdd vss cdac2
xcmp2 t2p t2n clk_a en2 dp2 dn2 vdd vss cmp2

* WIRE LOADS OF THE TOP-LEVEL ROUTES
cw_topp topp vss 8f
cw_topn topn vss 8f
cw_resp resp vss 6f
cw_resn resn vss 6f
cw_t2p t2p vss 4f
cw_t2n t2n vss 4f
cw_dp1 dp1 vss 5f
cw_dn1 dn1 vss 5f
cw_dp2 dp2 vss 5f
cw_dn2 dn2 vss 5f
.ends bampipe_core
