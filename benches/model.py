#!/usr/bin/env python3
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "tb_model.sv", ROOT / "model" / "bampipe_model.sv",
                 ROOT / "rtl" / "bampipe_ctrl.sv", ROOT / "rtl" / "bampipe_adder.sv",
                 ROOT / "rtl" / "bampipe_clock_gate.sv"]
MODEL_EXECUTABLE = ROOT / "build" / "model" / "bampipe_model"

BOLTZMANN = 1.380649e-23

# STIMULUS
SINE_SAMPLES = 4096
SINE_CYCLES = 1921                 # odd, so every sample of the record is a new phase: 4.69 MHz
SINE_PEAK_V = 0.8 * 10 ** (-1 / 20)   # -1 dBFS of the +-0.8 V full scale
DENSITY_PER_LSB = 256              # ramp samples a nominal output LSB in each pass (review case D3)
DENSITY_PASSES = 2                 # passes of the ramp, each shifted half a ramp step from the last
DENSITY_OVERRANGE = 1.02           # the ramp runs 2 % past both ends of the DAC span

# stage-2 common mode while cmp2 decides (cdac2 deck)
CMP2_COMMON_MODE = 1.17

# residue amplifier inputs for its gain curve, differential volts
AMP_LEVELS = [0.0, -0.045, -0.0225, 0.0225, 0.045]
AMP_CYCLE_NS = 50.0

# converter timing for the cdac1 transient
PERIOD_NS = 100.0
AMP_HIGH_NS = 18.75                # amp from c9 to c12
RELEASE_AFTER_AMP_NS = 44.0        # cal and rst1 fall, frc1 rises, as in a forced slot
TRACK_AFTER_AMP_NS = 20.7          # clk_samp rises at c15
TRACK_NS = 25.0
CDAC1_MAX_STEP_NS = 0.5
# differential input and forced code of each cdac1 transient period; the codes leave
# residues inside +-26 mV
STAGE1_LEVELS = [(0.0, 15), (0.4, 23), (0.8, 31)]
NOMINAL_CODE_STEP = 0.0527         # stage-1 step at the top plates, only to pick the lumped steps
NOMINAL_WEIGHT = 0.95
STAGE1_ARRAY_F = 31 * 91.1e-15     # 6.6 um units with the kit's edge growth
STAGE1_FIXED_F = 91.1e-15 + 33e-15 + 5e-15   # fixed unit, wiring, the calibration short's junction
CDAC2_TOP_F = 1.2e-12              # a side: 63 units, the dither and the fixed capacitor

PARAMETER_NAMES = (
    ["vref", "temp_k", "c1_top_f", "alpha", "seed"]
    + [f"stage1_{name}_{index}" for index in range(3) for name in ("held", "scale")]
    + [f"w1{side}_{bit}" for side in "pn" for bit in range(5)]
    + ["cmp1_offset_v", "cmp1_noise_v", "sample_noise_v"]
    + [f"amp_g{power}" for power in range(4)]
    + ["amp_noise_v", "amp_noise_density", "amp_time_s"]
    + [f"w2{side}_{bit}" for side in "pn" for bit in range(1, 7)]
    + ["dither_quarter_v", "cmp2_offset_v", "cmp2_noise_v"]
)


class BenchError(Exception):
    pass


# MEASURES

def read_measures(text, names):
    """Values printed as 'name = number' in an ngspice log, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled measure: {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError("missing measures: " + ", ".join(missing))
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError("measures not finite: " + ", ".join(bad))
    return values


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


# BLOCK DECKS

FORCED_CODE = 0b10101


def stage1_slot_points(vdd):
    """PWL points of the stage-1 deck and the times of its readings: one period of the
    converter's timing for each of STAGE1_LEVELS, each after an amplify phase. The top plates
    are released 44 ns after it in the first period, as the calibration short is in a forced
    slot, and track the level from c15 to c3 in the others, as the samplers do."""
    points = {"amp": ["0 0"], "level": ["0 0"], "track": [f"0 {vdd}"], "step": ["0 0"]}
    readings = []

    def step(name, time, before, after):
        points[name] += [f"{time:.2f}n {before}", f"{time + 0.1:.2f}n {after}"]

    for index, (level, code) in enumerate(STAGE1_LEVELS):
        start = index * PERIOD_NS
        end = start + 0.5 + AMP_HIGH_NS
        step("amp", start + 0.5, 0, vdd)
        step("amp", end, vdd, 0)
        if index == 0:
            release = end + RELEASE_AFTER_AMP_NS
        else:
            previous_level, previous_code = STAGE1_LEVELS[index - 1]
            step("step", end + 0.1, f"{lumped_step(previous_code):.6f}", 0)
            step("level", end + 1, previous_level, level)
            step("track", end + TRACK_AFTER_AMP_NS, 0, vdd)
            release = end + TRACK_AFTER_AMP_NS + TRACK_NS
        step("track", release, vdd, 0)
        step("step", release + 1, 0, f"{lumped_step(code):.6f}")
        readings.append((release + 0.9, start + PERIOD_NS))
    return points, readings


def lumped_step(code):
    """Difference applied to the stage-1 deck's lumped bottom plates for a code."""
    return -NOMINAL_CODE_STEP * (code - 15.5) / NOMINAL_WEIGHT


def cdac1_deck(header, netlist, vdd):
    """Bit weights of cdac1: a small-signal current into each bottom plate in turn, its top-plate
    difference over its bottom-plate voltage, with the drivers forced to FORCED_CODE and the top
    plates on their real loads."""
    nodesets, injections = [], []
    for bit in range(5):
        up = (FORCED_CODE >> bit) & 1
        nodesets.append(f".nodeset v(xdut.xbit{bit}.up_n)={0 if up else vdd} "
                        f"v(xdut.xbit{bit}.down_n)={vdd if up else 0}")
        for side in "pn":
            injections.append(f"i{side}{bit} 0 xdut.bottom{bit}{side} dc 0 ac 0")
    pointers = "\n".join(f"vp{bit} p{bit} 0 {vdd if (FORCED_CODE >> bit) & 1 else 0}" for bit in range(5))
    runs = []
    for side in "pn":
        sign = "" if side == "p" else "-"
        for bit in range(5):
            # One bit a run: the driver's on-resistance gives each transfer an imaginary part of
            # about 1e-4, which corrupted a solve of two bits in phase and quadrature by 0.1 %.
            runs.append(f"alter @i{side}{bit}[acmag] = 1\nac lin 1 1meg 1meg\n"
                        f"let w1{side}_{bit} = {sign}real((v(topp) - v(topn))/v(xdut.bottom{bit}{side}))\n"
                        f"print w1{side}_{bit}\nalter @i{side}{bit}[acmag] = 0\ndestroy all\n")
    return deck_head("cdac1 bit weights and top-plate capacitance", header, netlist) + f"""
vdd vdd 0 {{vdd}}

* REFERENCES
* ideal, so that a current into one bottom plate moves no other
vrp_src vrefp 0 1.35
vcm_src vcm 0 0.9
vrn_src vrefn 0 0.45
itop 0 topp dc 0 ac 0

* TOP PLATES
* held at vcm through 1 Gohm for the operating point only: 50 kohm of reactance at 1 MHz
rholdp topp vcm 1g
rholdn topn vcm 1g
cwire_p topp 0 8f
cwire_n topn 0 8f

* LOADS
* samplers holding, cmp1 in reset, amplifier precharging, as during the stage-1 decisions
xsp vcm topp 0 vdd vdd 0 bootsw
xsn vcm topn 0 vdd vdd 0 bootsw
xcmp topp topn 0 vdd cmp_p cmp_n vdd 0 cmp1
xamp topp topn amp_p amp_n 0 vdd vcm vdd 0 resamp

* FORCED CODE
* clk low keeps the pointer latches open and frc1 sets each driver from its pointer; the
* other latch of each driver is bistable at the operating point, so it is given its reset state
{pointers}
vfrc frc 0 {{vdd}}
xdut topp topn 0 p4 p3 p2 p1 p0 0 0 q4 q3 q2 q1 q0 0 frc 0 vrefp vcm vrefn vdd 0 cdac1
{chr(10).join(nodesets)}
{chr(10).join(injections)}
.control
{''.join(runs)}alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let c1_top_f = 1/(2*3.14159265358979*1e6*abs(v(topp)))
print c1_top_f
destroy all
op
let vref = v(vrefp) - v(vcm)
let vref_low = v(vcm) - v(vrefn)
print vref vref_low
.endc
.end
"""


def stage1_deck(header, netlist, vdd):
    """Large-signal scale of the stage-1 step against the input, with the amplifier, cmp1 and the
    samplers on the top plates and the array lumped into one capacitor a side.

    Small signal: the top-plate difference over a difference on the lumped bottom plates, w.
    Transient: one period of the converter's timing for each of STAGE1_LEVELS after an amplify
    phase. An ideal switch holds the top plates at the level, as the calibration short or the
    samplers would, and releases them (held_k); the bottom plates then step by the code's DAC
    value over w, and the top-plate difference is read just before the next amplify phase
    (res_k)."""
    points, readings = stage1_slot_points(vdd)
    measures = "".join(f"meas tran held_{index} find vd at={held:.2f}n\nmeas tran res_{index} find vd at={res:.2f}n\n"
                       for index, (held, res) in enumerate(readings))
    end = len(STAGE1_LEVELS) * PERIOD_NS + 0.5
    return deck_head("stage-1 step scale against the input", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vcm_src vcm 0 0.9

* TOP PLATES
* the switched array as one capacitor a side; the fixed unit and the wiring to ground
carray_p topp bottomp {STAGE1_ARRAY_F}
carray_n topn bottomn {STAGE1_ARRAY_F}
cfixed_p topp 0 {STAGE1_FIXED_F}
cfixed_n topn 0 {STAGE1_FIXED_F}
* 1 Gohm to vcm for the operating point only
rholdp topp vcm 1g
rholdn topn vcm 1g

* BOTTOM PLATES
vstep step 0 dc 0 ac 1 pwl({' '.join(points['step'])})
bbottomp bottomp 0 v = 0.9 + v(step)/2
bbottomn bottomn 0 v = 0.9 - v(step)/2

* INPUT
* an ideal switch a side stands for the calibration short and the samplers
vlevel level 0 pwl({' '.join(points['level'])})
binp inp 0 v = 0.9 + v(level)/2
binn inn 0 v = 0.9 - v(level)/2
vtrack track 0 pwl({' '.join(points['track'])})
strackp inp topp track 0 hold
strackn inn topn track 0 hold
.model hold sw(vt={vdd / 2} vh=0.1 ron=10 roff=1e12)

* LOADS
* samplers holding, cmp1 in reset, the amplifier firing once a period into cdac2's top plates
xsp inp topp 0 vdd vdd 0 bootsw
xsn inn topn 0 vdd vdd 0 bootsw
xcmp topp topn 0 vdd cmp_p cmp_n vdd 0 cmp1
vamp amp 0 pwl({' '.join(points['amp'])})
xamp topp topn amp_p amp_n amp vdd vcm vdd 0 resamp
cload_p amp_p 0 {CDAC2_TOP_F}
cload_n amp_n 0 {CDAC2_TOP_F}

.options klu trtol=1
.control
op
ac lin 1 1meg 1meg
let w_lumped = real(v(topp) - v(topn))
print w_lumped
destroy all
tran 20p {end:.1f}n 0 {CDAC1_MAX_STEP_NS}n
let vd = v(topp) - v(topn)
{measures}.endc
.end
"""


def comparator_deck(header, netlist, cell, common_mode):
    """Input offset and noise of a comparator at a frozen point at the start of its evaluation:
    internal clock high, latch nodes held at vdd, the pair's drains held a third of the way to
    the latch's turn-on. The offset is the drain-current difference at zero input over the pair's
    transconductance; the noise density is integrated over the time from ck to the latch's turn-on
    in a second instance at zero input, up to the first latch node to fall."""
    return deck_head(f"{cell} offset and input noise at a frozen evaluation point", header, netlist) + f"""
vdd vdd 0 {{vdd}}

* INPUT
vic vic 0 {common_mode}
vin vin 0 dc 0 ac 1
epos inp vic vin 0 0.5
eneg inn vic vin 0 -0.5

* FROZEN EVALUATION
ven en 0 {{vdd}}
vclk clk 0 {{vdd}}
xdut inp inn clk en outp outn vdd 0 {cell}
vck xdut.ck 0 {{vdd}}
vla xdut.la 0 {{vdd}}
vlb xdut.lb 0 {{vdd}}
vholda holda 0 {{vdd - 0.15}}
vholdb holdb 0 {{vdd - 0.15}}
vsensea xdut.xa holda 0
vsenseb xdut.xb holdb 0
ha ia 0 vsensea 1
hb ib 0 vsenseb 1

* INTEGRATION TIME
* one decision from reset at zero input: ck rising to a latch node at vdd - 0.45 V
vclkt clkt 0 pulse(0 {{vdd}} 1n 100p 100p 3n 6.25n)
xtime vic vic clkt en toutp toutn vdd 0 {cell}
* the latch node that falls first: with mismatch either side can take the decision
blatch latch_low 0 v = min(v(xtime.la), v(xtime.lb))

.options sparse
.control
op
let current_diff = i(vsensea) - i(vsenseb)
ac lin 1 1 1
let gm_diff = real(v(ia) - v(ib))
let offset_v = -op1.current_diff/gm_diff
print offset_v gm_diff
noise v(ia, ib) vin lin 1 100meg 100meg
setplot noise1
let density = inoise_spectrum
print density
tran 5p 4n
let half = v(vdd)[0] / 2
let trip = v(vdd)[0] - 0.45
meas tran tint trig v(xtime.ck) val=$&half rise=1 targ v(latch_low) val=$&trip fall=1
let noise_v = noise1.density/sqrt(2*tint)
print tint noise_v
.endc
.end
"""


def stage2_deck(header, netlist, vdd, cycle=AMP_CYCLE_NS):
    """The residue amplifier into the real cdac2 and cmp2, and the cdac2 weights.

    Transient: one amplify cycle a level of AMP_LEVELS, each `cycle` ns: an ideal switch sets
    the held stage-1 top plates to the level, amp rises 19 ns before the cycle ends, smp2 opens
    12.5 ns after it as on the chip, the held stage-2 difference is read 1.5 ns later and amp
    falls 5 ns after that. The first cycle, at zero, starts from the operating point.
    Small signal: cdac2 with every bit up and the dither at state 0, as in a normal
    conversion; each bit and side alone, from a current into its bottom plate."""
    level_points, switch_points = [], ["0 0"]
    amp_points, smp2_points, measures = ["0 0"], [f"0 {vdd}"], []
    rst2_points = [f"0 {vdd}", f"0.5n {vdd}", "0.6n 0", "3.5n 0", f"3.6n {vdd}"]
    for index, level in enumerate(AMP_LEVELS):
        start = index * cycle
        rise = start + cycle - 19.0
        if index:
            level_points.append(f"{start + 0.2:.2f}n {AMP_LEVELS[index - 1]} {start + 0.3:.2f}n {level}")
        else:
            level_points.append(f"0 {level}")
        switch_points += [f"{start + 0.5:.2f}n 0", f"{start + 0.6:.2f}n {vdd}",
                          f"{start + 4:.2f}n {vdd}", f"{start + 4.1:.2f}n 0"]
        amp_points += [f"{rise:.2f}n 0", f"{rise + 0.1:.2f}n {vdd}",
                       f"{rise + 17.5:.2f}n {vdd}", f"{rise + 17.6:.2f}n 0"]
        smp2_points += [f"{rise + 12.5:.2f}n {vdd}", f"{rise + 12.6:.2f}n 0",
                        f"{rise + 18:.2f}n 0", f"{rise + 18.1:.2f}n {vdd}"]
        rst2_points += [f"{rise + 12.5:.2f}n {vdd}", f"{rise + 12.6:.2f}n 0",
                        f"{rise + 18:.2f}n 0", f"{rise + 18.1:.2f}n {vdd}"]
        measures.append(f"meas tran vi_{index} find vin1 at={rise - 1:.2f}n\n"
                        f"meas tran vo_{index} find vout2 at={rise + 14:.2f}n\n"
                        f"meas tran vc_{index} find vout2 at={rise + 12.4:.2f}n\n"
                        f"meas tran ta_{index} trig v(amp) val={vdd / 2} rise=1 td={rise - 1:.2f}n "
                        f"targ v(xdut.go) val={vdd / 2} fall=1 td={rise:.2f}n\n")
    nodesets = [f".nodeset v(xcdac2.xb{bit}.up_n)={0 if bit else vdd} v(xcdac2.xb{bit}.down_n)={vdd}"
                for bit in range(7)]
    injections = [f"iw{side}{bit} 0 xcdac2.b{bit}{side} dc 0 ac 0" for side in "pn" for bit in range(1, 7)]
    bit_runs = []
    for side in "pn":
        sign = "" if side == "p" else "-"
        for bit in range(1, 7):
            # one bit a run, as in the cdac1 deck: a current into its bottom plate, the stage-2
            # difference over that plate's voltage, the other plates on their drivers (review case D4)
            bit_runs.append(f"alter @iw{side}{bit}[acmag] = 1\nac lin 1 1meg 1meg\n"
                            f"let w2{side}_{bit} = {sign}real((v(t2p) - v(t2n))/v(xcdac2.b{bit}{side}))\n"
                            f"print w2{side}_{bit}\nalter @iw{side}{bit}[acmag] = 0\ndestroy all\n")
    ties = [f"stie_up{bit} xcdac2.xb{bit}.up_n {'0' if bit else 'vdd'} small 0 tie\n"
            f"stie_down{bit} xcdac2.xb{bit}.down_n vdd small 0 tie" for bit in range(7)]
    end = len(AMP_LEVELS) * cycle
    return deck_head("residue amplifier gain curve and cdac2 weights", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vs vs 0 {{vdd}}

* REFERENCES
* ideal, so that a current into one bottom plate moves no other
vrefp_src vrefp 0 1.35
vcm_src vcm 0 0.9
vrefn_src vrefn 0 0.45

* HELD STAGE-1 TOP PLATES
* 2.9 pF of MIM a side, set through an ideal switch at the start of each cycle
vlevel level 0 pwl({' '.join(level_points)})
epos inps vcm level 0 0.5
eneg inns vcm level 0 -0.5
vset set 0 pwl({' '.join(switch_points)})
sp inps topp set 0 hold
sn inns topn set 0 hold
.model hold sw(vt={vdd / 2} vh=0.1 ron=10 roff=1e12)
xctp topp 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xctn topn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* CONTROLS
* mode 1 for the transient; 0 for the small-signal run: cdac2 out of reset, smp2 open, amp low
vmode mode 0 1
vamp amp_src 0 pwl({' '.join(amp_points)})
vsmp2 smp2_src 0 pwl({' '.join(smp2_points)})
bamp amp 0 v = v(amp_src)*v(mode)
bsmp2 smp2 0 v = v(smp2_src)*v(mode)
* Every cdac2 driver is set once and reset before the first amplify cycle, so that its vcm
* gate is boosted: unboosted, the vcm switches are off at slow and the floating bottom
* plates gave the amplifier a memory of half the previous residue. rst2 then falls with smp2,
* as in the converter, so that the dither takes state 0 once smp2 opens.
vrst2 rst2_src 0 pwl({' '.join(rst2_points)})
vclk2 clk2_src 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vptr2 ptr2_src 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
vdp2 dp2_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 1.8n {vdd} 1.9n 0)
brst2 rst2 0 v = v(rst2_src)*v(mode)
bclk2 clk2 0 v = v(clk2_src)*v(mode)
bptr2 ptr2 0 v = v(ptr2_src)*v(mode)
bdp2 dp2 0 v = v(dp2_src)*v(mode)
ven en 0 {{vdd}}

* DEVICE AND LOADS
* cdac2's clock low keeps its pointer latches open; the dither at state 0
xdut topp topn resp resn amp en vcm vdd 0 resamp
xcdac2 resp resn t2p t2n clk2 smp2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 ptr2 dp2 0 q6 q5 q4 q3 q2 q1 q0 rst2 0 0
+ vrefp vcm vrefn vdd 0 cdac2
xcmp2 t2p t2n 0 0 cmp_p cmp_n vdd 0 cmp2
{chr(10).join(nodesets)}
* The latches are bistable in the small-signal run and the nodesets alone left two of them
* down and two half way in a draw at slow, so they are tied in that run.
bsmall small 0 v = 1 - v(mode)
.model tie sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
{chr(10).join(ties)}

* BIT WEIGHTS
* a small-signal current into each bottom plate in turn, zero in the transient
{chr(10).join(injections)}

.save v(topp) v(topn) v(t2p) v(t2n) v(amp) v(xdut.go)
.save {' '.join(f"v(xcdac2.b{bit}{side})" for side in "pn" for bit in range(1, 7))}
.control
tran 20p {end:.1f}n 0 0.25n
let vin1 = v(topp) - v(topn)
let vout2 = v(t2p) - v(t2n)
{''.join(measures)}destroy all
alter vmode dc = 0
{''.join(bit_runs)}.endc
.end
"""


# RUNS

def run_ngspice(decks, workdir):
    """Runs each (name, text) deck in workdir, one after another, one thread each."""
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    logs = {}
    for name, text in decks:
        deck = workdir / f"{name}.sp"
        deck.write_text(text)
        with open(workdir / f"{name}.log", "w") as out:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                  stderr=subprocess.STDOUT).returncode
        log = (workdir / f"{name}.log").read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice exited with {code}; see {name}.log")
        if re.search(r"^\s*(Error|ERROR)\b", log, re.MULTILINE):
            raise BenchError(f"ngspice reported an error; see {name}.log")
        logs[name] = log
    return logs


def header_temperature(header):
    """Temperature of a signoff header, from its .temp line."""
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header}: no .temp line")
    return float(match.group(1))


# PARAMETERS

def fit_polynomial(x, y, degree=3):
    """Least-squares coefficients c0..c_degree of y = sum c_k x^k."""
    if len(x) != len(y) or len(x) <= degree:
        raise BenchError(f"a degree-{degree} fit needs more than {degree} points of equal count")
    rows = [[value ** power for power in range(degree + 1)] for value in x]
    # normal equations, solved by Gaussian elimination with partial pivoting
    size = degree + 1
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)]
              + [sum(row[i] * target for row, target in zip(rows, y))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise BenchError("the fit is singular: the inputs do not vary")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for other in range(size):
            if other != column:
                factor = matrix[other][column] / matrix[column][column]
                matrix[other] = [a - factor * b for a, b in zip(matrix[other], matrix[column])]
    return [matrix[k][size] / matrix[k][k] for k in range(size)]


def stage1_scales(stage1):
    """Held input and DAC scale of each period of the stage-1 deck: the step from the held
    top-plate difference to the residue over the small-signal step w_lumped times the
    bottom-plate step."""
    held, scales = [], []
    for index, (_, code) in enumerate(STAGE1_LEVELS):
        small_signal = stage1["w_lumped"] * lumped_step(code)
        scale = (stage1[f"res_{index}"] - stage1[f"held_{index}"]) / small_signal
        if not 0.9 < scale < 1.05:
            raise BenchError(f"stage-1 deck period {index}: the step is {scale:.4f} of the small-signal step")
        held.append(abs(stage1[f"held_{index}"]))
        scales.append(scale)
    if not 0 < held[1] < held[2]:
        raise BenchError("stage-1 deck: the held inputs do not rise from period to period")
    return held, scales


def parameters_from_measures(cdac1, stage1, cmp1, cmp2, stage2, noise_amp, temp_c, seed):
    """The model's parameters from the measures of each block deck (dicts of name to value)."""
    temp_k = temp_c + 273.15
    p = {"temp_k": temp_k, "seed": seed, "vref": cdac1["vref"], "c1_top_f": cdac1["c1_top_f"]}
    if p["c1_top_f"] <= 0 or p["vref"] <= 0:
        raise BenchError("top-plate capacitance and reference must be positive")
    for side in "pn":
        for bit in range(5):
            p[f"w1{side}_{bit}"] = cdac1[f"w1{side}_{bit}"]
    held, scales = stage1_scales(stage1)
    for index in range(len(STAGE1_LEVELS)):
        p[f"stage1_held_{index}"] = 0.0 if index == 0 else held[index]
        p[f"stage1_scale_{index}"] = scales[index]
    switched = sum(p[f"w1{side}_{bit}"] for side in "pn" for bit in range(5)) / 2
    p["alpha"] = switched * 32 / 31 * scales[-1]
    p["sample_noise_v"] = math.sqrt(2 * BOLTZMANN * temp_k / p["c1_top_f"])
    p["cmp1_offset_v"], p["cmp1_noise_v"] = cmp1["offset_v"], cmp1["noise_v"]
    p["cmp2_offset_v"], p["cmp2_noise_v"] = cmp2["offset_v"], cmp2["noise_v"]

    levels = range(len(AMP_LEVELS))
    gains = fit_polynomial([stage2[f"vi_{k}"] for k in levels], [stage2[f"vo_{k}"] for k in levels])
    for power, value in enumerate(gains):
        p[f"amp_g{power}"] = value
    if gains[1] <= 0:
        raise BenchError(f"residue amplifier gain {gains[1]:.3f} is not positive")
    p["amp_time_s"] = sum(stage2[f"ta_{k}"] for k in levels) / len(levels)
    p["amp_noise_density"] = noise_amp["inoise_nv"] * 1e-9
    p["amp_noise_v"] = p["amp_noise_density"] / math.sqrt(2 * p["amp_time_s"])

    # each bit and side from its own small-signal run (review case D4); the dither's quarter code
    # is a quarter of the array's average code
    for side in "pn":
        for bit in range(1, 7):
            p[f"w2{side}_{bit}"] = stage2[f"w2{side}_{bit}"]
            if p[f"w2{side}_{bit}"] <= 0:
                raise BenchError(f"cdac2 weight w2{side}_{bit} is not positive")
    p["dither_quarter_v"] = stage2_code_v(p) / 4
    missing = [name for name in PARAMETER_NAMES if name not in p]
    if missing:
        raise BenchError("parameters not set: " + ", ".join(missing))
    return p


def write_parameters(parameters, path):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise BenchError("parameters missing: " + ", ".join(missing))
    with open(path, "w") as out:
        for name in PARAMETER_NAMES:
            value = float(parameters[name])
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is not finite")
            out.write(f"{name} {value:.9e}\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled value {fields[1]!r}") from None
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise BenchError("parameters missing: " + ", ".join(missing))
    return parameters


def small_signal_dac(parameters, code):
    """Top-plate step of a stage-1 code from the small-signal weights."""
    total = 0.0
    for bit in range(5):
        weight = parameters[f"w1p_{bit}"] + parameters[f"w1n_{bit}"]
        total += weight if (code >> bit) & 1 else -weight
    return -parameters["vref"] * total


def stage1_dac(parameters, code, held=0.0):
    """Top-plate step of a stage-1 code at an input of magnitude held: the residue less the
    held input."""
    return small_signal_dac(parameters, code) * stage1_scale(parameters, held)


def stage1_scale(parameters, held):
    """DAC scale at an input of magnitude held: linear between the transient's held inputs,
    constant beyond the last."""
    points = [(parameters[f"stage1_held_{index}"], parameters[f"stage1_scale_{index}"]) for index in range(3)]
    magnitude = abs(held)
    if magnitude >= points[-1][0]:
        return points[-1][1]
    for (low, low_scale), (high, high_scale) in zip(points, points[1:]):
        if magnitude <= high:
            return low_scale + (high_scale - low_scale) * (magnitude - low) / (high - low)
    raise BenchError("stage-1 scale points out of order")


def stage1_residue(parameters, code):
    """Stage-1 top-plate difference after forcing code at zero input."""
    return stage1_dac(parameters, code)


def amplified(parameters, x):
    return sum(parameters[f"amp_g{power}"] * x ** power for power in range(4))


def stage2_code_v(parameters):
    """Stage-2 difference of one code on average: the six bits of both sides from the reference,
    over the 63 units that they switch."""
    return parameters["vref"] * sum(parameters[f"w2{side}_{bit}"] for side in "pn" for bit in range(1, 7)) / 63


def true_weight(parameters):
    """Stage-1 step between the forced codes 15 and 16 in stage-2 codes, noise-free and not
    quantised: the weight that the wake-up would read with infinitely many readings."""
    code = stage2_code_v(parameters)
    step = amplified(parameters, stage1_residue(parameters, 15)) - amplified(parameters, stage1_residue(parameters, 16))
    return step / code


def weight_error(noisy, true):
    return noisy - true


# MODEL RUNS

def model_executable():
    """The model that `make model` builds; a missing or stale build fails rather than give old records."""
    missing = [str(source) for source in MODEL_SOURCES if not source.exists()]
    if missing:
        raise BenchError("model sources missing: " + ", ".join(missing))
    if not MODEL_EXECUTABLE.exists():
        raise BenchError(f"{MODEL_EXECUTABLE} is missing; run make")
    built = MODEL_EXECUTABLE.stat().st_mtime
    newer = [source.name for source in MODEL_SOURCES if source.stat().st_mtime > built]
    if newer:
        raise BenchError(f"{MODEL_EXECUTABLE} is older than {', '.join(newer)}; run make")
    return MODEL_EXECUTABLE


def run_model(parameters, workdir, arguments, name):
    """Runs the model with its parameters and plusargs; returns its CODE, WEIGHT, RAMP lines."""
    workdir = Path(workdir).resolve()
    params = workdir / f"{name}.params"
    write_parameters(parameters, params)
    executable = model_executable()
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run([str(executable), f"+params={params}"] + arguments,
                              stdout=out, stderr=subprocess.STDOUT, cwd=workdir).returncode
    text = log.read_text(errors="replace")
    if code != 0 or "%Error" in text or "TIMEOUT" in text or "Verilog $finish" not in text:
        raise BenchError(f"the model run failed; see {log}")
    return parse_model_records(text)


def parse_model_records(text):
    """CODE, WEIGHT, RAMP and READING records of a model run; DENSITY records are read by
    parse_density."""
    codes, weights, ramp_first, readings = {}, [], None, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "CODE":
                if len(fields) != 4:
                    raise ValueError
                codes[int(fields[1])] = int(fields[2])
            elif fields[0] == "WEIGHT":
                if len(fields) != 3:
                    raise ValueError
                weights.append((float(fields[1]), int(fields[2])))
            elif fields[0] == "RAMP":
                if len(fields) != 2:
                    raise ValueError
                ramp_first = int(fields[1])
            elif fields[0] == "READING":
                if len(fields) != 4:
                    raise ValueError
                readings.append(tuple(int(field) for field in fields[1:]))
        except ValueError:
            raise BenchError(f"garbled model record: {line!r}") from None
    return codes, weights, ramp_first, readings


def parse_density(text, passes):
    """The ramp's histogram of each pass from the DENSITY records: a list of 1024 counts a pass."""
    histograms = [[0] * 1024 for _ in range(passes)]
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "DENSITY":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            ramp_pass, code, count = (int(field) for field in fields[1:])
            if not (0 <= ramp_pass < passes and 0 <= code < 1024 and count > 0):
                raise ValueError
        except ValueError:
            raise BenchError(f"garbled model record: {line!r}") from None
        if histograms[ramp_pass][code]:
            raise BenchError(f"code {code} of pass {ramp_pass} given twice")
        histograms[ramp_pass][code] = count
    return histograms


def model_ramp_codes(parameters, levels_volts, workdir, first_period):
    """Codes of the model with its noise off, one for each level of levels_volts (differential
    volts at the input): the model wakes up from reset with the first level held, and takes one
    level a period from first_period on. Raises BenchError when the model fails or a code is missing."""
    workdir = Path(workdir).resolve()
    levels = workdir / "levels.txt"
    levels.write_text("".join(f"{level:.9f}\n" for level in levels_volts))
    codes, _, _, _ = run_model(parameters, workdir, ["+noise=0", "+seed=1", "+mode=levels", f"+levels={levels}",
                                                    f"+first_period={first_period}"], "levels")
    wanted = range(first_period, first_period + len(levels_volts))
    missing = [period for period in wanted if period not in codes]
    if missing:
        raise BenchError(f"the model gave no code for periods {missing}")
    return [codes[period] for period in wanted]


# FIGURES

def density_from_counts(counts):
    """DNL and INL of each inner code from a ramp's histogram (a count for every code)."""
    counts = list(counts)
    inner = counts[1:-1]
    if counts[0] == 0 or counts[-1] == 0:
        raise BenchError("the ramp does not reach both end codes")
    average = sum(inner) / len(inner)
    if average <= 0:
        raise BenchError("no code inside the range")
    dnl = [count / average - 1 for count in inner]
    inl, running = [], 0.0
    for value in dnl:
        running += value
        inl.append(running)
    return dnl, inl, counts


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise BenchError("no values")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion of a coherently sampled sine, DC excluded."""
    import numpy as np
    count = len(samples)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise BenchError("too few samples for the signal bin")
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float) - np.mean(samples))) ** 2
    signal = spectrum[signal_bin]
    rest = float(np.sum(spectrum[1:]) - signal)
    if rest <= 0:
        return math.inf
    return float(10 * np.log10(signal / rest))


# BENCH

def extract_parameters(header, netlist, workdir, corner, vdd, seed):
    """Runs the block decks in workdir through a signoff header and netlist (SIGNOFF_HEADER and
    SIGNOFF_NETLIST of a command bench) and returns the model's parameters as a dict; raises
    BenchError when a deck fails or a measure is missing. corner and seed only pick the model's
    noise seed. For the chain's model_agree row:

        parameters = extract_parameters(header, netlist, workdir / "model", corner, vdd, seed)
        codes = model_ramp_codes(parameters, [ramp_level(i) for i in range(RAMP_POINTS)],
                                 workdir / "model", RAMP_FIRST_PERIOD)
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    decks = [("stage2", stage2_deck(header, netlist, vdd)), ("cdac1", cdac1_deck(header, netlist, vdd)),
             ("stage1", stage1_deck(header, netlist, vdd)), ("cmp1", comparator_deck(header, netlist, "cmp1", 0.9)),
             ("cmp2", comparator_deck(header, netlist, "cmp2", CMP2_COMMON_MODE)),
             ("noise_amp", deck_head("residue amplifier input noise", header, netlist)
              + (ROOT / "benches" / "noise_resamp.sp").read_text().split("\n", 1)[1])]
    logs = run_ngspice(decks, workdir)
    levels = range(len(AMP_LEVELS))
    cdac1 = read_measures(logs["cdac1"], [f"w1{side}_{bit}" for side in "pn" for bit in range(5)]
                          + ["c1_top_f", "vref"])
    stage1 = read_measures(logs["stage1"], ["w_lumped"] + [f"{name}_{index}" for index in range(len(STAGE1_LEVELS))
                                                           for name in ("held", "res")])
    cmp1 = read_measures(logs["cmp1"], ["offset_v", "noise_v", "tint"])
    cmp2 = read_measures(logs["cmp2"], ["offset_v", "noise_v", "tint"])
    stage2 = read_measures(logs["stage2"], [f"{name}_{k}" for k in levels for name in ("vi", "vo", "ta")]
                           + [f"w2{side}_{bit}" for side in "pn" for bit in range(1, 7)])
    noise_amp = read_measures(logs["noise_amp"], ["inoise_nv"])
    return parameters_from_measures(cdac1, stage1, cmp1, cmp2, stage2, noise_amp, header_temperature(header),
                                    model_seed(corner, seed))


def model_seed(corner, seed):
    corners = {"tt": 1, "slow": 2, "fast": 3}
    return 1000 * corners.get(corner, 4) + int(seed)


def converter_figures(parameters, workdir):
    """Wake-up, sine and code-density run of the model; its figures and records."""
    lsb = 1.8 * parameters["alpha"] / 1024
    half_span = 0.9 * parameters["alpha"] * DENSITY_OVERRANGE
    step = lsb / DENSITY_PER_LSB
    ramp_pass = math.ceil(2 * half_span / step)
    ramp = DENSITY_PASSES * ramp_pass
    codes, weights, ramp_first, readings = run_model(
        parameters, workdir,
        ["+noise=1", f"+seed={int(parameters['seed'])}", "+mode=sine", f"+samples={SINE_SAMPLES}",
         f"+cycles={SINE_CYCLES}", f"+peak={SINE_PEAK_V:.9f}", f"+ramp={ramp}",
         f"+ramp_start={-half_span:.9f}", f"+ramp_step={step:.12f}", f"+ramp_pass={ramp_pass}",
         f"+ramp_shift={step / DENSITY_PASSES:.12f}"], "converter")
    if not weights:
        raise BenchError("the model's wake-up gave no weight")
    if ramp_first is None:
        raise BenchError("the model run did not reach its ramp")
    sine_indices = sorted(index for index in codes if index < ramp_first)
    # the sine record: the first SINE_SAMPLES consecutive codes
    start = sine_indices[0]
    record = [codes.get(index) for index in range(start, start + SINE_SAMPLES)]
    if None in record:
        raise BenchError("the sine record has a gap")
    histograms = parse_density((Path(workdir) / "converter.log").read_text(errors="replace"), DENSITY_PASSES)
    for index, counts in enumerate(histograms):
        if sum(counts) != ramp_pass:
            raise BenchError(f"ramp pass {index} gave {sum(counts)} of {ramp_pass} codes")
    return record, histograms, weights, readings


def density_figures(histograms):
    """DNL and INL from the histogram of all passes of the ramp (a list of counts a pass), with
    the largest difference between the DNL of two passes at any code, in LSB (review case D3)."""
    if len(histograms) < 2:
        raise BenchError("the ramp needs two passes at least")
    if len({len(counts) for counts in histograms}) != 1:
        raise BenchError("the passes' histograms differ in length")
    dnl, inl, counts = density_from_counts([sum(column) for column in zip(*histograms)])
    apart = [density_from_counts(counts)[0] for counts in histograms]
    phase_diff = max(abs(first - second) for one, other in itertools.combinations(apart, 2)
                     for first, second in zip(one, other))
    return dnl, inl, counts, phase_diff


def bench_environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                int(os.environ.get("SIGNOFF_SEED") or 0))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    except ValueError as error:
        raise BenchError(f"garbled signoff setting: {error}") from None


def main():
    try:
        header, netlist, workdir, corner, vdd, seed = bench_environment()
        parameters = extract_parameters(header, netlist, workdir, corner, vdd, seed)
        write_parameters(parameters, workdir / "model.params")
        record, passes, weights, readings = converter_figures(parameters, workdir)
        sndr = sndr_db(record, SINE_CYCLES)
        dnl, inl, counts, phase_diff = density_figures(passes)
        noisy = weights[-1][0]
        true = true_weight(parameters)
        (workdir / "sine_codes.txt").write_text("".join(f"{code}\n" for code in record))
        (workdir / "density.txt").write_text("".join(f"{code} {count}\n" for code, count in enumerate(counts)))
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("noise: an estimate from .noise at frozen bias points (sampler kT/C, comparators, amplifier), "
          "applied as seeded random numbers")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_phase_diff_lsb = {phase_diff:.4f}")
    print(f"weight = {noisy:.4f}")
    print(f"weight_true = {true:.4f}")
    print(f"weight_error_codes = {weight_error(noisy, true):.4f}")
    print(f"calerr = {weights[-1][1]}")
    print(f"alpha = {parameters['alpha']:.5f}")
    for index in range(len(STAGE1_LEVELS)):
        print(f"stage1_scale_{index} = {parameters[f'stage1_scale_{index}']:.5f}")
    print(f"amp_gain = {parameters['amp_g1']:.4f}")
    print(f"amp_offset_mv = {-1e3 * parameters['amp_g0'] / parameters['amp_g1']:.4f}")
    print(f"cmp1_offset_mv = {1e3 * parameters['cmp1_offset_v']:.4f}")
    print(f"cmp2_offset_mv = {1e3 * parameters['cmp2_offset_v']:.4f}")
    # reading noise in stage-2 codes rms: the calibration short, the amplifier, cmp2 (review case C9)
    code = stage2_code_v(parameters)
    gain = parameters["amp_g1"]
    reading = math.sqrt((gain * parameters["sample_noise_v"]) ** 2 + (gain * parameters["amp_noise_v"]) ** 2
                        + parameters["cmp2_noise_v"] ** 2) / code
    print(f"reading_noise_codes = {reading:.4f}")
    for forced, dither, value in readings[-8:]:
        print(f"reading_{forced}_dither{dither} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
