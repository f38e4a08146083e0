cmp1 decision time, clock gate, reset levels and energy
.param vid=1m tclk=6.25n
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* INPUT
* 200 ohm per side into the top-plate capacitance of cdac1, one 2.9 pF MIM a side
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 10
epos inpsrc vcm vidsrc 0 0.5
eneg innsrc vcm vidsrc 0 -0.5
vid vidsrc 0 pwl(0 {vid} 23n {vid} 23.1n {-vid}) ac 1
rinp inpsrc inp 200
rinn innsrc inn 200
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* CLOCK AND ENABLE
* clk_bit for eight cycles, then stopped low as in power-down
* en rises 1 ns after the edge of cycle 1 and falls 1 ns after that of cycle 5
vclk clksrc 0 pulse(0 {vdd} 0.5n 100p 100p {tclk/2-100p} {tclk} 8)
xbclk clksrc 0 0 vstim vstim clk sky130_fd_sc_hd__buf_2
ven ensrc 0 pwl(0 0 7.75n 0 7.85n {vdd} 32.75n {vdd} 32.85n 0)
xben ensrc 0 0 vstim vstim en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* zero-volt sources read the input current for the input capacitance
vsensep inp inpd 0
vsensen inn innd 0
xdut inpd innd clk en outp outn vdd 0 cmp1

* LOAD
* dp/dn of five cdac_bit drivers: one NAND input each, plus 60 um of wire
xlp1 outp vstim 0 0 vstim vstim lp1 sky130_fd_sc_hd__nand2_1
xlp2 outp vstim 0 0 vstim vstim lp2 sky130_fd_sc_hd__nand2_1
xlp3 outp vstim 0 0 vstim vstim lp3 sky130_fd_sc_hd__nand2_1
xlp4 outp vstim 0 0 vstim vstim lp4 sky130_fd_sc_hd__nand2_1
xlp5 outp vstim 0 0 vstim vstim lp5 sky130_fd_sc_hd__nand2_1
xln1 outn vstim 0 0 vstim vstim ln1 sky130_fd_sc_hd__nand2_1
xln2 outn vstim 0 0 vstim vstim ln2 sky130_fd_sc_hd__nand2_1
xln3 outn vstim 0 0 vstim vstim ln3 sky130_fd_sc_hd__nand2_1
xln4 outn vstim 0 0 vstim vstim ln4 sky130_fd_sc_hd__nand2_1
xln5 outn vstim 0 0 vstim vstim ln5 sky130_fd_sc_hd__nand2_1
cw_outp outp 0 6f
cw_outn outn 0 6f

* MEMORY
* two more comparators on their own supply, off in the first run: a decision of
* +30 mV (the first) or -30 mV (the second) in cycle 0, then the input of cycle 1
* searched for the threshold (added in both cycles); 0.9 V common mode; load of
* five NAND inputs and 60 um of wire as a plain capacitor
.param memory_on=0
vddm vddm 0 {vdd}
vmen mensrc 0 {memory_on*vdd}
xbmen mensrc 0 0 vstim vstim men sky130_fd_sc_hd__buf_2
xbmclk clksrc 0 0 vstim vstim mclk sky130_fd_sc_hd__buf_2
vmcm mcmsrc 0 0.9
rmcm mcmsrc mcm 10
vmprevious mpprevious mpnext pwl(0 30m 4.1n 30m 4.2n 0)
vmpnext mpnext 0 0
empp mppsrc mcm mpprevious 0 0.5
empn mpnsrc mcm mpprevious 0 -0.5
rmpp mppsrc mpp 200
rmpn mpnsrc mpn 200
xcmpp mpp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcmpn mpn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmemory_positive mpp mpn mclk men mpoutp mpoutn vddm 0 cmp1
cmpoutp mpoutp 0 19f
cmpoutn mpoutn 0 19f
vmnprevious mnprevious mnnext pwl(0 -30m 4.1n -30m 4.2n 0)
vmnnext mnnext 0 0
emnp mnpsrc mcm mnprevious 0 0.5
emnn mnnsrc mcm mnprevious 0 -0.5
rmnp mnpsrc mnp 200
rmnn mnnsrc mnn 200
xcmnp mnp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcmnn mnn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmemory_negative mnp mnn mclk men mnoutp mnoutn vddm 0 cmp1
cmnoutp mnoutp 0 19f
cmnoutn mnoutn 0 19f

.save v(clk) v(en) v(outp) v(outn) v(xdut.ck) i(vdd) v(vdd) v(inp) i(vsensep) v(mpoutp) v(mnoutp)
.tran 5p 60n

.control
run
let vh = v(vdd)[0]/2
let t0 = 0.5n
let tc = 6.25n
* decision time, +1 mV in cycle 2, -1 mV in cycle 4
let ta = t0 + 2*tc
let tb = t0 + 4*tc
meas tran tdec_p trig v(clk) val=$&vh rise=1 td=$&ta targ v(outp) val=$&vh rise=1 td=$&ta
meas tran tdec_n trig v(clk) val=$&vh rise=1 td=$&tb targ v(outn) val=$&vh rise=1 td=$&tb
let tdec_ns = 1e9*max(tdec_p, tdec_n)
print tdec_ns
* return to zero: clk falling to the winning output at 50%, cycle 2
meas tran trz trig v(clk) val=$&vh fall=1 td=$&ta targ v(outp) val=$&vh fall=1 td=$&ta
let trz_ns = 1e9*trz
print trz_ns
* the losing output stays low through cycles 2-3 (+1 mV) and 4-5 (-1 mV)
let g2 = t0 + 6*tc
meas tran wrong_p max v(outn) from=$&ta to=$&tb
meas tran wrong_n max v(outp) from=$&tb to=$&g2
let wrong_side_v = max(wrong_p, wrong_n)
print wrong_side_v
* both outputs low in reset: low halves of cycles 3 and 4, from 1 ns after the fall
let r1 = t0 + 3.5*tc + 1n
let r2 = t0 + 4*tc
let r3 = t0 + 4.5*tc + 1n
let r4 = t0 + 5*tc
meas tran rst_p max v(outp) from=$&r1 to=$&r2
meas tran rst_n max v(outn) from=$&r3 to=$&r4
let reset_out_v = max(rst_p, rst_n)
print reset_out_v
* clock gate: cycles 0-1 and 6-7 with en low give no internal clock
let g1 = t0 + 2*tc
let g3 = t0 + 8*tc
meas tran gate_a max v(xdut.ck) from=0 to=$&g1
meas tran gate_b max v(xdut.ck) from=$&g2 to=$&g3
meas tran gate_oa max v(outp) from=$&g2 to=$&g3
meas tran gate_ob max v(outn) from=$&g2 to=$&g3
let gated_clock_v = max(gate_a, gate_b)
let gated_out_v = max(gate_oa, gate_ob)
print gated_clock_v gated_out_v
* energy: decision cycles 2-5, idle cycles 6-7 with en low, power-down with clk stopped
meas tran q_dec integ i(vdd) from=$&ta to=$&g2
meas tran q_idle integ i(vdd) from=$&g2 to=$&g3
let p1 = t0 + 8*tc + 2n
meas tran i_pd avg i(vdd) from=$&p1 to=60n
let e_decision_fj = -1e15*q_dec*v(vdd)[0]/4
let e_idle_fj = -1e15*q_idle*v(vdd)[0]/2
let i_pd_na = -1e9*i_pd
* five decisions and eleven idle cycles a conversion at 10 MS/s
let p_conv_uw = 1e-9*(5*e_decision_fj + 11*e_idle_fj)*1e7
print e_decision_fj e_idle_fj p_conv_uw i_pd_na
* input capacitance a side in reset, as cdac1's top plate sees it while settling
ac lin 1 10meg 10meg
let cin_ff = 1e15*abs(imag(i(vsensep)))/(2*pi*10e6*abs(v(inp)))
print cin_ff
* memory of the previous decision: the threshold after a +30 mV decision less
* the threshold after a -30 mV one, both by bisection over +-5 mV to 40 uV
alterparam memory_on = 1
reset
setplot const
let plo = -5m
let phi = 5m
let nlo = -5m
let nhi = 5m
let k = 0
while k < 8
  let pmid = (plo + phi)/2
  let nmid = (nlo + nhi)/2
  alter vmpnext dc = $&pmid
  alter vmnnext dc = $&nmid
  tran 10p 9.6n
  meas tran mpp find v(mpoutp) at=9.5n
  meas tran mnp find v(mnoutp) at=9.5n
  if mpp > v(vdd)[0]/2
    let phi = pmid
  else
    let plo = pmid
  end
  if mnp > v(vdd)[0]/2
    let nhi = nmid
  else
    let nlo = nmid
  end
  destroy all
  let k = k + 1
end
let memory_mv = 1e3*(plo + phi - nlo - nhi)/2
print memory_mv
.endc
.end
