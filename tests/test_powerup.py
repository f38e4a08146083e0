import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402
import powerup  # noqa: E402


def test_ramp_deck_starts_from_zero_with_no_operating_point():
    text = powerup.ramp_deck("header.spice", "cells.spice", 1.8, "tt")
    assert re.search(r"^\.tran \S+ \S+ uic$", text, re.MULTILINE)
    assert ".ic " not in text
    for name, level in (("vdd", "{vdd}"), ("vdds", "{vdd}"), ("vrefp_src", "1.35"), ("vcm_src", "0.9"),
                        ("vrefn_src", "0.45")):
        assert f"{name} {name} 0 pwl(0 0 20n {level})" in text
    # rst_n pulses low after the ramp, pd stays high
    assert "vrstn_src rstn_src 0 pwl(0 1.8 40.0n 1.8 40.1n 0 60.0n 0 60.1n 1.8)" in text
    assert "vpd_src pd_src 0 1.8" in text


def test_latched_deck_sets_both_latches_of_each_dither_driver():
    text = powerup.latched_deck("header.spice", "cells.spice", 1.62, "slow")
    assert not re.search(r"^\.tran .* uic$", text, re.MULTILINE)
    assert "vdd vdd 0 {vdd}" in text
    ic = re.search(r"^\.ic (.*)$", text, re.MULTILINE).group(1)
    for driver in ("xda", "xdb"):
        assert f"v(xcore.xcdac2.{driver}.up_n)=0" in ic and f"v(xcore.xcdac2.{driver}.down_n)=0" in ic
        assert f"v(xcore.xcdac2.{driver}.q)=1.62" in ic and f"v(xcore.xcdac2.{driver}.down)=1.62" in ic
    assert "vrstn_src rstn_src 0 pwl(0 0 60.0n 0 60.1n 1.62)" in text


def test_window_after_reset_and_deck_past_its_last_clk_samp_edge():
    start, stop = powerup.WINDOW_NS
    assert start > powerup.RESET_NS[1] + chain.PERIOD_NS
    assert stop - start == pytest.approx(2 * chain.PERIOD_NS)
    assert powerup.DECK_END_NS > stop + chain.SAMPLE_AFTER_C0_NS
    text = powerup.ramp_deck("header.spice", "cells.spice", 1.8, "tt")
    assert f"from={start:.3f}n to={stop:.3f}n" in text


def test_idle_current_counts_every_source_once_by_magnitude():
    measures = {"idd_pd": -2e-6, "irefp_pd": -5e-4, "icm_pd": 1e-7, "irefn_pd": 5e-4}
    assert chain.idle_current_ua(measures) == pytest.approx(2 + 500 + 0.1 + 500)
    del measures["irefn_pd"]
    with pytest.raises(chain.BenchError):
        chain.idle_current_ua(measures)


def test_supply_ramp_needs_a_length():
    with pytest.raises(chain.BenchError):
        chain.supply_sources(0)
    assert "vrefn_src vrefn_src 0 0.45" in chain.supply_sources()
