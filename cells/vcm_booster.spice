.subckt vcm_booster on off gate vcm vdd vss side=5
* gate = vcm + vdd while on, vss while off; gate-source of every device within vdd
* BOOST CAPACITOR
xboost boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* charge to vdd while off; its n-well rides on boot_top
xcharge boot_top gate vdd boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* late release: boot_bottom floating while the gate takes its first charge dips below vss
xlate_n off_late on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate_p off_late on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbottom_low boot_bottom off_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ON PATH
xtop_gate gate pgate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbottom_vcm boot_bottom gate vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgate_start pgate on boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgate_follow pgate gate boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgate_high pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* OFF PATH
* series device at vdd keeps the discharge gate-drain within vdd
xgate_guard gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_low discharge off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* WIRE LOADS
cw_off_late off_late vss 0.5f
* 5 um
cw_boot_top boot_top vss 3f
* 10 um plus the n-well of both pfets
cw_boot_bottom boot_bottom vss 1f
* 10 um
cw_pgate pgate vss 0.5f
* 5 um
cw_discharge discharge vss 0.3f
* 3 um
.ends
