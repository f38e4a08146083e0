#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

CODES = 1024
RAMP_STEPS_PER_LSB = 100
SINE_SAMPLES = 4096
SINE_CYCLES = 2039            # prime, so every sample falls on a new phase: 4.978 MHz at 10 MS/s
SINE_DBFS = -1

HERE = Path(__file__).resolve().parent


def quantize(volts_lsb):
    """Ideal 10-bit converter: input in LSB about mid-scale, transitions at whole LSB."""
    return np.clip(np.floor(volts_lsb + CODES / 2), 0, CODES - 1).astype(int)


def ramp_density():
    # overdriven by 4 LSB each side, so both end codes collect the excess
    steps = np.arange(-(CODES / 2 + 4) * RAMP_STEPS_PER_LSB, (CODES / 2 + 4) * RAMP_STEPS_PER_LSB)
    codes = quantize((steps + 0.5) / RAMP_STEPS_PER_LSB)
    return np.bincount(codes, minlength=CODES)


def sine_codes():
    amplitude = CODES / 2 * 10 ** (SINE_DBFS / 20)
    phase = 2 * math.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES + 0.1
    return quantize(amplitude * np.sin(phase))


def main():
    counts = ramp_density()
    (HERE / "ideal_density.txt").write_text("".join(f"{code} {count}\n" for code, count in enumerate(counts)))
    (HERE / "ideal_sine_codes.txt").write_text("".join(f"{code}\n" for code in sine_codes()))


if __name__ == "__main__":
    main()
