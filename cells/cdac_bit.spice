.subckt cdac_bit botp botn clk ptr dp dn q rst frc vrefp vcm vrefn vdd vss sw=1
* INVERSES
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POINTER LATCH
* clocked inverter, transparent while clk low; dynamic for half a clk period at most
* (clk stops low in power-down)
xptr_p1 ptr_up ptr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xptr_p2 pointer_n clk ptr_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xptr_n2 pointer_n clkb ptr_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xptr_n1 ptr_down ptr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpointer_n pointer pointer_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpointer_p pointer pointer_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SET STACKS
* shared by U and D; rstb at the foot makes reset dominant
* clk in the decision path: the next bit's pointer opens on clk's fall
* while the return-to-zero outputs are still high
xfoot set_foot rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecide_clk decide_mid clk set_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecide_ptr decide pointer decide_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecide_up up_n dp decide vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecide_down down_n dn decide vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* forced code: the latched pointer equals ptr while frc is high
* (ptr settles a cycle before frc rises and holds a cycle after it falls)
xforce force frc set_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xforce_up up_n pointer force vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xforce_down down_n pointer_n force vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARMED LATCH AND DEFAULT
* A decision that comes after clk falls is dropped, and a bit left at vcm reads back as D,
* so the bit takes D once its pointer has moved on with neither latch set.
* armed: pointed at while clk was high since the last reset; the reset PMOS must beat the keeper at slow
xarm_reset armed_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarm_set armed_n pointer decide_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_n armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_p armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarm_keep_n armed_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_keep_p armed_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* default D: armed, no longer pointed at, U not set; 1 um sets D 0.5 ns after clk falls at slow
xdefault_ptr default_a pointer_n set_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdefault_arm default_b armed default_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdefault_up down_n up_n default_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* U LATCH
* cleared whenever D is set, so that a U latch left half set by a decision at the clk edge
* resolves against the default and both latches are never set together
xup_clear up_n down_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xup_reset up_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xup_n q up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xup_p q up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* weak keeper, overpowered by set and reset
xup_keep_n up_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_keep_p up_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* D LATCH
xdown_reset down_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdown_n down down_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdown_p down down_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdown_keep_n down_n down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdown_keep_p down_n down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCM PHASES
* vcm_off = U or D
xvoff_n1 vcm_off up_n voff_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvoff_n2 voff_mid down_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvoff_p1 vcm_off up_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvoff_p2 vcm_off down_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvon_n vcm_on vcm_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvon_p vcm_on vcm_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xboost vcm_on vcm_off vcm_gate vcm vdd vss vcm_booster side={sqrt(12*sw+16)}

* SWITCHES
* vcm switches 2.5 sw wide: about 600 ohm at slow for sw = 1
* vrefp through the pfet and vrefn through the nfet at slow; the other halves are small
xpn_n botp q vrefn vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xpn_p botp up_n vrefn vdd sky130_fd_pr__pfet_01v8 w={0.42} l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp_p botp down_n vrefp vdd sky130_fd_pr__pfet_01v8 w={2*sw} l=0.15 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
xpp_n botp down vrefp vss sky130_fd_pr__nfet_01v8 w={0.42} l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpm botp vcm_gate vcm vss sky130_fd_pr__nfet_01v8 w={2.5*sw} l=0.15 ad={0.725*sw} as={0.725*sw} pd={5*sw+0.58} ps={5*sw+0.58}
xnp_p botn up_n vrefp vdd sky130_fd_pr__pfet_01v8 w={2*sw} l=0.15 ad={0.58*sw} as={0.58*sw} pd={4*sw+0.58} ps={4*sw+0.58}
xnp_n botn q vrefp vss sky130_fd_pr__nfet_01v8 w={0.42} l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnn_n botn down vrefn vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15 ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xnn_p botn down_n vrefn vdd sky130_fd_pr__pfet_01v8 w={0.42} l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm botn vcm_gate vcm vss sky130_fd_pr__nfet_01v8 w={2.5*sw} l=0.15 ad={0.725*sw} as={0.725*sw} pd={5*sw+0.58} ps={5*sw+0.58}

* WIRE LOADS
cw_botp botp vss 4f
* 40 um to the unit capacitors
cw_botn botn vss 4f
* 40 um
cw_clk clk vss 2f
* 20 um
cw_ptr ptr vss 2f
* 20 um
cw_dp dp vss 3f
* 30 um along the array
cw_dn dn vss 3f
* 30 um
cw_q q vss 3f
* 30 um to the read-back buffer
cw_rst rst vss 2f
* 20 um
cw_frc frc vss 2f
* 20 um
cw_clkb clkb vss 0.5f
* 5 um
cw_rstb rstb vss 1f
* 10 um
cw_ptr_up ptr_up vss 0.2f
* 2 um
cw_ptr_down ptr_down vss 0.2f
* 2 um
cw_pointer_n pointer_n vss 1f
* 10 um
cw_pointer pointer vss 1f
* 10 um
cw_set_foot set_foot vss 0.5f
* 5 um
cw_decide_mid decide_mid vss 0.2f
* 2 um
cw_decide decide vss 0.5f
* 5 um
cw_force force vss 0.5f
* 5 um
cw_up_n up_n vss 1f
* 10 um
cw_down_n down_n vss 1f
* 10 um
cw_down down vss 1.5f
* 15 um
cw_voff_mid voff_mid vss 0.2f
* 2 um
cw_vcm_off vcm_off vss 1f
* 10 um
cw_vcm_on vcm_on vss 1f
* 10 um
cw_vcm_gate vcm_gate vss 2f
* 20 um to both vcm switches
cw_armed_n armed_n vss 0.5f
* 5 um
cw_armed armed vss 0.5f
* 5 um
cw_default_a default_a vss 0.2f
* 2 um
cw_default_b default_b vss 0.2f
* 2 um
.ends
