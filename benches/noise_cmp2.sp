cmp2 input noise at a frozen evaluation bias point, at 1.1 and 1.6 V input common mode
vdd vdd 0 {vdd}
.param vicm=1.1

* INPUT
vic vic 0 {vicm}
vin vin 0 dc 0 ac 1
epos inp vic vin 0 0.5
eneg inn vic vin 0 -0.5

* FROZEN EVALUATION
* internal clock high, latch nodes held at vdd, the pair's drains held a third of the way
* to the latch's turn-on; the noise current into the holding sources is what xa/xb integrate
ven en 0 {vdd}
vclk clk 0 {vdd}
xdut inp inn clk en outp outn vdd 0 cmp2
vck xdut.ck 0 {vdd}
vla xdut.la 0 {vdd}
vlb xdut.lb 0 {vdd}
vholda holda 0 {vdd - 0.15}
vholdb holdb 0 {vdd - 0.15}
vsensea xdut.xa holda 0
vsenseb xdut.xb holdb 0
ha ia 0 vsensea 1
hb ib 0 vsenseb 1

* INTEGRATION TIME
* one decision from reset at zero input: ck rising to a latch node at vdd - 0.45 V
vclkt clkt 0 pulse(0 {vdd} 1n 100p 100p 3n 6.25n)
vict ict 0 {vicm}
xtime ict ict clkt en toutp toutn vdd 0 cmp2

.options sparse
.control
alterparam vicm = 1.1
reset
op
ac lin 1 1 1
let gm_low = abs(v(ia) - v(ib))
print gm_low
noise v(ia, ib) vin lin 1 100meg 100meg
let inoise_low_nv = 1e9 * inoise_spectrum
print inoise_low_nv
tran 5p 4n
let half = v(vdd)[0] / 2
let trip = v(vdd)[0] - 0.45
meas tran tint_low trig v(xtime.ck) val=$&half rise=1 targ v(xtime.la) val=$&trip fall=1
let tint_low_ps = 1e12 * tint_low
print tint_low_ps

alterparam vicm = 1.6
reset
op
ac lin 1 1 1
let gm_high = abs(v(ia) - v(ib))
print gm_high
noise v(ia, ib) vin lin 1 100meg 100meg
let inoise_high_nv = 1e9 * inoise_spectrum
print inoise_high_nv
tran 5p 4n
let half = v(vdd)[0] / 2
let trip = v(vdd)[0] - 0.45
meas tran tint_high trig v(xtime.ck) val=$&half rise=1 targ v(xtime.la) val=$&trip fall=1
let tint_high_ps = 1e12 * tint_high
print tint_high_ps
.endc
.end
