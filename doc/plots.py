#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sine  # noqa: E402
from chain import BenchError, parse_records  # noqa: E402
import datasheet_table  # noqa: E402
from datasheet_table import TableError, extracted_cells, run_commit  # noqa: E402

CODES = 1024
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2  # a full-scale sine in codes
SAMPLE_RATE_MHZ = 10.0
LEAKAGE_DBC = -40                       # a neighbour of the tone above this means a non-coherent record
PIXELS = (600, 400)
DPI = 100


class PlotError(Exception):
    pass


# INPUT FILES

def read_density(path):
    """Code counts from lines of "code count", every code 0..1023 exactly once."""
    counts = {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            code, count = int(fields[0]), int(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled line {line!r}") from None
        if not 0 <= code < CODES or count < 0:
            raise PlotError(f"{path}:{number}: code or count out of range: {line!r}")
        if code in counts:
            raise PlotError(f"{path}:{number}: code {code} given twice")
        counts[code] = count
    missing = [code for code in range(CODES) if code not in counts]
    if missing:
        raise PlotError(f"{path}: no count for {len(missing)} codes, first {missing[0]}")
    return np.array([counts[code] for code in range(CODES)], dtype=float)


def read_codes(path, expected=None):
    codes = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            code = int(line)
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled line {line!r}") from None
        if not 0 <= code < CODES:
            raise PlotError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if expected is not None and len(codes) != expected:
        raise PlotError(f"{path}: {len(codes)} codes, {expected} expected")
    return np.array(codes, dtype=float)


def transistor_sine_codes(folder):
    """The 32 codes of the sine bench, joined from its two halves as the bench joins them."""
    halves = []
    for name in ("sine_first.log", "sine_second.log"):
        path = Path(folder) / name
        try:
            halves.append(sine.sine_codes(parse_records(path.read_text())[0], count=sine.HALF))
        except (BenchError, OSError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
    return np.concatenate(halves)


# MEASUREMENTS

def density_linearity(counts, stimulus="ramp"):
    """DNL and INL in LSB by code density, from the end-point line of the inner codes.

    The lowest and highest codes that were hit are open-ended, so only the codes between them are
    measured. A sine histogram is mapped through its cumulative arcsine law.
    """
    counts = np.asarray(counts, dtype=float)
    hit = np.flatnonzero(counts)
    if len(hit) < 4:
        raise PlotError("too few codes hit for a code density")
    first, last = hit[0], hit[-1]
    cumulative = np.concatenate(([0.0], np.cumsum(counts))) / counts.sum()
    if stimulus == "ramp":
        levels = cumulative
    elif stimulus == "sine":
        levels = -np.cos(math.pi * cumulative)
    else:
        raise PlotError(f"unknown stimulus {stimulus!r}")

    # transitions into codes first+1 .. last
    codes = np.arange(first + 1, last + 1)
    transitions = levels[codes]
    lsb = (transitions[-1] - transitions[0]) / (len(codes) - 1)
    if lsb <= 0:
        raise PlotError("no span between the end transitions")
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - (codes - codes[0])
    return {"codes": codes[:-1], "dnl": dnl, "inl_codes": codes, "inl": inl,
            "transitions": (transitions - transitions[0]) / lsb + codes[0]}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def spectrum(codes):
    """One-sided power of each bin in dBFS, and SNDR, SFDR and ENOB of a coherent sine."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or count % 2:
        raise PlotError(f"{count} samples: an even record of at least 8 is needed")
    transform = np.fft.rfft(codes - codes.mean())
    power = 2 * np.abs(transform) ** 2 / count ** 2
    power[-1] /= 2          # the Nyquist bin has no mirror
    power[0] = 0.0

    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0:
        raise PlotError("no signal in the record")
    neighbours = [power[k] for k in (signal_bin - 1, signal_bin + 1) if 0 < k < len(power)]
    if max(neighbours) > signal * 10 ** (LEAKAGE_DBC / 10):
        raise PlotError(f"the tone in bin {signal_bin} leaks into its neighbours: not coherent")

    others = np.delete(power[1:], signal_bin - 1)
    noise = others.sum()
    spur = others.max()
    sndr = 200.0 if noise <= 0 else 10 * math.log10(signal / noise)
    sfdr = 200.0 if spur <= 0 else 10 * math.log10(signal / spur)
    floor = np.maximum(power, signal * 1e-20)
    return {"bins": np.arange(len(power)), "dbfs": 10 * np.log10(floor / FULL_SCALE_POWER),
            "signal_bin": signal_bin, "signal_dbfs": 10 * math.log10(signal / FULL_SCALE_POWER),
            "sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


# PLOTS

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 0.8})
    figure, axes = pyplot.subplots(rows, columns, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI),
                                   dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as pyplot

    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_linearity(counts, stimulus, source, path):
    result = density_linearity(counts, stimulus)
    figure, _ = new_figure()
    figure.clear()
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 1.6])
    transfer = figure.add_subplot(grid[:, 0])
    dnl_axis = figure.add_subplot(grid[0, 1])
    inl_axis = figure.add_subplot(grid[1, 1], sharex=dnl_axis)

    transfer.step(result["transitions"], result["inl_codes"], where="post")
    transfer.plot([0, CODES - 1], [0, CODES - 1], ":", color="grey")
    transfer.set_xlabel("input (LSB)")
    transfer.set_ylabel("output code")
    transfer.set_title("transfer")

    dnl_axis.plot(result["codes"], result["dnl"], ".", markersize=1.5)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_title(f"DNL {worst(result['dnl']):+.2f}, INL {worst(result['inl']):+.2f} LSB")
    inl_axis.plot(result["inl_codes"], result["inl"])
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    for axis in (transfer, dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    dnl_axis.set_xlim(0, CODES - 1)
    figure.suptitle(f"Code density, {stimulus} input, {source}", fontsize=9)
    save(figure, path)
    return result


def plot_spectrum(codes, title, path):
    result = spectrum(codes)
    count = len(codes)
    figure, axis = new_figure()
    frequency = result["bins"][1:] * SAMPLE_RATE_MHZ / count
    # bins of exactly zero power (a noise-free coherent record) would set the scale
    present = result["dbfs"][1:][result["dbfs"][1:] > result["signal_dbfs"] - 190]
    bottom = max(np.median(present) - 30, -160)
    if count > 64:
        axis.plot(frequency, result["dbfs"][1:])
    else:
        axis.vlines(frequency, bottom, result["dbfs"][1:])
        axis.plot(frequency, result["dbfs"][1:], "o", markersize=3)
    axis.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axis.set_ylim(bottom, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(alpha=0.3)
    axis.set_title(f"{title}\nSNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.1f} dB, "
                   f"ENOB {result['enob']:.2f} bits, tone {result['signal_dbfs']:.1f} dBFS")
    save(figure, path)
    return result


# RUN FOLDERS

def model_folder(run):
    candidates = [Path(run) / "build/signoff/bampipe/spec/model/tt",
                  Path(run) / "build/signoff/bampipe.sim.model/spec/model/tt"]
    for folder in candidates:
        if (folder / "density.txt").exists() or (folder / "sine_codes.txt").exists():
            return folder
    raise PlotError("no model run at tt: looked in " + ", ".join(str(c) for c in candidates))


def netlist_text(bench_folder):
    cells = extracted_cells(bench_folder)
    if cells is None:
        raise PlotError(f"{bench_folder}: no cells.spice in the run")
    return datasheet_table.netlist_text(cells)


def sine_folder(run):
    for folder in (Path(run) / "build/signoff/bampipe/spec/sine/tt",
                   Path(run) / "build/signoff/bampipe.sim.sine/spec/sine/tt"):
        if (folder / "sine_first.log").exists():
            return folder
    raise PlotError(f"no sine bench run at tt under {run}/build/signoff")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run")
    parser.add_argument("plot", choices=["linearity", "spectrum", "sine", "all"])
    parser.add_argument("run", help="checkout whose build/signoff holds the run")
    parser.add_argument("--label", help="the run, for the plot titles (default: its commit)")
    parser.add_argument("--stimulus", choices=["ramp", "sine"], default="ramp",
                        help="input of the model's code density")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    out = Path(arguments.out)

    try:
        if arguments.label is None:
            try:
                arguments.label = f"run of {run_commit(arguments.run)}"
            except TableError as error:
                raise PlotError(str(error)) from None
        label = f", {arguments.label}" if arguments.label else ""

        if arguments.plot in ("linearity", "all"):
            counts = read_density(model_folder(arguments.run) / "density.txt")
            result = plot_linearity(counts, arguments.stimulus, f"model at tt{label}",
                                    out / "linearity.png")
            print(f"dnl_lsb = {worst(result['dnl']):.3f}")
            print(f"inl_lsb = {worst(result['inl']):.3f}")
        if arguments.plot in ("spectrum", "all"):
            codes = read_codes(model_folder(arguments.run) / "sine_codes.txt", expected=4096)
            result = plot_spectrum(codes, f"Model at tt, 4096 samples{label}",
                                   out / "spectrum_model.png")
            print(f"model_sndr_db = {result['sndr_db']:.2f}")
        if arguments.plot in ("sine", "all"):
            folder = sine_folder(arguments.run)
            codes = transistor_sine_codes(folder)
            netlists = netlist_text(folder.parent)
            result = plot_spectrum(codes, f"Transistors at tt ({netlists}), 32 samples{label}",
                                   out / "spectrum_sine.png")
            print(f"sine_sndr_db = {result['sndr_db']:.2f}")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
