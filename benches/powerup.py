#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import (BenchError, SAMPLE_AFTER_C0_NS, bench_environment, core_deck, idle_current_ua,  # noqa: E402
                   logic_windows, parse_records, period_start, run_ngspice, supply_measures, supply_sources)

RAMP_NS = 20.0
RESET_NS = (40.0, 60.0)            # rst_n pulse after the ramp
WINDOW_NS = (period_start(1), period_start(3))
DECK_END_NS = WINDOW_NS[1] + SAMPLE_AFTER_C0_NS + 1.0


def dither_latches_set(vdd):
    """Both latches of each dither driver set: vrefp and vrefn both switched onto one bottom plate."""
    return " ".join(f"v(xcore.xcdac2.{driver}.{node})={level:g}"
                    for driver in ("xda", "xdb")
                    for node, level in (("up_n", 0), ("down_n", 0), ("q", vdd), ("down", vdd)))


def stimulus(vdd, reset_ns, initial_conditions=""):
    """Input at zero, pd high throughout, rst_n low over reset_ns."""
    low, high = reset_ns
    if low <= 0:
        rstn = f"pwl(0 0 {high}n 0 {high + 0.1}n {vdd})"
    else:
        rstn = f"pwl(0 {vdd} {low}n {vdd} {low + 0.1}n 0 {high}n 0 {high + 0.1}n {vdd})"
    lines = ["vinp_src inp_src 0 0.9", "vinn_src inn_src 0 0.9", f"vrstn_src rstn_src 0 {rstn}",
             f"vpd_src pd_src 0 {vdd}", ".save i(vdd) i(vrefp_src) i(vcm_src) i(vrefn_src)"]
    if initial_conditions:
        lines.append(f".ic {initial_conditions}")
    return "\n".join(lines)


def window_measures():
    """The chain's supply measures over the power-down window, named as its pd window."""
    return supply_measures("pd", *WINDOW_NS)


def ramp_deck(header, netlist, vdd, corner):
    """Supply and references ramped from 0 V with no initial condition, then a reset pulse."""
    return core_deck("bampipe power-up from a supply ramp", header, netlist, corner,
                     stimulus(vdd, RESET_NS), DECK_END_NS, window_measures(),
                     supplies=supply_sources(RAMP_NS), tran_options=" uic")


def latched_deck(header, netlist, vdd, corner):
    """Supplies held, both latches of each dither driver started set, reset from the start."""
    return core_deck("bampipe power-up with the dither latches set", header, netlist, corner,
                     stimulus(vdd, (0.0, RESET_NS[1]), dither_latches_set(vdd)), DECK_END_NS, window_measures())


def pd_current(text, workdir, corner, vdd):
    """Power-down current of a deck's window in uA: the transistors' and the routed logic's."""
    analog_ua = idle_current_ua(parse_records(text)[4])
    logic_uw = logic_windows(text, workdir, corner, {"pd": WINDOW_NS})["pd"]
    return analog_ua, logic_uw / vdd


def main():
    try:
        header, netlist, workdir, corner, vdd = bench_environment()
        figures = {}
        for name, build in (("ramp", ramp_deck), ("latched", latched_deck)):
            (text,) = run_ngspice([(name, build(header, netlist, vdd, corner))], workdir)
            figures[name] = pd_current(text, workdir / name, corner, vdd)
    except (BenchError, OSError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, (analog_ua, logic_ua) in figures.items():
        print(f"pd_{name}_transistors_ua = {analog_ua:.4f}")
        print(f"pd_{name}_logic_ua = {logic_ua:.4f}")
        print(f"pd_{name}_ua = {analog_ua + logic_ua:.4f}")
    print(f"pd_ua = {max(analog + logic for analog, logic in figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
