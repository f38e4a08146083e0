cmp1 input offset by bisection
.param tclk=6.25n
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* INPUT
* 200 ohm per side into cdac1's 32 units a side, bottom plates at vcm
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 10
epos inpsrc vcm vidsrc 0 0.5
eneg innsrc vcm vidsrc 0 -0.5
vid vidsrc 0 0
rinp inpsrc inp 200
rinn innsrc inn 200
xunitp_0 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_1 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_2 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_3 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_4 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_5 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_6 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_7 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_8 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_9 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_10 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_11 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_12 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_13 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_14 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_15 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_16 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_17 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_18 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_19 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_20 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_21 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_22 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_23 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_24 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_25 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_26 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_27 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_28 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_29 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_30 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitp_31 inp vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_0 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_1 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_2 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_3 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_4 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_5 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_6 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_7 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_8 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_9 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_10 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_11 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_12 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_13 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_14 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_15 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_16 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_17 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_18 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_19 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_20 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_21 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_22 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_23 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_24 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_25 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_26 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_27 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_28 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_29 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_30 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xunitn_31 inn vcm sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* CLOCK AND ENABLE
* one decision from a clean precharge
vclk clksrc 0 pulse(0 {vdd} 0.5n 100p 100p {tclk/2-100p} {tclk} 1)
xbclk clksrc 0 0 vstim vstim clk sky130_fd_sc_hd__buf_2
xben vstim 0 0 vstim vstim en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn clk en outp outn vdd 0 cmp1

* LOAD
* cdac1's five drivers with the last bit pointed, out of reset before the clock edge
vrefp_src vrefp_src 0 1.35
vrefn_src vrefn_src 0 0.45
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
vrst rstsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
xbrst rstsrc 0 0 vstim vstim rst sky130_fd_sc_hd__buf_2
xbit4 b4p b4n clk 0 outp outn q4 rst 0 vrefp vcm vrefn vdd 0 cdac_bit sw=11
xbit3 b3p b3n clk 0 outp outn q3 rst 0 vrefp vcm vrefn vdd 0 cdac_bit sw=5.5
xbit2 b2p b2n clk 0 outp outn q2 rst 0 vrefp vcm vrefn vdd 0 cdac_bit sw=2.7
xbit1 b1p b1n clk 0 outp outn q1 rst 0 vrefp vcm vrefn vdd 0 cdac_bit sw=2.7
xbit0 b0p b0n clk vstim outp outn q0 rst 0 vrefp vcm vrefn vdd 0 cdac_bit sw=2.7
* route to the array
cw_outp outp 0 5f
cw_outn outn 0 5f

.save v(outp) v(outn) v(vdd)
* a 25 ps step bound: at 10 ps no offset moved by more than the search's last step, 24 uV
.tran 10p 3.5n 0 25p

.control
* decision read 2.9 ns after the clock edge; the offset is the input at
* which outp starts to win, searched over +-25 mV to 25 uV
let lo = -25m
let hi = 25m
let undecided = 0
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alter vid dc = $&mid
  run
  let vh = v(vdd)[0]/2
  meas tran vp find v(outp) at=3.4n
  meas tran vn find v(outn) at=3.4n
  if vp > vh
    let hi = mid
  else
    let lo = mid
  end
  if abs(vp - vn) < vh
    let undecided = undecided + 1
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1e3*(lo + hi)/2
print offset_mv undecided
.endc
.end
