#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain import BenchError, parse_records, sample_period  # noqa: E402

FIRST_PERIOD = 16
SAMPLES = 32
SIGNAL_BIN = 15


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
    signal = spectrum[signal_bin]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0:
        raise BenchError("no signal at the input frequency")
    if rest <= 0:
        return 200.0
    return 10 * np.log10(signal / rest)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("sine_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = (Path(directory) / "run.log").read_text(errors="replace")
        codes = parse_records(text)[0]
        samples = sine_codes(codes)
        value = sndr_db(samples)
    except (BenchError, OSError, ValueError) as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    print(f"code_min = {int(samples.min())}")
    print(f"code_max = {int(samples.max())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
