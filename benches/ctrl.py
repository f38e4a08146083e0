#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "benches"))
from chain import FIRST_C0_NS, PERIOD_NS  # noqa: E402
RTL = [ROOT / "rtl/bampipe_ctrl.sv", ROOT / "rtl/bampipe_adder.sv", ROOT / "rtl/bampipe_clock_gate.sv"]
MODEL = ROOT / "model/bampipe_model.sv"
CASES = ROOT / "tests/cases/ctrl_cases.toml"

# IDEAL CONVERTER
# references 0.45 V about vcm, full scale +-0.9 V, stage 2 sized for the nominal gain so that one
# stage-1 step is 64 stage-2 codes
VREF = 0.45
LSB_VOLTS = 1.8 / 1024
NOMINAL_GAIN = 8.0
WEIGHT = 64.0

# TIMING
CODE_AFTER_SAMPLE_NS = PERIOD_NS + 6 * 6.25 - 3 * 6.25   # c3 falling edge to the next c6 falling edge
RELEASE_NS = 250.0
SETTLE_PERIODS = 13                                         # wake-up before the first stimulus level
PD_HIGH_PERIODS = 3
PD_LOW_PERIODS = 20
FIRST_VALID_MAX = 16


class CtrlError(Exception):
    pass


def model_parameters(gain):
    """Parameter file text of an ideal converter whose residue gain is gain times the nominal one."""
    lines = [f"vref {VREF}"]
    for bit in range(5):
        lines += [f"w1p_{bit} {2 ** bit / 32}", f"w1n_{bit} {2 ** bit / 32}"]
    # an ideal stage-1 step at every held input
    for index, held in enumerate((0.0, 0.4, 0.8)):
        lines += [f"stage1_held_{index} {held}", f"stage1_scale_{index} 1"]
    lines += ["cmp1_offset_v 0", "cmp1_noise_v 0", "sample_noise_v 0",
              "amp_g0 0", f"amp_g1 {NOMINAL_GAIN * gain}", "amp_g2 0", "amp_g3 0", "amp_noise_v 0"]
    for bit in range(1, 7):
        weight = 2 ** (bit - 1) * NOMINAL_GAIN / 1024
        lines += [f"w2p_{bit} {weight}", f"w2n_{bit} {weight}"]
    lines += [f"dither_quarter_v {0.25 * VREF * 2 * NOMINAL_GAIN / 1024}", "cmp2_offset_v 0", "cmp2_noise_v 0"]
    return "\n".join(lines) + "\n"


def ideal_code(volts):
    return volts / LSB_VOLTS + 512


def release_sample(release_ns):
    """Index of the first sampling instant after release_ns (instants at the c3 falling edges)."""
    first_instant = FIRST_C0_NS - 16 * 6.25 + 3 * 6.25 + 3.125
    return math.ceil((release_ns - first_instant) / PERIOD_NS)


def stimulus(case):
    """Levels a sampling instant, pd edge times and end time of one case."""
    first = release_sample(RELEASE_NS) + SETTLE_PERIODS
    if "ramp" in case:
        start, stop, count = case["ramp"]
        ramp = [start + (stop - start) * index / (count - 1) for index in range(count)]
        levels = [ramp[0]] * first + ramp
        pd_times = [RELEASE_NS]
    elif "levels" in case:
        levels = [case["levels"][0]] * first + list(case["levels"])
        pd_times = [RELEASE_NS]
    elif "pd_cycles" in case:
        levels = [case["level"]]
        pd_times = [RELEASE_NS]
        period = release_sample(RELEASE_NS) + PD_LOW_PERIODS
        for cycle in range(case["pd_cycles"]):
            edge = FIRST_C0_NS + PERIOD_NS * period + 6.25 * cycle + 1.0
            pd_times += [edge, edge + PERIOD_NS * PD_HIGH_PERIODS]
            period += PD_HIGH_PERIODS + PD_LOW_PERIODS
    else:
        raise CtrlError(f"case {case['name']} has no stimulus")
    end = FIRST_C0_NS + PERIOD_NS * (len(levels) + 2) if "pd_cycles" not in case else pd_times[-1] + PERIOD_NS * PD_LOW_PERIODS
    return levels, pd_times, end


def parse_run(text):
    """Samples {index: (time, volts)}, codes [(time, code, calerr)], weights, pd edges, unknown times."""
    samples, codes, weights, pd_edges, unknown = {}, [], [], [], []
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "SAMPLE" and len(fields) == 4:
                samples[int(fields[2])] = (float(fields[1]), float(fields[3]))
            elif fields[0] == "CODE" and len(fields) == 4:
                codes.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif fields[0] == "WEIGHT" and len(fields) == 4:
                weights.append((float(fields[1]), float(fields[2]), int(fields[3])))
            elif fields[0] == "PD" and len(fields) == 3:
                pd_edges.append((float(fields[1]), int(fields[2])))
            elif fields[0] == "UNKNOWN" and len(fields) == 2:
                unknown.append(float(fields[1]))
            elif fields[0] == "END" and len(fields) == 2:
                ended = True
            elif fields[0] in ("SAMPLE", "CODE", "WEIGHT", "PD", "UNKNOWN", "END"):
                raise ValueError
        except ValueError:
            raise CtrlError(f"garbled record: {line!r}") from None
    if not ended:
        raise CtrlError("the run did not reach its end")
    return samples, codes, weights, pd_edges, unknown


def code_levels(samples, codes):
    """(input volts, code, calerr) of each code, matched to its sampling instant."""
    by_time = sorted(samples.values())
    matched = []
    for time, code, calerr in codes:
        instant = time - CODE_AFTER_SAMPLE_NS
        near = [volts for sample_time, volts in by_time if abs(sample_time - instant) < 1.0]
        if len(near) != 1:
            raise CtrlError(f"no sampling instant for the code at {time} ns")
        matched.append((near[0], code, calerr))
    return matched


def check_case(case, samples, codes, weights, pd_edges, unknown):
    """Names of the failed checks of one case."""
    name = case["name"]
    failures = []
    if unknown:
        failures.append(f"{name}: unknown output at {unknown[0]:.3f} ns")
    if not codes:
        return failures + [f"{name}: no code"]
    if not weights:
        return failures + [f"{name}: no weight"]
    weight, clamped = weights[-1][1], weights[-1][2]
    if "pd_cycles" in case:
        releases = [time for time, level in pd_edges if level == 0][1:]
        if len(releases) != case["pd_cycles"]:
            failures.append(f"{name}: {len(releases)} releases of {case['pd_cycles']}")
        for index, release in enumerate(releases):
            after = [(time, code) for time, code, _ in codes if time > release]
            if not after:
                failures.append(f"{name}: no code after release {index}")
                continue
            first = math.ceil((after[0][0] - release) / PERIOD_NS)
            if first > FIRST_VALID_MAX:
                failures.append(f"{name}: first code {first} periods after release {index}")
            if abs(after[0][1] - ideal_code(case["level"])) > 1.0:
                failures.append(f"{name}: first code {after[0][1]} after release {index}")
        return failures
    matched = code_levels(samples, codes)
    first = release_sample(RELEASE_NS) + SETTLE_PERIODS
    stimulus_volts = [volts for index, (_, volts) in sorted(samples.items()) if index >= first]
    judged = [(volts, code, calerr) for volts, code, calerr in matched]
    if "clamp" in case:
        if not clamped or weight != case["clamp"]:
            failures.append(f"{name}: weight {weight} calerr {clamped}, clamp {case['clamp']} expected")
        if any(calerr != 1 for _, _, calerr in judged):
            failures.append(f"{name}: calerr low with the weight clamped")
    else:
        if abs(weight - WEIGHT * case["gain"]) > 0.25:
            failures.append(f"{name}: weight {weight} against {WEIGHT * case['gain']:.3f}")
        if clamped or any(calerr != 0 for _, _, calerr in judged):
            failures.append(f"{name}: calerr high")
    if "ramp" in case:
        ramp = [code for volts, code, _ in judged if case["ramp"][0] <= volts <= case["ramp"][1]]
        if len(ramp) < case["ramp"][2] - 2:
            failures.append(f"{name}: {len(ramp)} ramp codes of {case['ramp'][2]}")
        drops = [earlier - later for earlier, later in zip(ramp, ramp[1:]) if later < earlier]
        if drops:
            failures.append(f"{name}: codes not monotonic, {len(drops)} steps back, the largest {max(drops)} LSB")
        fine = (case["ramp"][1] - case["ramp"][0]) / (case["ramp"][2] - 1) < LSB_VOLTS / 2
        if ramp and fine and "clamp" not in case:
            missing = sorted(set(range(ramp[0] + 1, ramp[-1])) - set(ramp))
            if missing:
                failures.append(f"{name}: missing codes {missing[:5]}")
        if case["gain"] == 1.0:
            worst = max(abs(code - min(max(ideal_code(volts), 0), 1023)) for volts, code, _ in judged)
            if worst > 1.0:
                failures.append(f"{name}: code {worst:.2f} LSB from the ideal transfer")
    if "levels" in case:
        for volts, code, _ in judged:
            expected = min(max(ideal_code(volts), 0), 1023)
            if abs(code - expected) > 1.0:
                failures.append(f"{name}: code {code} at {volts} V, {expected:.1f} expected")
        if len(judged) < len(case["levels"]):
            failures.append(f"{name}: {len(judged)} codes of {len(case['levels'])}")
    if not stimulus_volts:
        failures.append(f"{name}: no stimulus sample")
    return failures


def parse_reset(text):
    """Unknown output bits counted by the reset test, which must have sampled."""
    found = {}
    for key in ("SAMPLES", "UNKNOWN"):
        match = re.search(rf"^{key} (\d+)$", text, re.MULTILINE)
        if not match:
            raise CtrlError(f"the reset test printed no {key.lower()} count")
        found[key] = int(match.group(1))
    if found["SAMPLES"] == 0:
        raise CtrlError("the reset test took no sample")
    return found["UNKNOWN"]


def compile_bench(sources, workdir, name):
    vvp = workdir / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True)
    (workdir / f"{name}_iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise CtrlError(f"iverilog failed on {name}; see {name}_iverilog.log")
    return vvp


def simulate(vvp, workdir, name, plusargs=()):
    run = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=workdir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(text)
    if run.returncode != 0 or "FATAL" in text.upper().split("\n", 1)[0]:
        raise CtrlError(f"vvp failed on {name}; see {name}.log")
    return text


def run_case(case, vvp, workdir):
    name = case["name"]
    levels, pd_times, end = stimulus(case)
    (workdir / f"{name}.params").write_text(model_parameters(case["gain"]))
    (workdir / f"{name}.levels").write_text("\n".join(f"{volts:.6f}" for volts in levels) + "\n")
    (workdir / f"{name}.pd").write_text("\n".join(f"{time:.3f}" for time in pd_times) + "\n")
    text = simulate(vvp, workdir, name, [f"+params={name}.params", "+noise=0", "+seed=1",
                                         f"+levels={name}.levels", f"+pd={name}.pd", f"+end={end:.3f}"])
    return check_case(case, *parse_run(text))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        reset = compile_bench([ROOT / "tests/cases/ctrl_reset_tb.sv", *RTL], workdir, "reset")
        unknown = parse_reset(simulate(reset, workdir, "reset"))
        print(f"unknown_outputs = {unknown}")
        cases = tomllib.loads(CASES.read_text())["case"]
        bench = compile_bench([ROOT / "tests/cases/ctrl_tb.sv", MODEL, *RTL], workdir, "bench")
        failures = []
        for case in cases:
            failures += run_case(case, bench, workdir)
    except (CtrlError, OSError, KeyError, ValueError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"miss: {failure}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
