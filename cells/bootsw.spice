.subckt bootsw in out trk en vdd vss
* PHASES
* phase_on = trk and en
xnand_a nand_mid trk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_b phase_off en nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_c phase_off trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_d phase_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n phase_on phase_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_p phase_on phase_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* phase_late: phase_off two gates later; long pull-down for a slow release
xdelay_n phase_late phase_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay_p phase_late phase_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BOOST CAPACITOR
* 410 fF against about 70 fF on the gate node: gate at in + 0.85 vdd
xboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* charge to vdd while off; its n-well rides on boot_top
xcharge boot_top gate vdd boot_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* released late, so boot_bottom stays at vss while the gate node takes its
* first charge (floating, it dips 0.35 V below vss); grounded late, after the sampling edge
xbottom_low boot_bottom phase_late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ON PATH
* pgate follows boot_bottom while on, so the pfet sees vdd at most
xtop_gate gate pgate boot_top boot_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbottom_in boot_bottom gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgate_start pgate phase_on boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgate_follow pgate gate boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgate_high pgate phase_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OFF PATH
* series device at vdd keeps the discharge gate-drain within vdd
xgate_guard gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_low discharge phase_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6

* WIRE LOADS
cw_in in vss 5f
* 50 um
cw_out out vss 5f
* 50 um
cw_trk trk vss 2f
* 20 um
cw_en en vss 2f
* 20 um
cw_nand_mid nand_mid vss 0.5f
* 5 um
cw_phase_off phase_off vss 2f
* 20 um
cw_phase_on phase_on vss 2f
* 20 um
cw_phase_late phase_late vss 1f
* 10 um
cw_boot_top boot_top vss 8f
* 30 um plus the n-well of both pfets
cw_boot_bottom boot_bottom vss 3f
* 30 um
cw_gate gate vss 4f
* 40 um
cw_pgate pgate vss 1f
* 10 um
cw_discharge discharge vss 0.5f
* 5 um
.ends
