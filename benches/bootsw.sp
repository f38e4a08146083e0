bootsw settling, distortion, isolation
vdd vdd 0 {vdd}
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 10

* CLOCKS
* trk 10 MHz, high 25 ns from 5 ns; en high except for the isolation pair
vtrk trk_src 0 pulse(0 {vdd} 5n 100p 100p 24.9n 100n)
xbtrk trk_src 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
voff off_src 0 0
xboff off_src 0 0 vdd vdd en_low sky130_fd_sc_hd__buf_2

* SETTLING PAIR
* full-scale step during the hold, so the second track starts from the opposite extreme
vstp step_p 0 pwl(0 0.5 50n 0.5 50.1n 1.3)
vstn step_n 0 pwl(0 1.3 50n 1.3 50.1n 0.5)
rsp step_p sin_p 200
rsn step_n sin_n 200
xsp sin_p sout_p trk en vdd 0 bootsw
xsn sin_n sout_n trk en vdd 0 bootsw
* one side of cdac1: 32 units of 6.6 x 6.6 um as one plate, and 0.1 pF of
* comparator and amplifier gates, switch junctions and top-plate wiring
xcsp sout_p vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcsn sout_n vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38
cpp sout_p vcm 0.1p
cpn sout_n vcm 0.1p

* DISTORTION PAIR
* -1 dBFS at 15/32 of 10 MS/s, coherent over 32 samples
vdp dist_p 0 sin(0.9 0.3565 4.6875meg 0 0 0)
vdn dist_n 0 sin(0.9 -0.3565 4.6875meg 0 0 0)
rdp dist_p din_p 200
rdn dist_n din_n 200
xdp din_p dout_p trk en vdd 0 bootsw
xdn din_n dout_n trk en vdd 0 bootsw
xcdp dout_p vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcdn dout_n vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38
cpdp dout_p vcm 0.1p
cpdn dout_n vcm 0.1p

* ISOLATION
vip iso_src 0 sin(0.9 0.3565 5meg 0 0 0)
rip iso_src iso_in 200
xip iso_in iso_out trk en_low vdd 0 bootsw
xcip iso_out vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38
cpip iso_out vcm 0.1p

.save v(trk) v(sin_p) v(sin_n) v(sout_p) v(sout_n) v(step_p) v(step_n)
.save v(dout_p) v(dout_n) v(iso_out) v(iso_in)
.save v(xdp.gate) v(xdp.boot_top) v(xdp.boot_bottom) v(xdp.pgate) v(xdp.discharge) v(din_p) v(xdp.phase_on)
.save v(xdp.phase_off) v(xdp.phase_late) v(vdd)
.ic v(iso_out)=0.9
.tran 0.2n 3.23u
.control
run
* SETTLING
meas tran tsamp2 when v(trk)=0.9 fall=2
let sdiff = v(sout_p)-v(sout_n)
let srcdiff = v(step_p)-v(step_n)
meas tran vdiff_out find sdiff at=tsamp2
meas tran vdiff_src find srcdiff at=tsamp2
let lsb = 1.8*0.92/1024
let settle_lsb = abs(vdiff_out - vdiff_src)/lsb
print settle_lsb
meas tran vhold find sdiff at=180n
let pedestal_mv = (vhold - vdiff_src)*1000
print pedestal_mv

* DISTORTION
* held differential samples 10 ns after each sampling edge, DFT of 32
let hre = vector(6)*0
let him = vector(6)*0
let k = 0
while k < 32
  let tk = 40n + k*100n
  let m = (time gt tk-0.5n) * (time lt tk+0.5n)
  let yk = mean((v(dout_p)-v(dout_n))*m)/mean(m)
  let h = 1
  while h < 6
    let ph = 2*pi*h*15*k/32
    let hre[h] = hre[h] + yk*cos(ph)
    let him[h] = him[h] + yk*sin(ph)
    let h = h + 1
  end
  let k = k + 1
end
let amp = sqrt(hre*hre + him*him)*2/32
let fund_v = amp[1]
let hd2_db = 20*log10(amp[2]/amp[1])
let hd3_db = 20*log10(amp[3]/amp[1])
let thd_db = 10*log10((amp[2]^2 + amp[3]^2 + amp[4]^2 + amp[5]^2)/amp[1]^2)
print fund_v hd2_db hd3_db thd_db

* ISOLATION
* 5 MHz component over 1-3 us; the trk edges sit at 10 MHz harmonics
let win = (time ge 1u) * (time le 3u)
let cw = cos(2*pi*5e6*time)*win
let sw = sin(2*pi*5e6*time)*win
let ire = integ(v(iso_in)*cw)
let iim = integ(v(iso_in)*sw)
let ore = integ(v(iso_out)*cw)
let oim = integ(v(iso_out)*sw)
let n = length(time) - 1
let iso_in_v = sqrt(ire[n]^2 + iim[n]^2)*2/2u
let iso_out_v = sqrt(ore[n]^2 + oim[n]^2)*2/2u
let isolation_db = 20*log10(iso_out_v/iso_in_v)
print iso_in_v iso_out_v
print isolation_db

* GATE STRESS
* after the first track, which starts from the operating point
let late = time gt 50n
let s1 = late*abs(v(xdp.gate)-v(din_p))
let s2 = late*abs(v(xdp.gate)-v(dout_p))
let s3 = late*abs(v(xdp.boot_top)-v(xdp.pgate))
let s4 = late*abs(v(xdp.gate)-v(xdp.pgate))
let s5 = late*abs(v(xdp.gate)-v(xdp.boot_bottom))
let s6 = late*abs(v(xdp.gate)-v(vdd))
let s7 = late*abs(v(xdp.boot_top)-v(xdp.gate))
let s8 = late*abs(v(vdd)-v(xdp.discharge))
let s9 = late*abs(v(xdp.phase_on)-v(xdp.boot_bottom))
let s10 = late*abs(v(xdp.phase_late)-v(xdp.boot_bottom))
let s11 = late*abs(v(xdp.phase_on)-v(xdp.pgate))
let s12 = late*abs(v(xdp.phase_off)-v(xdp.discharge))
let s13 = late*max(abs(v(xdp.phase_off)), abs(v(xdp.phase_off)-v(vdd)))
let s14 = late*max(abs(v(xdp.phase_on)), abs(v(xdp.phase_on)-v(vdd)))
let s15 = late*abs(v(xdp.phase_late))
let vlist = vector(15)*0
let vlist[10] = vecmax(s1)
let vlist[0] = vecmax(s2)
let vlist[1] = vecmax(s3)
let vlist[2] = vecmax(s4)
let vlist[3] = vecmax(s5)
let vlist[4] = vecmax(s6)
let vlist[5] = vecmax(s7)
let vlist[6] = vecmax(s8)
let vlist[7] = vecmax(s9)
let vlist[8] = vecmax(s10)
let vlist[9] = vecmax(s11)
let vlist[11] = vecmax(s12)
let vlist[12] = vecmax(s13)
let vlist[13] = vecmax(s14)
let vlist[14] = vecmax(s15)
let vgs_max_v = vecmax(vlist)
let vgs_margin_v = v(vdd)[0] - vgs_max_v
print vgs_max_v vgs_margin_v
.endc
.end
