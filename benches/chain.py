#!/usr/bin/env python3
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 100.0
FIRST_C0_NS = 101.05          # first clk_bit rising edge that starts a c0, at the 50% point
CODE_AFTER_C0_NS = 28.125     # codes are taken at the falling edge of c4 of the next period
SAMPLE_AFTER_C0_NS = 21.875   # sampling instant, the falling edge of clk_samp in c3
INPUT_STEP_AFTER_C0_NS = 30.0

RESET_END_NS = 40.0
PD_RISE_NS = 300.0
PD_FALL_NS = 1300.0
IDLE_WINDOW_NS = (800.0, 1300.0)
DC_VOLTS = 0.2137
RAMP_VOLTS = 0.78
RAMP_POINTS = 8
RAMP_FIRST_PERIOD = 39
POWER_PERIODS = (28, 38)      # normal conversions in the DC phase
SETTLED_AFTER_RELEASE = 20
LSB_VOLTS = 1.6 / 1024
IDEAL_RAMP_SPAN = 2 * RAMP_VOLTS / LSB_VOLTS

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


def input_steps():
    """(time, differential volts) corners of the piecewise-linear input."""
    points = [(0.0, DC_VOLTS)]
    for index in range(RAMP_POINTS):
        start = period_start(RAMP_FIRST_PERIOD + index - 1) + INPUT_STEP_AFTER_C0_NS
        points.append((start, points[-1][1]))
        points.append((start + 1.0, ramp_level(index)))
    return points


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


def first_valid(codes, release_ns, last_dc_period):
    """Sample periods from release to the first code after which every DC code stays within 2 LSB."""
    release_period = math.ceil((release_ns - FIRST_C0_NS - SAMPLE_AFTER_C0_NS) / PERIOD_NS)
    dc = [(time, code) for time, code, _ in codes
          if release_period <= sample_period(time) <= last_dc_period]
    if len(dc) < 4:
        raise BenchError("fewer than four DC codes after release")
    tail = dc[-4:]
    if sample_period(tail[0][0]) < release_period + SETTLED_AFTER_RELEASE:
        raise BenchError("the last four DC codes come too early to stand for the settled value")
    settled = statistics.median(code for _, code in tail)
    start = len(dc) - 1
    while start > 0 and abs(dc[start - 1][1] - settled) <= 2:
        start -= 1
    if abs(dc[start][1] - settled) > 2:
        raise BenchError("no DC code within 2 LSB of the settled value")
    return math.ceil((dc[start][0] - release_ns) / PERIOD_NS), settled


def ramp_codes(codes):
    by_period = {sample_period(time): code for time, code, _ in codes}
    wanted = [RAMP_FIRST_PERIOD + index for index in range(RAMP_POINTS)]
    missing = [period for period in wanted if period not in by_period]
    if missing:
        raise BenchError(f"no code for ramp periods {missing}")
    return [by_period[period] for period in wanted]


def ramp_figures(ramp):
    """Largest distance from the end-point line, in LSB, and the span against the ideal, in %."""
    if len(ramp) < 2:
        raise BenchError("a ramp needs two codes at least")
    first, last = ramp[0], ramp[-1]
    steps = len(ramp) - 1
    inl = max(abs(code - (first + (last - first) * index / steps)) for index, code in enumerate(ramp))
    return inl, 100.0 * (last - first) / IDEAL_RAMP_SPAN


def unknown_bits(records, window):
    return sum(count for time, count in records if window[0] <= time <= window[1])


def core_deck(title, header, netlist, corner, stimulus, end_ns, control):
    """A deck of the core with its hookup, the given stimulus lines and .control lines."""
    tco = CLOCK_TO_OUTPUT_NS.get(corner)
    if tco is None:
        raise BenchError(f"no clock-to-output figure for corner {corner!r}")
    hookup = (ROOT / "benches" / "hookup.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""* {title} at {corner}
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'bampipe_core.spice'}
.param tco={tco}n
{hookup}
* STIMULUS
{stimulus}
.options klu trtol=1
.tran 0.5n {end_ns:.1f}n
.control
run
{control}
quit
.endc
.end
"""


def deck_text(header, netlist, vdd, corner):
    half = [(time, volts / 2) for time, volts in input_steps()]
    inp = " ".join(f"{time:.3f}n {0.9 + volts:.5f}" for time, volts in half)
    inn = " ".join(f"{time:.3f}n {0.9 - volts:.5f}" for time, volts in half)
    stimulus = f"""vinp_src inp_src 0 pwl({inp})
vinn_src inn_src 0 pwl({inn})
vrstn_src rstn_src 0 pwl(0 0 {RESET_END_NS}n 0 {RESET_END_NS + 0.1}n {vdd})
vpd_src pd_src 0 pwl(0 0 {PD_RISE_NS}n 0 {PD_RISE_NS + 0.1}n {vdd} {PD_FALL_NS}n {vdd} {PD_FALL_NS + 0.1}n 0)
.save i(vdd) i(vrefp_src) i(vcm_src) i(vrefn_src)"""
    windows = {"pd": IDLE_WINDOW_NS,
               "run": (period_start(POWER_PERIODS[0]), period_start(POWER_PERIODS[1]))}
    control = "\n".join(f"meas tran {name}_{window} avg i({source}) from={start:.3f}n to={stop:.3f}n"
                         for window, (start, stop) in windows.items()
                         for name, source in (("idd", "vdd"), ("irefp", "vrefp_src"),
                                              ("icm", "vcm_src"), ("irefn", "vrefn_src")))
    end = period_start(RAMP_FIRST_PERIOD + RAMP_POINTS) + 40.0
    return core_deck("bampipe chain", header, netlist, corner, stimulus, end, control)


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


def supply_figures(measures, vdd):
    names = ["idd_pd", "irefp_pd", "icm_pd", "irefn_pd", "idd_run", "irefp_run", "icm_run", "irefn_run"]
    missing = [name for name in names if name not in measures]
    if missing:
        raise BenchError(f"measures missing: {missing}")
    # source currents flow into the positive terminal: a supply that delivers reads negative
    pd_ua = 1e6 * (-measures["idd_pd"] + abs(measures["irefp_pd"]) + abs(measures["icm_pd"])
                   + abs(measures["irefn_pd"]))
    power_uw = 1e6 * (-vdd * measures["idd_run"] - 1.35 * measures["irefp_run"]
                      - 0.9 * measures["icm_run"] - 0.45 * measures["irefn_run"])
    return power_uw, pd_ua


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"chain: {missing} is not set", file=sys.stderr)
        return 2
    vvp = ROOT / "build" / "cosim" / "bampipe_ctrl_cosim.vvp"
    if not vvp.exists():
        print(f"chain: {vvp} is missing; run make first", file=sys.stderr)
        return 2
    try:
        text, = run_ngspice([("chain", deck_text(header, netlist, vdd, corner))], workdir)
        codes, weights, unknown, readings, measures = parse_records(text)
        if not codes:
            raise BenchError("the logic gave no code")
        last_dc = RAMP_FIRST_PERIOD - 1
        wake, settled = first_valid(codes, PD_FALL_NS, last_dc)
        ramp = ramp_codes(codes)
        inl, span = ramp_figures(ramp)
        power_uw, pd_ua = supply_figures(measures, vdd)
        if not weights:
            raise BenchError("the wake-up gave no weight")
    except (BenchError, OSError, ValueError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    print(f"first_valid = {wake}")
    print(f"ramp_inl_lsb = {inl:.3f}")
    print(f"ramp_span_pct = {span:.2f}")
    print(f"power_uw = {power_uw:.2f}")
    print(f"pd_ua = {pd_ua:.4f}")
    print(f"unknown_bits = {unknown_bits(unknown, IDLE_WINDOW_NS)}")
    print(f"weight = {weights[-1][1]:.3f}")
    print(f"calerr = {weights[-1][2]}")
    print(f"dc_code = {settled}")
    print(f"clock_to_output_ns = {CLOCK_TO_OUTPUT_NS[corner]}")
    for index, code in enumerate(ramp):
        print(f"ramp_code_{index} = {code}")
    # wake-up readings at the four dither states (review case S3)
    for forced, dither, reading in readings[-8:]:
        print(f"reading_{forced}_dither{dither} = {reading}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
