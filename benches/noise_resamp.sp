residue amplifier input noise at a frozen integration bias point
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 10

* INPUT
vin vin 0 dc 0 ac 1
epos inp vcm vin 0 0.5
eneg inn vcm vin 0 -0.5

* FROZEN INTEGRATION
* amp and en high, the integration switch held on, the outputs held half way down the
* detector's step; the noise current into the holding sources is what the outputs integrate
vamp amp 0 {vdd}
ven en 0 {vdd}
xdut inp inn outp outn amp en vcm vdd 0 resamp
vgo xdut.go 0 {vdd}
vholdp holdp 0 {vdd - 0.26}
vholdn holdn 0 {vdd - 0.26}
vsensep outp holdp 0
vsensen outn holdn 0
hp ip 0 vsensep 1
hn in 0 vsensen 1

.options sparse
.control
op
let idrain_ua = 1e6 * (i(vsensep) + i(vsensen)) / 2
print idrain_ua
ac lin 1 1 1
let gm = abs(v(ip) - v(in))
print gm
noise v(ip, in) vin lin 1 100meg 100meg
setplot noise1
let inoise_nv = 1e9 * inoise_spectrum
print inoise_nv
.endc
.end
