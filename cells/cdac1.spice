.subckt cdac1 topp topn clk ptr1_4 ptr1_3 ptr1_2 ptr1_1 ptr1_0 dp dn q1_4 q1_3 q1_2 q1_1 q1_0 rst1 frc1 cal vrefp vcm vrefn vdd vss
* DRIVERS
* sw about 0.7 a unit, at least 2.7
xbit4 bottom4p bottom4n clk ptr1_4 dp dn q1_4 rst1 frc1 vrefp vcm vrefn vdd vss cdac_bit sw=11
xbit3 bottom3p bottom3n clk ptr1_3 dp dn q1_3 rst1 frc1 vrefp vcm vrefn vdd vss cdac_bit sw=5.5
xbit2 bottom2p bottom2n clk ptr1_2 dp dn q1_2 rst1 frc1 vrefp vcm vrefn vdd vss cdac_bit sw=2.7
xbit1 bottom1p bottom1n clk ptr1_1 dp dn q1_1 rst1 frc1 vrefp vcm vrefn vdd vss cdac_bit sw=2.7
xbit0 bottom0p bottom0n clk ptr1_0 dp dn q1_0 rst1 frc1 vrefp vcm vrefn vdd vss cdac_bit sw=2.7

* ARRAY
* unit 6.6 x 6.6 um, 91 fF: 0.07% sigma a unit with the kit's 0.15 um edge growth
xunit4p_0 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_1 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_2 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_3 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_4 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_5 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_6 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_7 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_8 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_9 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_10 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_11 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_12 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_13 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_14 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4p_15 topp bottom4p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_0 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_1 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_2 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_3 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_4 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_5 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_6 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3p_7 topp bottom3p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2p_0 topp bottom2p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2p_1 topp bottom2p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2p_2 topp bottom2p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2p_3 topp bottom2p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit1p_0 topp bottom1p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit1p_1 topp bottom1p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit0p_0 topp bottom0p sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit_fixed_p topp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_0 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_1 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_2 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_3 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_4 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_5 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_6 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_7 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_8 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_9 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_10 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_11 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_12 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_13 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_14 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit4n_15 topn bottom4n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_0 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_1 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_2 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_3 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_4 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_5 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_6 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit3n_7 topn bottom3n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2n_0 topn bottom2n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2n_1 topn bottom2n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2n_2 topn bottom2n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit2n_3 topn bottom2n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit1n_0 topn bottom1n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit1n_1 topn bottom1n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit0n_0 topn bottom0n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunit_fixed_n topn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* CALIBRATION SHORT
xcal_n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcal_p cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcal_boost cal cal_n cal_gate vcm vdd vss vcm_booster side=5.3
* 2.5 um: 3 pF a side must reach vcm within one track at slow; its junction
* counts against the top-plate parasitic
xshort_p topp cal_gate vcm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xshort_n topn cal_gate vcm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* WIRE LOADS
* bottom nets: wiring plus about 2.5 fF a unit from the metal3 plate to the substrate
cw_topp topp vss 25f
* 250 um over the array
cw_bottom4p bottom4p vss 43f
* 30 um plus 16 plates
cw_bottom3p bottom3p vss 23f
* 30 um plus 8 plates
cw_bottom2p bottom2p vss 13f
* 30 um plus 4 plates
cw_bottom1p bottom1p vss 8f
* 30 um plus 2 plates
cw_bottom0p bottom0p vss 5.5f
* 30 um plus 1 plate
cw_topn topn vss 25f
* 250 um over the array
cw_bottom4n bottom4n vss 43f
* 30 um plus 16 plates
cw_bottom3n bottom3n vss 23f
* 30 um plus 8 plates
cw_bottom2n bottom2n vss 13f
* 30 um plus 4 plates
cw_bottom1n bottom1n vss 8f
* 30 um plus 2 plates
cw_bottom0n bottom0n vss 5.5f
* 30 um plus 1 plate
cw_cal cal vss 2f
* 20 um
cw_cal_n cal_n vss 0.5f
* 5 um
cw_cal_gate cal_gate vss 2f
* 20 um to both short switches
cw_vcm vcm vss 16f
* 160 um along the array
cw_vrefp vrefp vss 16f
* 160 um
cw_vrefn vrefn vss 16f
* 160 um
.ends
