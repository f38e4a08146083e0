cmp1 input offset by bisection
.param vos=0 tclk=6.25n
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* INPUT
* 200 ohm per side into the top-plate capacitance of cdac1
* (plain 0.6 pF capacitors stand for the 32 units of each side)
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 10
epos inpsrc vcm vidsrc 0 0.5
eneg innsrc vcm vidsrc 0 -0.5
vid vidsrc 0 {vos}
rinp inpsrc inp 200
rinn innsrc inn 200
ctopp inp 0 0.6p
ctopn inn 0 0.6p

* CLOCK AND ENABLE
* one decision from a clean precharge
vclk clksrc 0 pulse(0 {vdd} 0.5n 100p 100p {tclk/2-100p} {tclk} 1)
xbclk clksrc 0 0 vstim vstim clk sky130_fd_sc_hd__buf_2
xben vstim 0 0 vstim vstim en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn clk en outp outn vdd 0 cmp1

* LOAD
* dp/dn of five cdac_bit drivers: five NAND inputs of 2.5 fF and 60 um of
* wire, as a plain capacitor to keep each search step short
cload_p outp 0 19f
cload_n outn 0 19f

.save v(outp) v(outn) v(vdd)
.tran 10p 3.5n

.control
* decision read 2.9 ns after the clock edge; the offset is the input at
* which outp starts to win, searched over +-25 mV to 25 uV
let lo = -25m
let hi = 25m
let undecided = 0
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alterparam vos = $&mid
  reset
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
