import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402
import sine  # noqa: E402


def quantised_sine(bits, amplitude_dbfs=-1.0, harmonic=0.0):
    index = np.arange(32)
    phase = 2 * np.pi * 15 * index / 32 + 0.3
    full = 2 ** (bits - 1)
    amplitude = full * 10 ** (amplitude_dbfs / 20)
    wave = amplitude * np.sin(phase) + harmonic * amplitude * np.sin(2 * phase)
    return np.round(wave + full - 0.5)


def test_ten_bit_sine_near_ideal():
    # ideal 10 bits at -1 dBFS gives about 61 dB; 32 samples scatter it by a few dB
    assert 56 < sine.sndr_db(quantised_sine(10)) < 68


def test_fewer_bits_lower_sndr():
    assert sine.sndr_db(quantised_sine(6)) < sine.sndr_db(quantised_sine(10)) - 15


def test_harmonic_sets_sndr():
    # a second harmonic at -40 dBc dominates 14-bit quantisation
    assert sine.sndr_db(quantised_sine(14, harmonic=0.01)) == pytest.approx(40.0, abs=0.5)


def test_wrong_bin_fails_badly():
    assert sine.sndr_db(quantised_sine(10), signal_bin=7) < 0


def test_missing_code_fails():
    codes = [(chain.period_start(period + 1) + chain.CODE_AFTER_C0_NS, 500, 0)
             for period in range(sine.FIRST_PERIOD, sine.FIRST_PERIOD + 31)]
    with pytest.raises(chain.BenchError):
        sine.sine_codes(codes)


def test_codes_in_period_order():
    codes = [(chain.period_start(period + 1) + chain.CODE_AFTER_C0_NS, period, 0)
             for period in range(60, 10, -1)]
    samples = sine.sine_codes(codes)
    assert list(samples) == list(range(sine.FIRST_PERIOD, sine.FIRST_PERIOD + 32))


def test_second_half_is_the_inverted_sine():
    # sixteen samples take 7.5 cycles, so samples 16..31 are samples 0..15 of the inverted sine
    full = quantised_sine(12)
    index = np.arange(16)
    phase = 2 * np.pi * 15 * index / 32 + 0.3
    amplitude = 2 ** 11 * 10 ** (-1 / 20)
    inverted = np.round(-amplitude * np.sin(phase) + 2 ** 11 - 0.5)
    assert np.array_equal(full[16:], inverted)


def test_nyquist_tone_counts_once():
    # a tone at Nyquist carries the same power as one of half its amplitude squared elsewhere
    n = np.arange(32)
    signal = np.sin(2 * np.pi * 15 * n / 32)
    nyquist = 0.01 * np.cos(np.pi * n)
    expected = 10 * np.log10(0.5 / 0.01 ** 2)
    assert sine.sndr_db(signal + nyquist) == pytest.approx(expected, abs=0.01)


def test_half_runs_past_its_last_code():
    last_code_ns = sine.period_start(sine.FIRST_PERIOD + sine.HALF) + chain.CODE_AFTER_C0_NS
    assert sine.half_end() > last_code_ns
    assert chain.sample_period(last_code_ns) == sine.FIRST_PERIOD + sine.HALF - 1
