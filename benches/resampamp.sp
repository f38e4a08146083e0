resamp amplify time and gain into the stage-2 array's capacitance
.param vid=10m
vdd vdd 0 {vdd}

* INPUTS
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 10
* 200 ohm into about 2.6 pF of MIM a side, a little under the stage-1 top plates
vip inps 0 {0.9 + vid/2}
vin inns 0 {0.9 - vid/2}
rinp inps inp 200
rinn inns inn 200
xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* CONTROLS
* amp rises after 10 ns of precharge, edges of 100 ps
vamp amp 0 pwl(0 0 10n 0 10.1n {vdd})
ven en 0 {vdd}

* DEVICE AND LOAD
* 1.3 pF of MIM a side stands for the stage-2 array and its sampling switches
xdut inp inn outp outn amp en vcm vdd 0 resamp
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.save v(outp) v(outn) v(amp) v(xdut.go) v(vdd)
.tran 20p 24n

.control
* gain from two runs of opposite input, read 12 ns after amp rises
let vout = vector(2)
let tamp = vector(2)
let k = 0
while k < 2
  let vk = (1 - 2*k)*10m
  alterparam vid = $&vk
  reset
  run
  let vd = v(outp) - v(outn)
  meas tran vo find vd at=22n
  let half = v(vdd)[0]/2
  meas tran ta trig v(amp) val=$&half rise=1 targ v(xdut.go) val=$&half fall=1
  let vout[k] = vo
  let tamp[k] = ta
  destroy all
  let k = k + 1
end
let gain = (vout[0] - vout[1])/20m
let tamp_ns = 1e9*vecmax(tamp)
print gain tamp_ns
.endc
.end
