* The including deck defines the sources vdd, vdds, vrefp_src, vcm_src and vrefn_src, inp_src,
* inn_src, rstn_src, pd_src, the parameter tco and the .tran.

* REFERENCE RESISTANCE
rrefp vrefp_src vrefp 10
rcm vcm_src vcm 10
rrefn vrefn_src vrefn 10

* INPUT THROUGH THE SOURCE IMPEDANCE
rinp inp_src inp 200
rinn inn_src inn 200

* CLOCKS AND LOGIC INPUTS
* c0 of the first period starts at 101 ns; clk_samp is high from the c15 to the c3 falling edge.
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
vsamp_src samp_src 0 pulse(0 {vdd} 97.875n 100p 100p 24.9n 100n)
xbuf_clk clk_src 0 0 vdds vdds clk_bit sky130_fd_sc_hd__clkbuf_4
xbuf_samp samp_src 0 0 vdds vdds clk_samp sky130_fd_sc_hd__clkbuf_4
xbuf_rstn rstn_src 0 0 vdds vdds rst_n sky130_fd_sc_hd__buf_2
xbuf_pd pd_src 0 0 vdds vdds pd sky130_fd_sc_hd__buf_2

* CONTROL LOGIC
abridge_in [clk_bit clk_samp rst_n pd q1_4 q1_3 q1_2 q1_1 q1_0 q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0]
+ [d_clk d_samp d_rstn d_pd d_q1_4 d_q1_3 d_q1_2 d_q1_1 d_q1_0 d_q2_6 d_q2_5 d_q2_4 d_q2_3 d_q2_2 d_q2_1 d_q2_0]
+ bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

actrl [d_clk d_samp d_rstn d_pd d_q1_4 d_q1_3 d_q1_2 d_q1_1 d_q1_0 d_q2_6 d_q2_5 d_q2_4 d_q2_3 d_q2_2 d_q2_1 d_q2_0]
+ [d_clk_en d_bs_en d_cal d_rst1 d_frc1 d_en1 d_ptr1_4 d_ptr1_3 d_ptr1_2 d_ptr1_1 d_ptr1_0
+  d_da_en d_amp d_smp2 d_rst2 d_en2 d_ptr2_6 d_ptr2_5 d_ptr2_4 d_ptr2_3 d_ptr2_2 d_ptr2_1 d_ptr2_0 d_dth_1 d_dth_0
+  d_dout_9 d_dout_8 d_dout_7 d_dout_6 d_dout_5 d_dout_4 d_dout_3 d_dout_2 d_dout_1 d_dout_0 d_dvalid d_calerr]
+ control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bampipe_ctrl_cosim.vvp"] delay={tco}

* Unknown logic levels reach the analog as 0 (review case R7).
abridge_out [d_clk_en d_bs_en d_cal d_rst1 d_frc1 d_en1 d_ptr1_4 d_ptr1_3 d_ptr1_2 d_ptr1_1 d_ptr1_0
+  d_da_en d_amp d_smp2 d_rst2 d_en2 d_ptr2_6 d_ptr2_5 d_ptr2_4 d_ptr2_3 d_ptr2_2 d_ptr2_1 d_ptr2_0 d_dth_1 d_dth_0]
+ [l_clk_en l_bs_en l_cal l_rst1 l_frc1 l_en1 l_ptr1_4 l_ptr1_3 l_ptr1_2 l_ptr1_1 l_ptr1_0
+  l_da_en l_amp l_smp2 l_rst2 l_en2 l_ptr2_6 l_ptr2_5 l_ptr2_4 l_ptr2_3 l_ptr2_2 l_ptr2_1 l_ptr2_0 l_dth_1 l_dth_0]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* LOGIC OUTPUT DRIVERS
xdrv_clk_en l_clk_en 0 0 vdds vdds clk_en sky130_fd_sc_hd__buf_2
xdrv_bs_en l_bs_en 0 0 vdds vdds bs_en sky130_fd_sc_hd__buf_2
xdrv_cal l_cal 0 0 vdds vdds cal sky130_fd_sc_hd__buf_2
xdrv_rst1 l_rst1 0 0 vdds vdds rst1 sky130_fd_sc_hd__buf_2
xdrv_frc1 l_frc1 0 0 vdds vdds frc1 sky130_fd_sc_hd__buf_2
xdrv_en1 l_en1 0 0 vdds vdds en1 sky130_fd_sc_hd__buf_2
xdrv_ptr1_4 l_ptr1_4 0 0 vdds vdds ptr1_4 sky130_fd_sc_hd__buf_2
xdrv_ptr1_3 l_ptr1_3 0 0 vdds vdds ptr1_3 sky130_fd_sc_hd__buf_2
xdrv_ptr1_2 l_ptr1_2 0 0 vdds vdds ptr1_2 sky130_fd_sc_hd__buf_2
xdrv_ptr1_1 l_ptr1_1 0 0 vdds vdds ptr1_1 sky130_fd_sc_hd__buf_2
xdrv_ptr1_0 l_ptr1_0 0 0 vdds vdds ptr1_0 sky130_fd_sc_hd__buf_2
xdrv_da_en l_da_en 0 0 vdds vdds da_en sky130_fd_sc_hd__buf_2
xdrv_amp l_amp 0 0 vdds vdds amp sky130_fd_sc_hd__buf_2
xdrv_smp2 l_smp2 0 0 vdds vdds smp2 sky130_fd_sc_hd__buf_2
xdrv_rst2 l_rst2 0 0 vdds vdds rst2 sky130_fd_sc_hd__buf_2
xdrv_en2 l_en2 0 0 vdds vdds en2 sky130_fd_sc_hd__buf_2
xdrv_ptr2_6 l_ptr2_6 0 0 vdds vdds ptr2_6 sky130_fd_sc_hd__buf_2
xdrv_ptr2_5 l_ptr2_5 0 0 vdds vdds ptr2_5 sky130_fd_sc_hd__buf_2
xdrv_ptr2_4 l_ptr2_4 0 0 vdds vdds ptr2_4 sky130_fd_sc_hd__buf_2
xdrv_ptr2_3 l_ptr2_3 0 0 vdds vdds ptr2_3 sky130_fd_sc_hd__buf_2
xdrv_ptr2_2 l_ptr2_2 0 0 vdds vdds ptr2_2 sky130_fd_sc_hd__buf_2
xdrv_ptr2_1 l_ptr2_1 0 0 vdds vdds ptr2_1 sky130_fd_sc_hd__buf_2
xdrv_ptr2_0 l_ptr2_0 0 0 vdds vdds ptr2_0 sky130_fd_sc_hd__buf_2
xdrv_dth_1 l_dth_1 0 0 vdds vdds dth_1 sky130_fd_sc_hd__buf_2
xdrv_dth_0 l_dth_0 0 0 vdds vdds dth_0 sky130_fd_sc_hd__buf_2

* CORE
xcore vdd 0 vrefp vcm vrefn inp inn clk_bit clk_samp
+ clk_en bs_en cal rst1 frc1 en1 ptr1_4 ptr1_3 ptr1_2 ptr1_1 ptr1_0
+ da_en amp smp2 rst2 en2 ptr2_6 ptr2_5 ptr2_4 ptr2_3 ptr2_2 ptr2_1 ptr2_0 dth_1 dth_0
+ q1_4 q1_3 q1_2 q1_1 q1_0 q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0
+ bampipe_core
