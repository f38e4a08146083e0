#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import (CODE_AFTER_C0_NS, BenchError, bench_environment, core_deck, parse_records,  # noqa: E402
                   period_start, run_ngspice, sample_period)

SAMPLES = 32
SIGNAL_BIN = 15               # 15 cycles in 32 samples at 10 MS/s: 4.6875 MHz
FREQUENCY_HZ = 4.6875e6
PEAK_VOLTS = 0.8 * 10 ** (-1 / 20)
FIRST_PERIOD = 14             # the first valid code after reset comes from period 12
HALF = SAMPLES // 2


def sine_codes(codes, first=FIRST_PERIOD, count=SAMPLES):
    by_period = {sample_period(time): code for time, code, _ in codes}
    wanted = range(first, first + count)
    missing = [period for period in wanted if period not in by_period]
    if missing:
        raise BenchError(f"no code for periods {missing}")
    return np.array([by_period[period] for period in wanted], dtype=float)


def sndr_db(samples, signal_bin=SIGNAL_BIN):
    """Signal to noise and distortion of a coherently sampled sine, DC excluded."""
    if len(samples) < 8 or not 0 < signal_bin < len(samples) // 2:
        raise BenchError("too few samples for the signal bin")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    # the Nyquist bin has no mirror image, so it counts once where the others count twice
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[signal_bin]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0:
        raise BenchError("no signal at the input frequency")
    if rest <= 0:
        return 200.0
    return 10 * np.log10(signal / rest)


def half_end():
    """End of a half's run: 1 ns after the code of its last sample is taken."""
    return period_start(FIRST_PERIOD + HALF) + CODE_AFTER_C0_NS + 1.0


def half_deck(header, netlist, vdd, corner, sign):
    # Sixteen samples of this sine take 7.5 cycles, so the second half of the record is the same
    # sine inverted: two runs of 16 conversions after identical wake-ups give the 32 in half the time.
    amplitude = sign * PEAK_VOLTS / 2
    stimulus = f"""vinp_src inp_src 0 sin(0.9 {amplitude:.5f} {FREQUENCY_HZ:.6g} 0 0 17)
vinn_src inn_src 0 sin(0.9 {-amplitude:.5f} {FREQUENCY_HZ:.6g} 0 0 17)
vrstn_src rstn_src 0 pwl(0 0 40n 0 40.1n {vdd})
vpd_src pd_src 0 0
.save i(vdd)"""
    end = half_end()
    return core_deck("bampipe sine", header, netlist, corner, stimulus, end, "")


def main():
    try:
        header, netlist, workdir, corner, vdd = bench_environment()
        logs = run_ngspice([("sine_first", half_deck(header, netlist, vdd, corner, 1)),
                            ("sine_second", half_deck(header, netlist, vdd, corner, -1))], workdir)
        halves = [sine_codes(parse_records(text)[0], count=HALF) for text in logs]
        samples = np.concatenate(halves)
        value = sndr_db(samples)
    except (BenchError, OSError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(value):
        print("sine: SNDR is not a number", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    print(f"code_min = {int(samples.min())}")
    print(f"code_max = {int(samples.max())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
