resamp input offset with mismatch
.param vid=0
vdd vdd 0 {vdd}
vs vs 0 {vdd}

* REFERENCES
vrefp_src vrefp_src 0 1.35
vcm_src vcm_src 0 0.9
vrefn_src vrefn_src 0 0.45
rrefp vrefp_src vrefp 10
rcm vcm_src vcm 10
rrefn vrefn_src vrefn 10

* SOURCE
* 200 ohm a side through the samplers onto 1.1 pF of MIM standing for the stage-1 top plates
vcmi cmi 0 0.9
vres res 0 {vid}
epos sp cmi res 0 0.5
eneg sn cmi res 0 -0.5
rsp sp inp 200
rsn sn inn 200
xswp inp topp trk vs vdd 0 bootsw
xswn inn topn trk vs vdd 0 bootsw
xctp topp 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xctn topn 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* CONTROLS
* one conversion of the logic's sequence: track to c3, rst2 c3..c11, smp2 c4..c11,
* amp c9..c12, each edge 1 ns after its clock edge through a kit buffer
vtrk_src trk_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 22.875n {vdd} 22.975n 0)
xbtrk trk_src 0 0 vs vs trk sky130_fd_sc_hd__buf_2
vrst2_src rst2_src 0 pwl(0 0 19.75n 0 19.85n {vdd} 69.75n {vdd} 69.85n 0)
xbrst2 rst2_src 0 0 vs vs rst2 sky130_fd_sc_hd__buf_2
vsmp2_src smp2_src 0 pwl(0 0 26n 0 26.1n {vdd} 69.75n {vdd} 69.85n 0)
xbsmp2 smp2_src 0 0 vs vs smp2 sky130_fd_sc_hd__buf_2
vamp_src amp_src 0 pwl(0 0 57.25n 0 57.35n {vdd} 76n {vdd} 76.1n 0)
xbamp amp_src 0 0 vs vs amp sky130_fd_sc_hd__buf_2
* every cdac2 driver set once before rst2 rises, so that its vcm gate is boosted
vptr2_src ptr2_src 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
xbptr2 ptr2_src 0 0 vs vs ptr2 sky130_fd_sc_hd__buf_2
vclk2_src clk2_src 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
xbclk2 clk2_src 0 0 vs vs clk2 sky130_fd_sc_hd__buf_2
vdp2_src dp2_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 5n {vdd} 5.1n 0)
xbdp2 dp2_src 0 0 vs vs dp2 sky130_fd_sc_hd__buf_2
ven en 0 {vdd}

* DEVICE AND ITS LOADS
xdut topp topn resp resn amp en vcm vdd 0 resamp
xcdac2 resp resn t2p t2n clk2 smp2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 dp2 0 q6 q5 q4 q3 q2 q1 q0 rst2 0 0
+ vrefp vcm vrefn vdd 0 cdac2
xcmp2 t2p t2n 0 0 cmp_p cmp_n vdd 0 cmp2
.ic v(t2p)=1.1 v(t2n)=1.1

.save v(topp) v(topn) v(t2p) v(t2n) v(amp) v(xdut.go) v(vdd)
.tran 20p 69.7n 0 100p

.control
* the offset is the input at which the held residue crosses zero, from
* two runs of the same sample 10 mV apart
let vin = vector(2)
let vout = vector(2)
let tamp = vector(2)
let step = 10m
let k = 0
while k < 2
  let vk = k*step
  alterparam vid = $&vk
  reset
  run
  let vd = v(topp) - v(topn)
  let vq = v(t2p) - v(t2n)
  meas tran vi find vd at=56.25n
  meas tran vo find vq at=69.7n
  let half = v(vdd)[0]/2
  meas tran ta trig v(amp) val=$&half rise=1 targ v(xdut.go) val=$&half fall=1
  let vin[k] = vi
  let vout[k] = vo
  let tamp[k] = ta
  destroy all
  let k = k + 1
end
let gain = (vout[1] - vout[0])/(vin[1] - vin[0])
let offset_mv = 1e3*(vin[0] - vout[0]/gain)
let tamp_ns = 1e9*tamp[0]
print offset_mv gain tamp_ns
.endc
.end
