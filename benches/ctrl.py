#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/bampipe_ctrl.sv", ROOT / "rtl/bampipe_adder.sv", ROOT / "rtl/bampipe_clock_gate.sv"]
MODEL = ROOT / "model/bampipe_model.sv"


class CtrlError(Exception):
    pass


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


def icarus(sources, workdir, name, plusargs=()):
    vvp = workdir / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True)
    (workdir / f"{name}_iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise CtrlError(f"iverilog failed on {name}; see {name}_iverilog.log")
    run = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=workdir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(text)
    if run.returncode != 0:
        raise CtrlError(f"vvp failed on {name}; see {name}.log")
    return text


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        unknown = parse_reset(icarus([ROOT / "tests/cases/ctrl_reset_tb.sv", *RTL], workdir, "reset"))
        print(f"unknown_outputs = {unknown}")
        if not MODEL.exists():
            raise CtrlError(f"{MODEL} is missing: the self-checking bench around the model can't run")
    except (CtrlError, OSError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
