cdac2 code step, dither, settling and read-back
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* REFERENCES
vrp_src vrefp_ideal 0 1.35
vcm_src vcm_ideal 0 0.9
vrn_src vrefn_ideal 0 0.45
rrp vrefp_ideal vrefp 10
rcm vcm_ideal vcm 10
rrn vrefn_ideal vrefn 10

* AMPLIFIER OUTPUTS
* at vdd while precharged, falling from amp's rise (c9) to the held residue at
* 1.17 V common mode, back to vdd at amp's fall (c12); 300 ohm of output resistance
* 0.7 mV differential, about 0.1 code: away from every threshold in all four dither states
* 100 mV before c0 of conversion 0 for the warm-up decision
vresp resp_src 0 pwl(0 {vdd} 7.75n {vdd} 8.25n {vdd} 64n {vdd} 69n 1.17035 82.75n 1.17035
+ 83.25n {vdd} 164n {vdd} 169n 1.17035 182.75n 1.17035 183.25n {vdd} 264n {vdd} 269n 1.17035
+ 282.75n 1.17035 283.25n {vdd} 364n {vdd} 369n 1.17035 382.75n 1.17035 383.25n {vdd})
vresn resn_src 0 pwl(0 {vdd-0.1} 7.75n {vdd-0.1} 8.25n {vdd} 64n {vdd} 69n 1.16965 82.75n 1.16965
+ 83.25n {vdd} 164n {vdd} 169n 1.16965 182.75n 1.16965 183.25n {vdd} 264n {vdd} 269n 1.16965
+ 282.75n 1.16965 283.25n {vdd} 364n {vdd} 369n 1.16965 382.75n 1.16965 383.25n {vdd})
rresp resp_src outp 300
rresn resn_src outn 300

* LOGIC
* c0 of conversion n rises at n*100 ns + 6.25 ns; logic outputs 1.5 ns after their
* clk_bit edge; smp2 c4..c11, rst2 c3..c11, cmp2 enable c11..c2,
* ptr2 one-hot a cycle ahead of each decision (c11..c1 edges)
* Warm-up before conversion 0: smp2 closed from the start, so that the comparator
* sees the amplifier outputs; every driver takes one decision in c0 and is reset
* in c2, so that each vcm gate has been boosted once (the operating point leaves
* the boosters uncharged, and the first conversion read wrong at slow without it).
vclk clk_src 0 pulse(0 {vdd} 6.25n 100p 100p 3.025n 6.25n)
xbclk clk_src 0 0 vstim vstim clk sky130_fd_sc_hd__buf_2
vsmp smp_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 32.75n 0 32.85n {vdd} 76.5n {vdd} 76.6n 0
+ 132.75n 0 132.85n {vdd} 176.5n {vdd} 176.6n 0 232.75n 0 232.85n {vdd} 276.5n {vdd} 276.6n 0
+ 332.75n 0 332.85n {vdd} 376.5n {vdd} 376.6n 0)
xbsmp smp_src 0 0 vstim vstim smp2 sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 20.25n 0 20.35n {vdd} 76.5n {vdd} 76.6n 0 126.5n 0
+ 126.6n {vdd} 176.5n {vdd} 176.6n 0 226.5n 0 226.6n {vdd} 276.5n {vdd} 276.6n 0 326.5n 0
+ 326.6n {vdd} 376.5n {vdd} 376.6n 0 426.5n 0 426.6n {vdd})
xbrst rst_src 0 0 vstim vstim rst2 sky130_fd_sc_hd__buf_2
* In conversion 3 bit 3 gets no decision, as when cmp2 is still regenerating when clk falls,
* and must take D by default.
ven en_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 76.5n 0 76.6n {vdd} 120.25n {vdd} 120.35n 0
+ 176.5n 0 176.6n {vdd} 220.25n {vdd} 220.35n 0 276.5n 0 276.6n {vdd} 320.25n {vdd} 320.35n 0
+ 376.5n 0 376.6n {vdd} 395.25n {vdd} 395.35n 0 401.5n 0 401.6n {vdd} 420.25n {vdd} 420.35n 0)
xben en_src 0 0 vstim vstim en2 sky130_fd_sc_hd__buf_2
vp6 p6_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 76.5n 0 76.6n {vdd} 82.75n {vdd} 82.85n 0 176.5n 0
+ 176.6n {vdd} 182.75n {vdd} 182.85n 0 276.5n 0 276.6n {vdd} 282.75n {vdd} 282.85n 0 376.5n 0
+ 376.6n {vdd} 382.75n {vdd} 382.85n 0)
vp5 p5_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 82.75n 0 82.85n {vdd} 89n {vdd} 89.1n 0 182.75n 0
+ 182.85n {vdd} 189n {vdd} 189.1n 0 282.75n 0 282.85n {vdd} 289n {vdd} 289.1n 0 382.75n 0
+ 382.85n {vdd} 389n {vdd} 389.1n 0)
vp4 p4_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 89n 0 89.1n {vdd} 95.25n {vdd} 95.35n 0 189n 0
+ 189.1n {vdd} 195.25n {vdd} 195.35n 0 289n 0 289.1n {vdd} 295.25n {vdd} 295.35n 0 389n 0
+ 389.1n {vdd} 395.25n {vdd} 395.35n 0)
vp3 p3_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 95.25n 0 95.35n {vdd} 101.5n {vdd} 101.6n 0
+ 195.25n 0 195.35n {vdd} 201.5n {vdd} 201.6n 0 295.25n 0 295.35n {vdd} 301.5n {vdd} 301.6n 0
+ 395.25n 0 395.35n {vdd} 401.5n {vdd} 401.6n 0)
vp2 p2_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 101.5n 0 101.6n {vdd} 107.75n {vdd} 107.85n 0
+ 201.5n 0 201.6n {vdd} 207.75n {vdd} 207.85n 0 301.5n 0 301.6n {vdd} 307.75n {vdd} 307.85n 0
+ 401.5n 0 401.6n {vdd} 407.75n {vdd} 407.85n 0)
vp1 p1_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 107.75n 0 107.85n {vdd} 114n {vdd} 114.1n 0
+ 207.75n 0 207.85n {vdd} 214n {vdd} 214.1n 0 307.75n 0 307.85n {vdd} 314n {vdd} 314.1n 0
+ 407.75n 0 407.85n {vdd} 414n {vdd} 414.1n 0)
vp0 p0_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0 114n 0 114.1n {vdd} 120.25n {vdd} 120.35n 0 214n 0
+ 214.1n {vdd} 220.25n {vdd} 220.35n 0 314n 0 314.1n {vdd} 320.25n {vdd} 320.35n 0 414n 0
+ 414.1n {vdd} 420.25n {vdd} 420.35n 0)
xbp6 p6_src 0 0 vstim vstim ptr2_6 sky130_fd_sc_hd__buf_2
xbp5 p5_src 0 0 vstim vstim ptr2_5 sky130_fd_sc_hd__buf_2
xbp4 p4_src 0 0 vstim vstim ptr2_4 sky130_fd_sc_hd__buf_2
xbp3 p3_src 0 0 vstim vstim ptr2_3 sky130_fd_sc_hd__buf_2
xbp2 p2_src 0 0 vstim vstim ptr2_2 sky130_fd_sc_hd__buf_2
xbp1 p1_src 0 0 vstim vstim ptr2_1 sky130_fd_sc_hd__buf_2
xbp0 p0_src 0 0 vstim vstim ptr2_0 sky130_fd_sc_hd__buf_2
* dither state n in conversion n, changed at c6 while smp2 is closed
vdth1 dth1_src 0 pwl(0 0 245.25n 0 245.35n {vdd})
vdth0 dth0_src 0 pwl(0 0 145.25n 0 145.35n {vdd} 245.25n {vdd} 245.35n 0 345.25n 0 345.35n {vdd})
xbdth1 dth1_src 0 0 vstim vstim dth_1 sky130_fd_sc_hd__buf_2
xbdth0 dth0_src 0 0 vstim vstim dth_0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST AND ITS COMPARATOR
xdut outp outn t2p t2n clk smp2 ptr2_6 ptr2_5 ptr2_4 ptr2_3 ptr2_2 ptr2_1 ptr2_0 dp dn
+ q2_6 q2_5 q2_4 q2_3 q2_2 q2_1 q2_0 rst2 dth_1 dth_0 vrefp vcm vrefn vdd 0 cdac2
xcmp t2p t2n clk en2 dp dn vdd 0 cmp2
cw_dp dp 0 5f  ; 50 um
cw_dn dn 0 5f  ; 50 um

* READ-BACK LOAD
* one logic input a bit
xr6 q2_6 0 0 vstim vstim r6 sky130_fd_sc_hd__buf_2
xr5 q2_5 0 0 vstim vstim r5 sky130_fd_sc_hd__buf_2
xr4 q2_4 0 0 vstim vstim r4 sky130_fd_sc_hd__buf_2
xr3 q2_3 0 0 vstim vstim r3 sky130_fd_sc_hd__buf_2
xr2 q2_2 0 0 vstim vstim r2 sky130_fd_sc_hd__buf_2
xr1 q2_1 0 0 vstim vstim r1 sky130_fd_sc_hd__buf_2
xr0 q2_0 0 0 vstim vstim r0 sky130_fd_sc_hd__buf_2

.save v(t2p) v(t2n) v(dp) v(dn) v(clk) v(smp2) v(rst2) v(vdd)
.save v(q2_6) v(q2_5) v(q2_4) v(q2_3) v(q2_2) v(q2_1) v(q2_0) v(xdut.dap) v(xdut.dbn)
.save v(xdut.b3p) v(xdut.b3n) v(vrefp) v(vrefn)
* a bounded step: a long step ending on a logic edge stops the run
* the default truncation tolerance let regeneration steps of 0.5 ns flip decisions at slow
.options trtol=1
.tran 100p 426n 0 0.5n
.control
run
let vd = v(t2p) - v(t2n)
let dd = v(dp) + v(dn)
let vh = v(vdd)[0]/2

* CODE STEP
* the 1-unit capacitor switches on the decision in c1; both sides read in reset;
* conversions 0-2
meas tran vb0 find vd at=112.35n
meas tran va0 find vd at=118.65n
meas tran vb1 find vd at=212.35n
meas tran va1 find vd at=218.65n
meas tran vb2 find vd at=312.35n
meas tran va2 find vd at=318.65n
let q = (abs(va0-vb0) + abs(va1-vb1) + abs(va2-vb2))/3
let q_mv = 1000*q
print q_mv

* DITHER
* top plates after smp2 has opened and the dither has moved, before the first decision
meas tran vs0 find vd at=81.05n
meas tran vs1 find vd at=181.05n
meas tran vs2 find vd at=281.05n
meas tran vs3 find vd at=381.05n
let dither1_codes = (vs1 - vs0)/q
let dither2_codes = (vs2 - vs0)/q
let dither3_codes = (vs3 - vs0)/q
print dither1_codes dither2_codes dither3_codes

* STILLNESS
* extremes while smp2 is closed, from before the dither change to smp2's fall,
* against conversion 0 (dither 0 throughout)
meas tran hi0 max vd from=44.75n to=76.35n
meas tran lo0 min vd from=44.75n to=76.35n
meas tran hi1 max vd from=144.75n to=176.35n
meas tran lo1 min vd from=144.75n to=176.35n
meas tran hi2 max vd from=244.75n to=276.35n
meas tran lo2 min vd from=244.75n to=276.35n
meas tran hi3 max vd from=344.75n to=376.35n
meas tran lo3 min vd from=344.75n to=376.35n
meas tran end0 find vd at=76.25n
meas tran end1 find vd at=176.25n
meas tran end2 find vd at=276.25n
meas tran end3 find vd at=376.25n
let move1 = max(max(abs(hi1-hi0), abs(lo1-lo0)), abs(end1-end0))
let move2 = max(max(abs(hi2-hi0), abs(lo2-lo0)), abs(end2-end0))
let move3 = max(max(abs(hi3-hi0), abs(lo3-lo0)), abs(end3-end0))
let dither_still_mv = 1000*max(max(move1, move2), move3)
print dither_still_mv

* SETTLING
* 2.5 ns after the c1 decision against the level held before rst2
meas tran td0 when dd=vh rise=1 td=112.55n
meas tran td1 when dd=vh rise=1 td=212.55n
meas tran td2 when dd=vh rise=1 td=312.55n
let tx0 = td0 + 2.5n
let tx1 = td1 + 2.5n
let tx2 = td2 + 2.5n
meas tran vx0 find vd at=tx0
meas tran vx1 find vd at=tx1
meas tran vx2 find vd at=tx2
meas tran vf0 find vd at=125.75n
meas tran vf1 find vd at=225.75n
meas tran vf2 find vd at=325.75n
let e01 = max(abs(vx0-vf0), abs(vx1-vf1))
let settle_last_codes = max(e01, abs(vx2-vf2))/q
print settle_last_codes

* READ-BACK
* conversion 0; the expected code quantises the measured top plates
meas tran b6 find v(q2_6) at=125.75n
meas tran b5 find v(q2_5) at=125.75n
meas tran b4 find v(q2_4) at=125.75n
meas tran b3 find v(q2_3) at=125.75n
meas tran b2 find v(q2_2) at=125.75n
meas tran b1 find v(q2_1) at=125.75n
meas tran b0 find v(q2_0) at=125.75n
let d2 = 64*(b6 gt vh) + 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let d2_input_codes = vs0/q
let d2_expected = 64 + floor(d2_input_codes)
let d2_error = d2 - d2_expected
print d2 d2_expected d2_error d2_input_codes
* weights: the top-plate travel of conversion 0 against its own bit decisions
let wsum = 32*(2*(b6 gt vh)-1) + 16*(2*(b5 gt vh)-1) + 8*(2*(b4 gt vh)-1) + 4*(2*(b3 gt vh)-1) + 2*(2*(b2 gt vh)-1) + (2*(b1 gt vh)-1)
let q_swing_mv = 1000*(vs0 - vf0)/wsum
print q_swing_mv

* UNDECIDED BIT
* bit 3 of conversion 3: its bottom plates against the references that its read-back names
meas tran qu3 find v(q2_3) at=425.75n
meas tran bu3p find v(xdut.b3p) at=425.75n
meas tran bu3n find v(xdut.b3n) at=425.75n
meas tran vrp_u find v(vrefp) at=425.75n
meas tran vrn_u find v(vrefn) at=425.75n
let up_v = max(abs(bu3p - vrn_u), abs(bu3n - vrp_u))
let down_v = max(abs(bu3p - vrp_u), abs(bu3n - vrn_u))
let undecided_v = (qu3 gt vh)*up_v + (qu3 le vh)*down_v
print undecided_v
.endc
.end
