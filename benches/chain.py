#!/usr/bin/env python3
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_power  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 100.0
FIRST_C0_NS = 101.05          # first clk_bit rising edge that starts a c0, at the 50% point
CODE_AFTER_C0_NS = 40.625     # codes are taken at the falling edge of c6 of the next period
SAMPLE_AFTER_C0_NS = 21.875   # sampling instant, the falling edge of clk_samp in c3
INPUT_STEP_AFTER_C0_NS = 30.0
RESET_END_NS = 40.0
LSB_VOLTS = 1.6 / 1024
MAX_STEP_NS = 0.5

# THE DECK
# held in power-down from reset, released, a DC input until the code has settled, eight ramp
# points, then power-down with clocks running
WAKE_RELEASE_NS = 250.0
DC_VOLTS = 0.2137
SETTLED_AFTER_RELEASE = 20
POWER_AFTER_RELEASE = (14, 24)   # normal conversions for the power figure, in periods after release
LAST_DC_PERIOD = 25              # release period 2, then SETTLED_AFTER_RELEASE and four codes
RAMP_VOLTS = 0.8
RAMP_POINTS = 8
RAMP_FIRST_PERIOD = LAST_DC_PERIOD + 1

# THRESHOLD SWEEP
# After the ramp, inputs 0.05 mV apart across the stage-1 MSB threshold, which the circuit's
# symmetry puts at zero input. A decision this close to its threshold regenerates longest.
SWEEP_POINTS = 13
SWEEP_STEP_VOLTS = 0.05e-3
SWEEP_FIRST_PERIOD = RAMP_FIRST_PERIOD + RAMP_POINTS
# pd seen two clk_samp edges later parks the slot after the last sweep sample
PD_RISE_PERIOD = SWEEP_FIRST_PERIOD + SWEEP_POINTS - 2
IDLE_PERIODS = (PD_RISE_PERIOD + 4, PD_RISE_PERIOD + 8)   # clk_bit stopped from PD_RISE_PERIOD + 3
IDEAL_RAMP_SPAN = 2 * RAMP_VOLTS / LSB_VOLTS

# STAGE-2 RANGE
# Stage 2 holds 63.5 codes either side of its centre. The residue it must hold is half a stage-1
# step plus the 3-sigma bounds of the rows cmp1_offset, resamp_offset and cmp2_offset and the
# 4 LSB bound of stage1_step_settling, at the amplifier input. The stage-1 step is taken at the
# smallest alpha that stage1_alpha allows, which gives the least margin.
STAGE2_HALF_CODES = 63.5
GAIN_HEADROOM = 1.25
ALPHA_MIN = 0.9
STAGE1_STEP_MV = 1000 * 1.8 * ALPHA_MIN / 32
RESIDUE_ERRORS_MV = {"cmp1_offset": 8.0, "resamp_offset": 5.0, "cmp2_offset": 1.0,
                     "stage1_step_settling": 4 * STAGE1_STEP_MV / 32}

# logic clock-to-output at each corner: the budget is 3 ns at slow, with the kit buffer after it
CLOCK_TO_OUTPUT_NS = {"tt": 1.0, "slow": 2.7, "fast": 0.6}


class BenchError(Exception):
    pass


def period_start(period):
    return FIRST_C0_NS + PERIOD_NS * period


def sample_period(code_time_ns):
    """Period whose sample a code taken at code_time_ns belongs to."""
    return round((code_time_ns - FIRST_C0_NS - CODE_AFTER_C0_NS) / PERIOD_NS) - 1


def ramp_level(index):
    return -RAMP_VOLTS + 2 * RAMP_VOLTS * index / (RAMP_POINTS - 1)


def sweep_level(index):
    return (index - (SWEEP_POINTS - 1) / 2) * SWEEP_STEP_VOLTS


def input_steps():
    """(time, differential volts) corners of the deck's piecewise-linear input: the DC level
    through the wake-up, then one ramp level a period, then one sweep level a period."""
    levels = [ramp_level(index) for index in range(RAMP_POINTS)]
    levels += [sweep_level(index) for index in range(SWEEP_POINTS)]
    points = [(0.0, DC_VOLTS)]
    for index, level in enumerate(levels):
        start = period_start(RAMP_FIRST_PERIOD + index - 1) + INPUT_STEP_AFTER_C0_NS
        points.append((start, points[-1][1]))
        points.append((start + 1.0, level))
    return points


def release_period(release_ns):
    """First period whose sample is taken after release_ns."""
    return math.ceil((release_ns - FIRST_C0_NS - SAMPLE_AFTER_C0_NS) / PERIOD_NS)


def parse_records(text):
    """CODE, WEIGHT, XBITS and READING lines written by the d_cosim wrapper, and the measures."""
    codes, weights, unknown, readings, measures = [], [], [], [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "CODE":
            if len(fields) != 4:
                raise BenchError(f"garbled record: {line!r}")
            codes.append((float(fields[1]), int(fields[2]), int(fields[3])))
        elif fields[0] == "WEIGHT":
            if len(fields) != 4:
                raise BenchError(f"garbled record: {line!r}")
            weights.append((float(fields[1]), float(fields[2]), int(fields[3])))
        elif fields[0] == "XBITS":
            if len(fields) != 3:
                raise BenchError(f"garbled record: {line!r}")
            unknown.append((float(fields[1]), int(fields[2])))
        elif fields[0] == "READING":
            if len(fields) != 5:
                raise BenchError(f"garbled record: {line!r}")
            readings.append(tuple(int(field) for field in fields[2:]))
        else:
            match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s", line + " ")
            if match:
                measures[match.group(1).lower()] = float(match.group(2))
    return codes, weights, unknown, readings, measures


def stage_codes(text):
    """Stage-1 and stage-2 codes behind each output code, by sample period."""
    stages = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "STAGES":
            if len(fields) != 4:
                raise BenchError(f"garbled record: {line!r}")
            stages[sample_period(float(fields[1]))] = (int(fields[2]), int(fields[3]))
    return stages


def first_valid(codes, release_ns, last_dc_period):
    """Sample periods from release to the first code after which every DC code stays within 2 LSB."""
    first = release_period(release_ns)
    dc = [(time, code) for time, code, _ in codes if first <= sample_period(time) <= last_dc_period]
    if len(dc) < 4:
        raise BenchError("fewer than four DC codes after release")
    tail = dc[-4:]
    if sample_period(tail[0][0]) < first + SETTLED_AFTER_RELEASE:
        raise BenchError("the last four DC codes come too early to stand for the settled value")
    settled = statistics.median(code for _, code in tail)
    start = len(dc) - 1
    while start > 0 and abs(dc[start - 1][1] - settled) <= 2:
        start -= 1
    if abs(dc[start][1] - settled) > 2:
        raise BenchError("no DC code within 2 LSB of the settled value")
    return math.ceil((dc[start][0] - release_ns) / PERIOD_NS), settled


def ramp_points(by_period, first=RAMP_FIRST_PERIOD, count=RAMP_POINTS):
    wanted = [first + index for index in range(count)]
    missing = [period for period in wanted if period not in by_period]
    if missing:
        raise BenchError(f"no code for periods {missing}")
    return [by_period[period] for period in wanted]


def ramp_codes(codes):
    return ramp_points({sample_period(time): code for time, code, _ in codes})


def sweep_codes(codes):
    return ramp_points({sample_period(time): code for time, code, _ in codes},
                       SWEEP_FIRST_PERIOD, SWEEP_POINTS)


def sweep_error(codes):
    """Largest distance of a sweep code from the sweep's median code, in LSB. The sweep spans
    under half an LSB, so every code should be within one of the others."""
    if len(codes) < 3:
        raise BenchError("a sweep needs three codes at least")
    middle = statistics.median(codes)
    return max(abs(code - middle) for code in codes)


def ramp_figures(ramp):
    """Largest distance from the end-point line, in LSB, and the span against the ideal, in %."""
    if len(ramp) < 2:
        raise BenchError("a ramp needs two codes at least")
    first, last = ramp[0], ramp[-1]
    steps = len(ramp) - 1
    inl = max(abs(code - (first + (last - first) * index / steps)) for index, code in enumerate(ramp))
    return inl, 100.0 * (last - first) / IDEAL_RAMP_SPAN


def range_margin_mv(weight):
    """Residue that stage 2 holds at 25 % more gain, less the residue it must hold, in mV at the
    amplifier input; weight is the wake-up weight W, one stage-1 step in stage-2 codes."""
    if weight <= 0:
        raise BenchError("the weight must be positive")
    held = STAGE2_HALF_CODES * STAGE1_STEP_MV / (GAIN_HEADROOM * weight)
    needed = STAGE1_STEP_MV / 2 + math.sqrt(sum(value ** 2 for value in RESIDUE_ERRORS_MV.values()))
    return held - needed


def unknown_bits(records, window):
    return sum(count for time, count in records if window[0] <= time <= window[1])


SUPPLY_VOLTS = {"vdd": "{vdd}", "vdds": "{vdd}", "vrefp_src": "1.35", "vcm_src": "0.9", "vrefn_src": "0.45"}


def supply_sources(ramp_ns=None):
    """The macro's vdd, the stimulus supply vdds and the three references, held from the start or
    ramped from 0 V over ramp_ns. The macro has its own vdd, so that the stimulus and the logic
    stand-in buffers are not counted."""
    if ramp_ns is None:
        return "\n".join(f"{name} {name} 0 {volts}" for name, volts in SUPPLY_VOLTS.items())
    if ramp_ns <= 0:
        raise BenchError("a supply ramp needs a length")
    return "\n".join(f"{name} {name} 0 pwl(0 0 {ramp_ns:g}n {volts})" for name, volts in SUPPLY_VOLTS.items())


def core_deck(title, header, netlist, corner, stimulus, end_ns, control, max_step_ns=MAX_STEP_NS,
              supplies=None, tran_options=""):
    """A deck of the core with its hookup, the given supplies (held by default), stimulus lines
    and .control lines."""
    tco = CLOCK_TO_OUTPUT_NS.get(corner)
    if tco is None:
        raise BenchError(f"no clock-to-output figure for corner {corner!r}")
    hookup = (ROOT / "benches" / "hookup.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""* {title} at {corner}
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'bampipe_core.spice'}
.param tco={tco}n
* SUPPLIES
{supplies or supply_sources()}
{hookup}
* STIMULUS
{stimulus}
* device bypass: at tt the same ramp codes and weight as without it, and a third less device load time
.options klu trtol=1 bypass=1
.tran {max_step_ns}n {end_ns:.1f}n{tran_options}
.control
run
{control}
quit
.endc
.end
"""


def pwl(points):
    # microvolts, for the sweep's 25 uV a side
    return " ".join(f"{time:.3f}n {volts:.7f}" for time, volts in points)


def input_sources(points):
    half = [(time, volts / 2) for time, volts in points]
    return (f"vinp_src inp_src 0 pwl({pwl([(time, 0.9 + volts) for time, volts in half])})\n"
            f"vinn_src inn_src 0 pwl({pwl([(time, 0.9 - volts) for time, volts in half])})")


def supply_measures(window, start_ns, stop_ns):
    return "\n".join(f"meas tran {name}_{window} avg i({source}) from={start_ns:.3f}n to={stop_ns:.3f}n"
                     for name, source in (("idd", "vdd"), ("irefp", "vrefp_src"),
                                          ("icm", "vcm_src"), ("irefn", "vrefn_src")))


def run_window():
    """The wake-up deck's window of normal conversions for the active power."""
    first = release_period(WAKE_RELEASE_NS)
    return (period_start(first + POWER_AFTER_RELEASE[0]), period_start(first + POWER_AFTER_RELEASE[1]))


def logic_windows(text, workdir, corner, windows):
    """Power of the routed logic in uW over each named window, replayed from the deck's record of
    the logic's inputs."""
    try:
        return logic_power.logic_power(text, windows, workdir / "logic", corner)
    except logic_power.PowerError as error:
        raise BenchError(f"logic: {error}") from None


def logic_share(text, workdir, corner):
    """Power of the routed logic in uW over the active and the idle window."""
    powers = logic_windows(text, workdir, corner, {"run": run_window(), "pd": idle_window()})
    return powers["run"], powers["pd"]


def chain_deck(header, netlist, vdd, corner, max_step_ns=MAX_STEP_NS):
    """Power-down from reset, release, DC input until the code has settled, the ramp, then
    power-down with clocks running."""
    pd_rise = period_start(PD_RISE_PERIOD) + INPUT_STEP_AFTER_C0_NS
    stimulus = f"""{input_sources(input_steps())}
vrstn_src rstn_src 0 pwl(0 0 {RESET_END_NS}n 0 {RESET_END_NS + 0.1}n {vdd})
vpd_src pd_src 0 pwl(0 {vdd} {WAKE_RELEASE_NS}n {vdd} {WAKE_RELEASE_NS + 0.1}n 0 {pd_rise:.3f}n 0 {pd_rise + 0.1:.3f}n {vdd})
.save i(vdd) i(vrefp_src) i(vcm_src) i(vrefn_src)"""
    control = supply_measures("run", *run_window()) + "\n" + supply_measures("pd", *idle_window())
    return core_deck("bampipe chain", header, netlist, corner, stimulus, deck_end(), control, max_step_ns)


def deck_end():
    """The deck runs past the clk_samp edge after its idle window, so that the d_cosim record
    that the logic's power replay needs reaches beyond the window."""
    return period_start(IDLE_PERIODS[1]) + SAMPLE_AFTER_C0_NS + 1.0


def idle_window():
    return period_start(IDLE_PERIODS[0]), period_start(IDLE_PERIODS[1])


def run_ngspice(decks, workdir):
    """Runs each (name, text) deck in parallel in workdir and returns their logs."""
    jobs = []
    for name, text in decks:
        deck = workdir / f"{name}.sp"
        deck.write_text(text)
        out = open(workdir / f"{name}.log", "w")
        jobs.append((name, out, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir,
                                                 stdout=out, stderr=subprocess.STDOUT)))
    logs = []
    for name, out, process in jobs:
        code = process.wait()
        out.close()
        text = (workdir / f"{name}.log").read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice exited with {code}; see {name}.log")
        if re.search(r"^\s*(Error|ERROR)", text, re.MULTILINE):
            raise BenchError(f"ngspice reported an error; see {name}.log")
        logs.append(text)
    return logs


def idle_current_ua(measures, window="pd"):
    """Current of the macro's vdd and its three references over a window, in uA."""
    names = [f"{name}_{window}" for name in ("idd", "irefp", "icm", "irefn")]
    missing = [name for name in names if name not in measures]
    if missing:
        raise BenchError(f"measures missing: {missing}")
    # source currents flow into the positive terminal: a supply that delivers reads negative
    idd, irefp, icm, irefn = (measures[name] for name in names)
    return 1e6 * (-idd + abs(irefp) + abs(icm) + abs(irefn))


def supply_figures(measures, vdd):
    names = ["idd_run", "irefp_run", "icm_run", "irefn_run"]
    missing = [name for name in names if name not in measures]
    if missing:
        raise BenchError(f"measures missing: {missing}")
    pd_ua = idle_current_ua(measures)
    power_uw = 1e6 * (-vdd * measures["idd_run"] - 1.35 * measures["irefp_run"]
                      - 0.9 * measures["icm_run"] - 0.45 * measures["irefn_run"])
    return power_uw, pd_ua


def bench_environment():
    """Header, netlist, run folder, corner and vdd of this signoff run; the d_cosim model must exist."""
    try:
        settings = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                    float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    vvp = ROOT / "build" / "cosim" / "bampipe_ctrl_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; run make first")
    check_cosim_path(vvp)
    return settings


def check_cosim_path(vvp):
    """ngspice lowercases the d_cosim model's file argument, so a checkout whose path has capitals
    would run the converter with no logic at all."""
    if str(vvp) != str(vvp).lower():
        raise BenchError(f"{vvp}: ngspice lowercases the d_cosim path; check out under a lowercase path")


def step_check(header, netlist, workdir, corner, vdd, max_step_ns):
    """The deck at the usual and at another maximum step, from the same cells."""
    decks = [("chain", chain_deck(header, netlist, vdd, corner)),
             ("chain_step", chain_deck(header, netlist, vdd, corner, max_step_ns))]
    usual, other = (ramp_codes(parse_records(text)[0]) for text in run_ngspice(decks, workdir))
    print(f"max_step_ns = {max_step_ns}")
    for index, (first, second) in enumerate(zip(usual, other)):
        print(f"ramp_code_{index} = {first}")
        print(f"ramp_code_step_{index} = {second}")
    print(f"step_moved_lsb = {max(abs(first - second) for first, second in zip(usual, other))}")


def model_ramp(header, netlist, workdir, corner, vdd):
    """The model's codes for the ramp deck's levels, noise off, from block decks of this corner."""
    # a nominal run has an empty seed; the seed only picks the noise, which is off here
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise BenchError(f"garbled SIGNOFF_SEED {seed!r}")
    try:
        parameters = model.extract_parameters(header, netlist, workdir / "model", corner, vdd, int(seed))
        return model.model_ramp_codes(parameters, [ramp_level(index) for index in range(RAMP_POINTS)],
                                      workdir / "model", RAMP_FIRST_PERIOD)
    except model.BenchError as error:
        raise BenchError(f"model: {error}") from None


def model_difference(model_codes, transistor_codes):
    """Largest distance between the model's and the transistors' ramp codes, in LSB."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise BenchError("the model and the transistors give different numbers of ramp codes")
    return max(abs(first - second) for first, second in zip(model_codes, transistor_codes))


def main():
    try:
        header, netlist, workdir, corner, vdd = bench_environment()
        if "CHAIN_MAX_STEP_NS" in os.environ:
            step_check(header, netlist, workdir, corner, vdd, float(os.environ["CHAIN_MAX_STEP_NS"]))
            return 0
        # the model's block decks run after the deck, so that the bench takes one core
        (text,) = run_ngspice([("chain", chain_deck(header, netlist, vdd, corner))], workdir)
        codes, weights, unknown, readings, measures = parse_records(text)
        if not codes:
            raise BenchError("the logic gave no code")
        if not weights:
            raise BenchError("the wake-up gave no weight")
        wake, settled = first_valid(codes, WAKE_RELEASE_NS, LAST_DC_PERIOD)
        ramp = ramp_codes(codes)
        inl, span = ramp_figures(ramp)
        stages = ramp_points(stage_codes(text))
        sweep = sweep_codes(codes)
        sweep_stages = ramp_points(stage_codes(text), SWEEP_FIRST_PERIOD, SWEEP_POINTS)
        sweep_lsb = sweep_error(sweep)
        analog_uw, analog_ua = supply_figures(measures, vdd)
        logic_run_uw, logic_pd_uw = logic_share(text, workdir, corner)
        power_uw = analog_uw + logic_run_uw
        pd_ua = analog_ua + logic_pd_uw / vdd
        model_codes = model_ramp(header, netlist, workdir, corner, vdd)
        model_diff = model_difference(model_codes, ramp)
        unknown = (unknown_bits(unknown, (RESET_END_NS, WAKE_RELEASE_NS))
                   + unknown_bits(unknown, idle_window()))
    except (BenchError, OSError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    print(f"first_valid = {wake}")
    print(f"ramp_inl_lsb = {inl:.3f}")
    print(f"ramp_span_pct = {span:.2f}")
    print(f"threshold_error_lsb = {sweep_lsb:g}")
    print(f"power_uw = {power_uw:.2f}")
    print(f"pd_ua = {pd_ua:.4f}")
    print(f"power_transistors_uw = {analog_uw:.2f}")
    print(f"power_logic_uw = {logic_run_uw:.2f}")
    print(f"pd_transistors_ua = {analog_ua:.4f}")
    print(f"pd_logic_ua = {logic_pd_uw / vdd:.4f}")
    print(f"unknown_bits = {unknown}")
    print(f"model_diff_lsb = {model_diff}")
    for index, code in enumerate(model_codes):
        print(f"model_code_{index} = {code}")
    print(f"weight = {weights[-1][1]:.3f}")
    print(f"calerr = {weights[-1][2]}")
    print(f"range_margin_mv = {range_margin_mv(weights[-1][1]):.3f}")
    print(f"dc_code = {settled}")
    print(f"clock_to_output_ns = {CLOCK_TO_OUTPUT_NS[corner]}")
    for index, (code, (first, second)) in enumerate(zip(ramp, stages)):
        print(f"ramp_code_{index} = {code}")
        print(f"ramp_stage1_{index} = {first}")
        print(f"ramp_stage2_{index} = {second}")
    for index, (code, (first, second)) in enumerate(zip(sweep, sweep_stages)):
        print(f"sweep_code_{index} = {code}")
        print(f"sweep_stage1_{index} = {first}")
        print(f"sweep_stage2_{index} = {second}")
    # wake-up readings at the four dither states (review case S3)
    for forced, dither, reading in readings[-8:]:
        print(f"reading_{forced}_dither{dither} = {reading}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
