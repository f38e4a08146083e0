import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402


def code_time(period):
    return chain.period_start(period + 1) + chain.CODE_AFTER_C0_NS


def test_code_time_is_c6_falling_edge_within_latency():
    # dout and dvalid change at the c6 edge of the next period; codes are taken half a cycle later
    assert chain.CODE_AFTER_C0_NS == pytest.approx(6 * 6.25 + 3.125)
    latency = chain.PERIOD_NS + chain.CODE_AFTER_C0_NS - 3.125 - chain.SAMPLE_AFTER_C0_NS
    assert latency < 1.2 * chain.PERIOD_NS


def test_sample_period_inverts_code_time():
    for period in (0, 12, 39, 46):
        assert chain.sample_period(code_time(period)) == period


def test_ramp_figures_known_line():
    ramp = [10 + 140 * index for index in range(8)]
    inl, span = chain.ramp_figures(ramp)
    assert inl == pytest.approx(0.0)
    assert span == pytest.approx(100.0 * 980 / chain.IDEAL_RAMP_SPAN)


def test_ramp_figures_bow_and_order():
    ramp = [0, 143, 286, 432, 572, 715, 858, 1001]
    inl, _ = chain.ramp_figures(ramp)
    assert inl == pytest.approx(3.0)
    # a reversed ramp has the same bow and a negative span, so a swapped sign is seen
    inl_reversed, span_reversed = chain.ramp_figures(ramp[::-1])
    assert inl_reversed == pytest.approx(3.0)
    assert span_reversed < 0


def test_ramp_span_catches_factor_of_two():
    full = [round(512 + chain.ramp_level(index) / chain.LSB_VOLTS) for index in range(8)]
    half = [round(512 + chain.ramp_level(index) / chain.LSB_VOLTS / 2) for index in range(8)]
    assert chain.ramp_figures(full)[1] == pytest.approx(100.0, abs=0.2)
    assert chain.ramp_figures(half)[1] == pytest.approx(50.0, abs=0.2)


def dc_codes(values, first_period):
    return [(code_time(first_period + index), value, 0) for index, value in enumerate(values)]


def test_first_valid_counts_from_release():
    release_ns = 1300.0
    values = [0] * 3 + [600, 650, 648, 650, 651] + [650] * 20
    codes = dc_codes(values, 12)
    wake, settled = chain.first_valid(codes, release_ns, 12 + len(values) - 1)
    assert settled == 650
    # the code of period 12 + 4 is the first within 2 LSB for good
    expected = math.ceil((code_time(16) - release_ns) / chain.PERIOD_NS)
    assert wake == expected


def test_first_valid_late_outlier_moves_the_answer():
    values = [650] * 10 + [640] + [650] * 15
    codes = dc_codes(values, 12)
    wake, _ = chain.first_valid(codes, 1300.0, 12 + len(values) - 1)
    assert wake == math.ceil((code_time(12 + 11) - 1300.0) / chain.PERIOD_NS)


def test_first_valid_needs_late_codes():
    codes = dc_codes([650] * 10, 12)
    with pytest.raises(chain.BenchError):
        chain.first_valid(codes, 1300.0, 21)


def test_ramp_codes_missing_period_fails():
    codes = [(code_time(chain.RAMP_FIRST_PERIOD + index), 100 * index, 0) for index in range(7)]
    with pytest.raises(chain.BenchError):
        chain.ramp_codes(codes)


def test_parse_records_and_garbled_line():
    text = ("CODE 2328.175 582 0\nWEIGHT 2000.0 64.250 0\nXBITS 900.0 3\nREADING 1500.0 15 2 97\n"
            "idd_pd = -1.5e-06 from= 8e-07\n")
    codes, weights, unknown, readings, measures = chain.parse_records(text)
    assert readings == [(15, 2, 97)]
    assert codes == [(2328.175, 582, 0)]
    assert weights == [(2000.0, 64.25, 0)]
    assert chain.unknown_bits(unknown, (800.0, 1300.0)) == 3
    assert chain.unknown_bits(unknown, (1000.0, 1300.0)) == 0
    assert measures["idd_pd"] == pytest.approx(-1.5e-6)
    with pytest.raises(chain.BenchError):
        chain.parse_records("CODE 12.0\n")
    with pytest.raises(ValueError):
        chain.parse_records("CODE 12.0 abc 0\n")


def test_supply_figures_signs_and_missing():
    measures = {"idd_pd": -2e-6, "irefp_pd": -1e-7, "icm_pd": 5e-8, "irefn_pd": 1e-7,
                "idd_run": -300e-6, "irefp_run": -10e-6, "icm_run": 0.0, "irefn_run": 10e-6}
    power, pd = chain.supply_figures(measures, 1.8)
    assert pd == pytest.approx(2.25)
    assert power == pytest.approx(540 + 13.5 - 4.5)
    del measures["icm_run"]
    with pytest.raises(chain.BenchError):
        chain.supply_figures(measures, 1.8)


def deck_end_ns(text):
    match = re.search(r"^\.tran \S+ ([0-9.]+)n$", text, re.MULTILINE)
    assert match, "no .tran line"
    return float(match.group(1))


def test_release_period_first_sample_after_release():
    assert chain.release_period(250.0) == 2
    sample_2 = chain.period_start(2) + chain.SAMPLE_AFTER_C0_NS
    assert chain.release_period(sample_2 - 1.0) == 2
    assert chain.release_period(sample_2 + 1.0) == 3


def test_input_steps_levels_and_order():
    steps = chain.input_steps()
    assert steps[0] == (0.0, pytest.approx(chain.DC_VOLTS))
    assert steps[2][1] == pytest.approx(-0.8)
    levels = [volts for _, volts in steps[2::2]]
    ramp, sweep = levels[:chain.RAMP_POINTS], levels[chain.RAMP_POINTS:]
    assert ramp[-1] == pytest.approx(0.8)
    assert ramp == sorted(ramp)
    # the sweep: 0.05 mV steps, centred on zero input
    assert len(sweep) == chain.SWEEP_POINTS
    assert [b - a for a, b in zip(sweep, sweep[1:])] == [pytest.approx(0.05e-3)] * (len(sweep) - 1)
    assert sweep[len(sweep) // 2] == pytest.approx(0.0, abs=1e-12)
    # each level is in place before the sampling instant of its period, and the DC level
    # holds through the last DC sample
    for index in range(chain.RAMP_POINTS + chain.SWEEP_POINTS):
        change = steps[2 * index + 1][0]
        sample = chain.period_start(chain.RAMP_FIRST_PERIOD + index) + chain.SAMPLE_AFTER_C0_NS
        previous = chain.period_start(chain.RAMP_FIRST_PERIOD + index - 1) + chain.SAMPLE_AFTER_C0_NS
        assert previous < change < sample


def test_deck_holds_every_dc_code_and_both_windows():
    text = chain.chain_deck("header.spice", "cells.spice", 1.8, "tt")
    end = deck_end_ns(text)
    assert chain.LAST_DC_PERIOD == chain.release_period(chain.WAKE_RELEASE_NS) + chain.SETTLED_AFTER_RELEASE + 3
    assert code_time(chain.LAST_DC_PERIOD) < end
    windows = [float(value) for value in re.findall(r"to=([0-9.]+)n", text)]
    assert windows and max(windows) <= end
    assert "idd_run" in text and "idd_pd" in text
    # the active window ends before the ramp's first sample
    assert chain.run_window()[1] <= chain.period_start(chain.RAMP_FIRST_PERIOD)


def test_deck_codes_before_power_down():
    text = chain.chain_deck("header.spice", "cells.spice", 1.8, "slow")
    assert deck_end_ns(text) >= chain.idle_window()[1]
    assert ".param tco=2.7n" in text
    last_sample = chain.SWEEP_FIRST_PERIOD + chain.SWEEP_POINTS - 1
    assert last_sample == chain.RAMP_FIRST_PERIOD + chain.RAMP_POINTS + chain.SWEEP_POINTS - 1
    # pd reaches the slot logic two clk_samp edges after it rises: after the last sweep slot began
    pd_rise = chain.period_start(chain.PD_RISE_PERIOD) + chain.INPUT_STEP_AFTER_C0_NS
    assert chain.period_start(last_sample - 1) < pd_rise < chain.period_start(last_sample + 1)
    assert chain.idle_window()[0] > code_time(last_sample + 1)
    assert f"{pd_rise:.3f}n" in text
    assert ".tran 0.1n" in chain.chain_deck("h", "n", 1.8, "tt", 0.1)


def test_unknown_corner_fails():
    with pytest.raises(chain.BenchError):
        chain.chain_deck("header.spice", "cells.spice", 1.8, "nominal")


def test_bench_environment_missing_setting_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1.8")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(chain.BenchError):
        chain.bench_environment()


def test_stage_codes_by_sample_period():
    text = f"STAGES {code_time(14):.3f} 1 34\nCODE {code_time(14):.3f} 34 0\nSTAGES {code_time(15):.3f} 5 70\n"
    assert chain.stage_codes(text) == {14: (1, 34), 15: (5, 70)}
    with pytest.raises(chain.BenchError):
        chain.stage_codes("STAGES 12.0 3\n")


def test_range_margin_known_answer_and_direction():
    step = 1000 * 1.8 * 0.9 / 32
    errors = math.sqrt(8.0 ** 2 + 5.0 ** 2 + 1.0 ** 2 + (4 * step / 32) ** 2)
    assert chain.range_margin_mv(64.0) == pytest.approx(63.5 * step / 80.0 - step / 2 - errors)
    # more gain leaves less room: a doubled weight turns the margin negative
    assert chain.range_margin_mv(60.0) > chain.range_margin_mv(66.0)
    assert chain.range_margin_mv(128.0) < 0
    with pytest.raises(chain.BenchError):
        chain.range_margin_mv(0.0)


def test_cosim_path_with_capitals_fails():
    chain.check_cosim_path(Path("/work/main/build/cosim/bampipe_ctrl_cosim.vvp"))
    with pytest.raises(chain.BenchError):
        chain.check_cosim_path(Path("/tmp/Work/build/cosim/bampipe_ctrl_cosim.vvp"))


def test_model_difference_is_the_largest_distance():
    assert chain.model_difference([10, 20, 31], [10, 22, 30]) == 2
    assert chain.model_difference([10, 22, 30], [10, 20, 31]) == 2


def test_model_difference_needs_every_code():
    with pytest.raises(chain.BenchError):
        chain.model_difference([10, 20], [10, 20, 30])
    with pytest.raises(chain.BenchError):
        chain.model_difference([], [])


def test_run_window_spans_ten_periods_after_release():
    start, stop = chain.run_window()
    assert stop - start == pytest.approx(10 * chain.PERIOD_NS)
    assert start > chain.WAKE_RELEASE_NS + 13 * chain.PERIOD_NS


def test_deck_runs_past_a_clk_samp_edge_after_the_idle_window():
    # clk_samp falls in c3 of each period, 21.875 ns after c0
    assert chain.deck_end() > chain.idle_window()[1] + chain.SAMPLE_AFTER_C0_NS


def test_sweep_levels_resolved_in_the_deck():
    # each side moves by 25 uV a sweep step, which the deck's input sources must carry
    text = chain.chain_deck("header.spice", "cells.spice", 1.8, "tt")
    sources = chain.input_sources([(0.0, chain.sweep_level(0)), (1.0, chain.sweep_level(1))])
    assert "0.8998500" in sources and "0.8998750" in sources
    assert "0.9001500" in text


def test_sweep_error_known_answer_and_order():
    steady = [512, 512, 511, 511, 511, 510, 511]
    assert chain.sweep_error(steady) == pytest.approx(1.0)
    # a conversion that loses a decision stands far from the others, wherever it falls
    lost = [512, 512, 16, 511, 511, 511, 511]
    assert chain.sweep_error(lost) == pytest.approx(495.0)
    assert chain.sweep_error(lost[::-1]) == pytest.approx(495.0)
    assert chain.sweep_error([520, 511, 511, 511, 511]) == pytest.approx(9.0)
    assert chain.sweep_error([511, 511, 511, 511, 502]) == pytest.approx(9.0)


def test_sweep_error_needs_codes():
    with pytest.raises(chain.BenchError):
        chain.sweep_error([511, 512])


def test_sweep_codes_missing_period_fails():
    codes = [(code_time(chain.SWEEP_FIRST_PERIOD + index), 511, 0) for index in range(chain.SWEEP_POINTS - 1)]
    with pytest.raises(chain.BenchError):
        chain.sweep_codes(codes)
    codes.append((code_time(chain.SWEEP_FIRST_PERIOD + chain.SWEEP_POINTS - 1), 16, 0))
    assert chain.sweep_codes(codes)[-1] == 16
