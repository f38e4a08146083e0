cmp2 input offset by bisection at 1.1 V and 1.6 V common mode
.param tclk=6.25n
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* REFERENCES
vrp vrpsrc 0 1.35
rrp vrpsrc vrefp 10
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 10
vrn vrnsrc 0 0.45
rrn vrnsrc vrefn 10

* INPUT
* 200 ohm per side into the top plates of cdac2, drawn as its MIM units with
* their bottom plates on the bit drivers (b6..b1), the fixed unit and the span
vic vicsrc 0 1.1
epos inpsrc vicsrc vidsrc 0 0.5
eneg innsrc vicsrc vidsrc 0 -0.5
vid vidsrc 0 0
rinp inpsrc inp 200
rinn innsrc inn 200
xcp6 inp b6p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xcp5 inp b5p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xcp4 inp b4p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xcp3 inp b3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xcp2 inp b2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xcp1 inp b1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpu inp vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcps inp vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcn6 inn b6n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32
xcn5 inn b5n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xcn4 inn b4n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xcn3 inn b3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xcn2 inn b2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xcn1 inn b1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnu inn vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcns inn vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* CLOCK, ENABLE AND DRIVER CONTROLS
* one decision from a clean precharge; the drivers leave reset before it and
* point at the seventh decision, whose driver moves no capacitor
vclk clksrc 0 pulse(0 {vdd} 0.3n 100p 100p {tclk/2-100p} {tclk} 1)
xbclk clksrc 0 0 vstim vstim clk sky130_fd_sc_hd__buf_2
xben vstim 0 0 vstim vstim en sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xbrst rstsrc 0 0 vstim vstim rst2 sky130_fd_sc_hd__buf_2
xbptr vstim 0 0 vstim vstim ptr0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn clk en outp outn vdd 0 cmp2

* LOAD
* the seven bit drivers of cdac2 on outp/outn
xb6 b6p b6n clk 0 outp outn q6 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb5 b5p b5n clk 0 outp outn q5 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb4 b4p b4n clk 0 outp outn q4 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb3 b3p b3n clk 0 outp outn q3 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb2 b2p b2n clk 0 outp outn q2 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb1 b1p b1n clk 0 outp outn q1 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit
xb0 b0p b0n clk ptr0 outp outn q0 rst2 0 vrefp vcm vrefn vdd 0 cdac_bit

.save v(outp) v(outn) v(vdd)
.control
* decision read 2.5 ns after the clock edge; at each common mode the offset
* is the input at which outp starts to win, searched over +-16 mV to 62.5 uV
let vics = vector(2)
let vics[0] = 1.1
let vics[1] = 1.6
let offsets = vector(2)
let undecided = 0
let j = 0
while j < 2
  let vicj = vics[j]
  alter vic dc = $&vicj
  let lo = -16m
  let hi = 16m
  let k = 0
  while k < 9
    let mid = (lo + hi)/2
    alter vid dc = $&mid
    tran 20p 2.9n
    let vh = v(vdd)[0]/2
    meas tran vp find v(outp) at=2.8n
    meas tran vn find v(outn) at=2.8n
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
  let offsets[j] = (lo + hi)/2
  let j = j + 1
end
let offset_lo_mv = 1e3*offsets[0]
let offset_hi_mv = 1e3*offsets[1]
print offset_lo_mv offset_hi_mv undecided

* the common mode with the larger offset, referred to the stage-1 input
* through the residue gain at tt (resamp bench, gain over the residue range, 8.93)
let gain_tt = 8.93
let worst = offsets[0]
if abs(offsets[1]) > abs(offsets[0])
  let worst = offsets[1]
end
let offset_mv = 1e3*worst
let offset_s1_mv = offset_mv/gain_tt
print offset_mv offset_s1_mv
.endc
.end
