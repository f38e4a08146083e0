import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import resamp  # noqa: E402

X = [-0.044, -0.022, 0.0, 0.022, 0.044]


def test_gain_and_offset_of_a_line():
    y = [-8.0 * (v - 0.002) for v in X]
    slope, _ = resamp.fit_line(X, y)
    assert slope == pytest.approx(-8.0, rel=1e-9)
    assert resamp.offset_mv(X, y) == pytest.approx(2.0, abs=1e-9)


def test_nonlin_of_a_cubic():
    # y = 8x + a x^3: best-fit residual peaks at the ends of a symmetric sweep
    x = [i * 0.011 for i in range(-4, 5)]
    a = 250.0
    y = [8 * v + a * v ** 3 for v in x]
    slope, icpt = resamp.fit_line(x, y)
    worst = max(abs(b - (slope * v + icpt)) for v, b in zip(x, y))
    fs2 = resamp.stage2_full_scale(8)
    assert resamp.nonlin_pct(x, y, fs2) == pytest.approx(100 * worst / fs2)
    assert 0.3 < resamp.nonlin_pct(x, y, fs2) < 1.0
    assert resamp.nonlin_pct(x, [8 * v for v in x], fs2) == pytest.approx(0, abs=1e-9)


def test_full_scale_and_memory():
    fs2 = resamp.stage2_full_scale(8)
    assert fs2 == pytest.approx(128 * 8 * 1.8 * 0.9 / 1024 / 2)
    high = [0.10, 0.20, 0.30]
    low = [0.10, 0.21, 0.30]
    assert resamp.memory_pct(high, low, fs2) == pytest.approx(100 * 0.01 / fs2)
    assert resamp.memory_pct(low, high, fs2) == pytest.approx(100 * 0.01 / fs2)


def test_gain_deviation_sign():
    assert resamp.gain_dev_pct(9.0, 8.0) == pytest.approx(12.5)
    assert resamp.gain_dev_pct(6.0, 8.0) == pytest.approx(-25.0)


def test_typical_header():
    slow = (".include /k/continuous/parameters_fet_ss.spice\n"
            ".include /k/continuous/parameters_res_high.spice\n"
            ".include /k/continuous/parameters_cap_high.spice\n"
            ".include /k/corners/ss.spice\n"
            ".include /k/corners/ss/specialized_cells.spice\n"
            ".include /k/rescap/res_high__cap_high.spice\n"
            ".include /k/rescap/res_high__cap_high__lin.spice\n"
            ".temp -40\n.param vdd=1.62\n")
    typ = resamp.typical_header(slow)
    for part in ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "corners/tt.spice",
                 "corners/tt/specialized_cells", "res_typical__cap_typical.spice",
                 "res_typical__cap_typical__lin.spice", ".temp 27", ".param vdd=1.8"]:
        assert part in typ
    for part in ["_ss", "high", "-40", "1.62"]:
        assert part not in typ


def test_read_figures():
    text = "vi0 = 4.4e-02\nnoise\nvo0 = -3.5e-01\n"
    assert resamp.read_figures(text, ["vi0", "vo0"]) == [0.044, -0.35]


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError):
        resamp.read_figures("vi0 = 4.4e-02\nvo0 = nan\n", ["vi0", "vo0"])
    with pytest.raises(ValueError):
        resamp.read_figures("", ["vi0"])
    with pytest.raises(ValueError):
        resamp.fit_line([0.01], [0.1])
    with pytest.raises(ValueError):
        resamp.fit_line([0.01, 0.01], [0.1, 0.2])
    with pytest.raises(ValueError):
        resamp.memory_pct([0.1], [], 0.8)
    with pytest.raises(ValueError):
        resamp.gain_dev_pct(8.0, 0.0)
