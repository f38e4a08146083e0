cdac1 alpha, vcm switch, settling and read-back
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* REFERENCES
vrp_src vrefp_ideal 0 1.35
vcm_src vcm_ideal 0 0.9
vrn_src vrefn_ideal 0 0.45
rrp vrefp_ideal vrefp 10
rcm vcm_ideal vcm 10
rrn vrefn_ideal vrefn 10

* INPUT
* +0.2 V differential through 200 ohm a side
vinp inp_src 0 1.0
vinn inn_src 0 0.8
rinp inp_src inp 200
rinn inn_src inn 200

* LOGIC
* c0 rises at 20 ns, 6.25 ns cycles; logic outputs 1.5 ns after their clk_bit edge.
* Prelude: rst1 low from 2 to 10 ns, frc1 high from 4 to 8 ns with ptr1 = 10101,
* so that every driver sets and every vcm gate boosts once before the conversion.
vclk clk_src 0 pulse(0 {vdd} 1.25n 100p 100p 3.025n 6.25n)
xbclk clk_src 0 0 vdds vdds clk sky130_fd_sc_hd__buf_2
vtrk trk_src 0 pwl(0 0 16.875n 0 16.975n {vdd} 41.875n {vdd} 41.975n 0)
xbtrk trk_src 0 0 vdds vdds trk sky130_fd_sc_hd__buf_2
ven en_src 0 {vdd}
xben en_src 0 0 vdds vdds en sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd} 40.25n {vdd} 40.35n 0 96.5n 0 96.6n {vdd})
xbrst rst_src 0 0 vdds vdds rst1 sky130_fd_sc_hd__buf_2
vfrc frc_src 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
xbfrc frc_src 0 0 vdds vdds frc1 sky130_fd_sc_hd__buf_2
vcal cal_src 0 0
xbcal cal_src 0 0 vdds vdds cal sky130_fd_sc_hd__buf_2
vp4 p4_src 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0 40.25n 0 40.35n {vdd} 46.5n {vdd} 46.6n 0)
vp3 p3_src 0 pwl(0 0 46.5n 0 46.6n {vdd} 52.75n {vdd} 52.85n 0)
vp2 p2_src 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0 52.75n 0 52.85n {vdd} 59n {vdd} 59.1n 0)
vp1 p1_src 0 pwl(0 0 59n 0 59.1n {vdd} 65.25n {vdd} 65.35n 0)
vp0 p0_src 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0 65.25n 0 65.35n {vdd} 71.5n {vdd} 71.6n 0)
xbp4 p4_src 0 0 vdds vdds ptr1_4 sky130_fd_sc_hd__buf_2
xbp3 p3_src 0 0 vdds vdds ptr1_3 sky130_fd_sc_hd__buf_2
xbp2 p2_src 0 0 vdds vdds ptr1_2 sky130_fd_sc_hd__buf_2
xbp1 p1_src 0 0 vdds vdds ptr1_1 sky130_fd_sc_hd__buf_2
xbp0 p0_src 0 0 vdds vdds ptr1_0 sky130_fd_sc_hd__buf_2

* DECISIONS
* return-to-zero pulses 1.5 ns into the high halves of c4..c8: up, down, none, up, up.
* Bit 2 gets no decision, as when cmp1 is still regenerating when clk falls, and must
* take D by default.
vdp dp_src 0 pwl(0 0 46.5n 0 46.6n {vdd} 48.4n {vdd} 48.5n 0
+ 65.25n 0 65.35n {vdd} 67.15n {vdd} 67.25n 0 71.5n 0 71.6n {vdd} 73.4n {vdd} 73.5n 0)
vdn dn_src 0 pwl(0 0 52.75n 0 52.85n {vdd} 54.65n {vdd} 54.75n 0)
xbdp dp_src 0 0 vdds vdds dp sky130_fd_sc_hd__buf_2
xbdn dn_src 0 0 vdds vdds dn sky130_fd_sc_hd__buf_2

* SAMPLERS AND LOADS
* samplers on their own supply, so that vdd feeds cdac1 alone
xsp inp topp trk en vdds 0 bootsw
xsn inn topn trk en vdds 0 bootsw
* cmp1 disabled and the amplifier precharging, as during the stage-1 decisions, on the
* stimulus supply so that their bias does not count in cdac1's power
xload_cmp topp topn clk 0 load_cmp_p load_cmp_n vdds 0 cmp1
xload_amp topp topn load_amp_p load_amp_n 0 vdds vcm vdds 0 resamp

xdut topp topn clk ptr1_4 ptr1_3 ptr1_2 ptr1_1 ptr1_0 dp dn q1_4 q1_3 q1_2 q1_1 q1_0 rst1 frc1 cal
+ vrefp vcm vrefn vdd 0 cdac1

* VCM SWITCH PROBE
* copy of the smallest driver with 10 uA forced into its bottom plate
xprobe probe_p probe_n clk ptr1_0 dp dn probe_q rst1 frc1 vrefp vcm vrefn vdds 0 cdac_bit sw=2.7
iprobe 0 probe_p 10u
cprobe_p probe_p 0 95f
cprobe_n probe_n 0 95f

.save v(topp) v(topn) v(dp) v(dn) v(q1_4) v(q1_3) v(q1_2) v(q1_1) v(q1_0) v(probe_p) v(vcm)
.save v(vrefp) v(vrefn) v(xdut.xbit0.vcm_gate) v(xdut.xbit4.vcm_gate) v(clk) v(trk)
.save i(vdd) i(vrp_src) i(vcm_src) i(vrn_src) v(vdd) v(xdut.bottom2p) v(xdut.bottom2n)
.tran 0.1n 104n
.control
run
let vd = v(topp) - v(topn)

* READ-BACK
meas tran qf4 find v(q1_4) at=9.5n
meas tran qf3 find v(q1_3) at=9.5n
meas tran qf2 find v(q1_2) at=9.5n
meas tran qf1 find v(q1_1) at=9.5n
meas tran qf0 find v(q1_0) at=9.5n
let q1_forced = 16*(qf4 gt 0.9) + 8*(qf3 gt 0.9) + 4*(qf2 gt 0.9) + 2*(qf1 gt 0.9) + (qf0 gt 0.9)
meas tran qc4 find v(q1_4) at=95n
meas tran qc3 find v(q1_3) at=95n
meas tran qc2 find v(q1_2) at=95n
meas tran qc1 find v(q1_1) at=95n
meas tran qc0 find v(q1_0) at=95n
let q1_code = 16*(qc4 gt 0.9) + 8*(qc3 gt 0.9) + 4*(qc2 gt 0.9) + 2*(qc1 gt 0.9) + (qc0 gt 0.9)
print q1_forced q1_code

* UNDECIDED BIT
* bit 2's bottom plates against the references that its read-back names, settled
meas tran qu2 find v(q1_2) at=95n
meas tran bu2p find v(xdut.bottom2p) at=95n
meas tran bu2n find v(xdut.bottom2n) at=95n
meas tran vrp_u find v(vrefp) at=95n
meas tran vrn_u find v(vrefn) at=95n
let up_v = max(abs(bu2p - vrn_u), abs(bu2n - vrp_u))
let down_v = max(abs(bu2p - vrp_u), abs(bu2n - vrn_u))
let undecided_v = (qu2 gt 0.9)*up_v + (qu2 le 0.9)*down_v
print undecided_v

* ALPHA
* from the settled end of the conversion: 7 units net subtracted
meas tran v_sampled find vd at=46n
meas tran v_end find vd at=95n
meas tran vrp_end find v(vrefp) at=95n
meas tran vrn_end find v(vrefn) at=95n
let unit_step = (vrp_end - vrn_end)/32
let alpha = (v_sampled - v_end)/(7*unit_step)
let cp1_ff = 32*2*6.75*6.75*(1/alpha - 1)
let lsb = 1.8*alpha/1024
print alpha cp1_ff

* SETTLING
* 16-unit step: bit 4 up in c4; 8-unit step: bit 3 down in c5; last step: bit 0 up in c8
meas tran t_step16 when v(dp)=0.9 rise=1
meas tran t_step8 when v(dn)=0.9 rise=1
meas tran t_last when v(dp)=0.9 rise=3
let t16 = t_step16 + 2.5n
let t8 = t_step8 + 2.5n
let tl = t_last + 2.5n
meas tran v16 find vd at=t16
meas tran v8 find vd at=t8
meas tran vl find vd at=tl
let settle16_lsb = abs(v16 - (v_sampled - 16*alpha*unit_step))/lsb
let settle8_lsb = abs(v8 - (v_sampled - 8*alpha*unit_step))/lsb
let settle_last_lsb = abs(vl - v_end)/lsb
print settle16_lsb settle8_lsb settle_last_lsb

* VCM SWITCH
meas tran v_probe find v(probe_p) at=38n
meas tran v_cm find v(vcm) at=38n
let rvcm_ohm = (v_probe - v_cm)/10u
meas tran vcm_gate_v find v(xdut.xbit0.vcm_gate) at=38n
meas tran vcm_gate_end find v(xdut.xbit4.vcm_gate) at=99n
print rvcm_ohm vcm_gate_v vcm_gate_end

* POWER
* conversion and return to vcm from 40 to 104 ns, the rest of the 100 ns period
* at the idle rate of 25 to 40 ns (clock running, drivers in reset)
meas tran q_dd integ i(vdd) from=40n to=104n
meas tran q_rp integ i(vrp_src) from=40n to=104n
meas tran q_cm integ i(vcm_src) from=40n to=104n
meas tran q_rn integ i(vrn_src) from=40n to=104n
meas tran q_idle integ i(vdd) from=25n to=40n
let vdd_v = v(vdd)[0]
let e_conv = -vdd_v*(q_dd + q_idle*36/15) - 1.35*q_rp - 0.9*q_cm - 0.45*q_rn
let vdd_uw = -1e13*vdd_v*(q_dd + q_idle*36/15)
let ref_uw = -1e13*(1.35*q_rp + 0.9*q_cm + 0.45*q_rn)
let power_uw = 1e13*e_conv
print vdd_uw ref_uw power_uw
.endc
.end
