import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from model import BenchError  # noqa: E402


def tone(count, cycles, amplitude, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * cycles * n / count + phase) for n in range(count)]


# SNDR

def test_sndr_of_a_tone_and_one_spur():
    samples = [a + b + 512 for a, b in zip(tone(4096, 1921, 100.0), tone(4096, 7, 1.0, 0.3))]
    assert model.sndr_db(samples, 1921) == pytest.approx(40.0, abs=1e-6)


def test_sndr_follows_the_spur_amplitude():
    samples = [a + b for a, b in zip(tone(4096, 1921, 100.0), tone(4096, 300, 2.0))]
    assert model.sndr_db(samples, 1921) == pytest.approx(20 * math.log10(50.0), abs=1e-6)


def test_sndr_of_ideal_ten_bit_quantisation():
    samples = [round(511.5 + 511.5 * 10 ** (-1 / 20) * math.sin(2 * math.pi * 1921 * n / 4096)) for n in range(4096)]
    assert 59.5 < model.sndr_db(samples, 1921) < 61.5


def test_sndr_rejects_a_bin_outside_the_record():
    with pytest.raises(BenchError):
        model.sndr_db([0.0] * 16, 8)


# CODE DENSITY

def test_dnl_of_a_missing_and_a_double_code():
    counts = [8] * 1024
    counts[300] = 0
    counts[301] = 16
    dnl, inl, histogram = model.density_from_counts(counts)
    assert histogram == counts
    assert dnl[300 - 1] == pytest.approx(-1.0)
    assert dnl[301 - 1] == pytest.approx(1.0)
    assert model.worst(dnl) == pytest.approx(-1.0)
    assert inl[300 - 1] == pytest.approx(-1.0)
    assert inl[301 - 1] == pytest.approx(0.0)


def test_dnl_of_a_wide_code_is_positive_and_scales():
    counts = [8] * 1024
    counts[700] = 12
    counts[701] = 4
    dnl, _, _ = model.density_from_counts(counts)
    assert dnl[699] == pytest.approx(0.5)
    assert dnl[700] == pytest.approx(-0.5)


def test_dnl_needs_both_end_codes():
    counts = [8] * 1024
    counts[0] = 0
    with pytest.raises(BenchError):
        model.density_from_counts(counts)


def test_worst_keeps_the_sign_in_both_orders():
    assert model.worst([0.3, -0.5, 0.45]) == -0.5
    assert model.worst([-0.5, 0.3, 0.45]) == -0.5
    assert model.worst([0.2, 0.6, -0.5]) == 0.6
    assert model.worst([-0.5, 0.6]) == 0.6


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        model.worst([])


# WEIGHT

def ideal_parameters(gain=9.0, cubic=0.0):
    p = {"vref": 0.45}
    unit1 = 0.03
    for bit in range(5):
        p[f"w1p_{bit}"] = p[f"w1n_{bit}"] = unit1 * 2 ** bit
    p.update({"amp_g0": 0.0, "amp_g1": gain, "amp_g2": 0.0, "amp_g3": cubic})
    for index, (held, scale) in enumerate([(0.0, 1.0), (0.4, 1.0), (0.8, 1.0)]):
        p[f"stage1_held_{index}"], p[f"stage1_scale_{index}"] = held, scale
    unit2 = 0.008
    for bit in range(1, 7):
        p[f"w2p_{bit}"] = p[f"w2n_{bit}"] = unit2 * 2 ** (bit - 1)
    p["dither_quarter_v"] = 0.45 * 2 * unit2 / 4
    return p


def test_true_weight_of_an_ideal_converter():
    # step between codes 15 and 16: 2 units a side of stage 1; a stage-2 code: 2 units of stage 2
    expected = 9.0 * 0.45 * 2 * (2 * 0.03) / (0.45 * 2 * 0.008)
    assert model.true_weight(ideal_parameters()) == pytest.approx(expected)


def test_true_weight_follows_the_gain():
    assert model.true_weight(ideal_parameters(gain=18.0)) == pytest.approx(2 * model.true_weight(ideal_parameters()))


def test_stage1_residue_signs():
    p = ideal_parameters()
    assert model.stage1_residue(p, 15) > 0 > model.stage1_residue(p, 16)
    assert model.stage1_residue(p, 15) == pytest.approx(-model.stage1_residue(p, 16))


def test_true_weight_follows_the_stage1_scale_at_zero_input():
    p = ideal_parameters()
    p["stage1_scale_0"] = 0.99
    p["stage1_scale_2"] = 0.5
    assert model.true_weight(p) == pytest.approx(0.99 * model.true_weight(ideal_parameters()))


def scale_parameters():
    return {"stage1_held_0": 0.0, "stage1_scale_0": 0.99, "stage1_held_1": 0.4, "stage1_scale_1": 0.995,
            "stage1_held_2": 0.8, "stage1_scale_2": 0.997}


def test_stage1_scale_between_and_beyond_its_points():
    p = scale_parameters()
    assert model.stage1_scale(p, 0.0) == pytest.approx(0.99)
    assert model.stage1_scale(p, 0.2) == pytest.approx(0.9925)
    assert model.stage1_scale(p, -0.6) == pytest.approx(0.996)
    assert model.stage1_scale(p, 0.9) == pytest.approx(0.997)


def stage1_measures(scales=(0.99, 0.995, 0.997), held=(0.0, 0.4, 0.8)):
    measures = {"w_lumped": 0.92}
    for index, (_, code) in enumerate(model.STAGE1_LEVELS):
        measures[f"held_{index}"] = held[index]
        measures[f"res_{index}"] = held[index] + scales[index] * 0.92 * model.lumped_step(code)
    return measures


def test_stage1_scales_from_the_stage1_deck():
    held, scales = model.stage1_scales(stage1_measures())
    assert held == pytest.approx([0.0, 0.4, 0.8])
    assert scales == pytest.approx([0.99, 0.995, 0.997])


def test_stage1_scales_catch_a_swapped_reading():
    measures = stage1_measures()
    measures["held_1"], measures["res_1"] = measures["res_1"], measures["held_1"]
    with pytest.raises(BenchError):
        model.stage1_scales(measures)


def test_stage1_scales_catch_a_doubled_step():
    with pytest.raises(BenchError):
        model.stage1_scales(stage1_measures(scales=(0.99, 1.99, 0.997)))


def test_stage1_scales_need_rising_inputs():
    with pytest.raises(BenchError):
        model.stage1_scales(stage1_measures(held=(0.0, 0.8, 0.4)))


def test_lumped_steps_leave_residues_inside_a_code():
    for level, code in model.STAGE1_LEVELS:
        residue = level + model.NOMINAL_WEIGHT * model.lumped_step(code)
        assert abs(residue) <= model.NOMINAL_CODE_STEP / 2 + 1e-12


def test_stage1_deck_reads_each_period():
    deck = model.stage1_deck("header.spice", "cells.spice", 1.8)
    points, readings = model.stage1_slot_points(1.8)
    assert len(readings) == len(model.STAGE1_LEVELS)
    for index, (held, res) in enumerate(readings):
        assert index * model.PERIOD_NS < held < res <= (index + 1) * model.PERIOD_NS
        assert f"meas tran held_{index} find vd at={held:.2f}n" in deck
        assert f"meas tran res_{index} find vd at={res:.2f}n" in deck


def test_weight_error_sign():
    assert model.weight_error(66.5, 66.25) == pytest.approx(0.25)
    assert model.weight_error(66.0, 66.25) == pytest.approx(-0.25)


# FIT

def test_cubic_fit_recovers_its_coefficients():
    x = [-0.045, -0.0225, 0.0, 0.0225, 0.045]
    y = [0.002 + 9.0 * v + 3.0 * v * v - 150.0 * v ** 3 for v in x]
    assert model.fit_polynomial(x, y) == pytest.approx([0.002, 9.0, 3.0, -150.0], rel=1e-6, abs=1e-9)


def test_fit_needs_varying_inputs():
    with pytest.raises(BenchError):
        model.fit_polynomial([0.0] * 5, [1.0] * 5)


# MEASURES AND PARAMETERS

def test_measures_are_read_by_name():
    text = "w1p_0 = 2.96e-02\nta_1                =  5.6e-09 targ=  5.1e-08 trig=  4.6e-08\n"
    assert model.read_measures(text, ["w1p_0", "ta_1"]) == {"w1p_0": 0.0296, "ta_1": 5.6e-09}


def test_a_missing_measure_fails():
    with pytest.raises(BenchError):
        model.read_measures("w1p_0 = 2.96e-02\n", ["w1p_0", "w1p_1"])


def test_a_garbled_measure_fails():
    with pytest.raises(BenchError):
        model.read_measures("w1p_0 = 2.9.6\n", ["w1p_0"])


def test_a_measure_that_is_not_a_number_fails():
    with pytest.raises(BenchError):
        model.read_measures("w1p_0 = nan\n", ["w1p_0"])


def full_parameters():
    return {name: 1.0 for name in model.PARAMETER_NAMES}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(full_parameters(), path)
    assert model.read_parameters(path) == full_parameters()


def test_a_missing_parameter_fails(tmp_path):
    parameters = full_parameters()
    del parameters["cmp2_noise_v"]
    with pytest.raises(BenchError):
        model.write_parameters(parameters, tmp_path / "model.params")
    path = tmp_path / "short.params"
    path.write_text("vref 0.45\n")
    with pytest.raises(BenchError):
        model.read_parameters(path)


def test_a_garbled_parameter_fails(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(full_parameters(), path)
    path.write_text(path.read_text().replace("vref 1.000000000e+00", "vref 1.0.0"))
    with pytest.raises(BenchError):
        model.read_parameters(path)


def test_a_parameter_that_is_not_finite_fails(tmp_path):
    parameters = full_parameters()
    parameters["amp_g1"] = math.inf
    with pytest.raises(BenchError):
        model.write_parameters(parameters, tmp_path / "model.params")


def test_a_garbled_model_record_fails():
    with pytest.raises(BenchError):
        model.parse_model_records("CODE 12 511\n")


def test_model_records_are_read():
    codes, weights, ramp_first, readings = model.parse_model_records(
        "READING 15 2 97\nWEIGHT 67.5000 0\nCODE 9 932 0\nRAMP 4120\n")
    assert codes == {9: 932}
    assert weights == [(67.5, 0)]
    assert ramp_first == 4120
    assert readings == [(15, 2, 97)]


def deck_measures(gain=9.0):
    levels = model.AMP_LEVELS
    cdac1 = {f"w1{side}_{bit}": 0.0296 * 2 ** bit for side in "pn" for bit in range(5)}
    cdac1.update({"vref": 0.45, "c1_top_f": 3.06e-12})
    comparator = {"offset_v": -1e-3, "noise_v": 3e-4, "tint": 2.3e-10}
    stage2 = {f"vi_{k}": level for k, level in enumerate(levels)}
    stage2.update({f"vo_{k}": gain * level for k, level in enumerate(levels)})
    stage2.update({f"ta_{k}": 5.8e-9 for k in range(len(levels))})
    # unequal bits: each side's bits sum to other than its array, and p differs from n
    stage2.update({f"w2p_{bit}": 0.00780 * 2 ** (bit - 1) * (1 + 0.01 * bit) for bit in range(1, 7)})
    stage2.update({f"w2n_{bit}": 0.00790 * 2 ** (bit - 1) * (1 - 0.02 * bit) for bit in range(1, 7)})
    return cdac1, stage1_measures(scales=(0.99, 0.99, 0.99)), comparator, comparator, stage2, {"inoise_nv": 5.44}


def test_parameters_from_the_deck_measures():
    p = model.parameters_from_measures(*deck_measures(), 27.0, 1001)
    assert p["amp_g1"] == pytest.approx(9.0)
    assert p["sample_noise_v"] == pytest.approx(math.sqrt(2 * model.BOLTZMANN * 300.15 / 3.06e-12))
    assert p["amp_noise_v"] == pytest.approx(5.44e-9 / math.sqrt(2 * 5.8e-9))
    assert p["w2p_6"] == pytest.approx(0.00780 * 32 * 1.06)
    assert p["w2n_6"] == pytest.approx(0.00790 * 32 * 0.88)
    assert p["w2p_1"] == pytest.approx(0.00780 * 1.01)
    assert p["w2n_3"] == pytest.approx(0.00790 * 4 * 0.94)
    # the dither's quarter code from the bits' average code, not from bit 1
    bits = sum(0.00780 * 2 ** (bit - 1) * (1 + 0.01 * bit) + 0.00790 * 2 ** (bit - 1) * (1 - 0.02 * bit)
               for bit in range(1, 7))
    assert p["dither_quarter_v"] == pytest.approx(0.45 * bits / 63 / 4)
    assert model.stage2_code_v(p) == pytest.approx(0.45 * bits / 63)
    assert p["alpha"] == pytest.approx(0.0296 * 31 * 32 / 31 * 0.99)
    assert p["stage1_scale_1"] == pytest.approx(0.99)
    assert p["stage1_held_2"] == pytest.approx(0.8)


def test_a_negative_amplifier_gain_fails():
    with pytest.raises(BenchError):
        model.parameters_from_measures(*deck_measures(gain=-9.0), 27.0, 1001)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(BenchError):
        model.header_temperature(header)
    header.write_text(".param vdd=1.8\n.temp -40\n")
    assert model.header_temperature(header) == -40.0


def test_cdac1_deck_solves_each_weight_alone():
    deck = model.cdac1_deck("header.spice", "cells.spice", 1.8)
    for side in "pn":
        for bit in range(5):
            assert deck.count(f"print w1{side}_{bit}\n") == 1
            assert f"alter @i{side}{bit}[acmag] = 1\nac lin 1 1meg 1meg" in deck
    assert "acphase" not in deck


def test_stage2_deck_ties_every_latch_in_the_small_signal_run_only():
    deck = model.stage2_deck("header.spice", "cells.spice", 1.8)
    assert "bsmall small 0 v = 1 - v(mode)" in deck
    for bit in range(7):
        assert f"stie_up{bit} xcdac2.xb{bit}.up_n {'0' if bit else 'vdd'} small 0 tie" in deck
        assert f"stie_down{bit} xcdac2.xb{bit}.down_n vdd small 0 tie" in deck


def test_comparator_deck_times_the_first_latch_node_to_fall():
    deck = model.comparator_deck("header.spice", "cells.spice", "cmp1", 0.9)
    assert "min(v(xtime.la), v(xtime.lb))" in deck
    assert "targ v(latch_low)" in deck


# MODEL EXECUTABLE

def model_in(tmp_path, monkeypatch, source_age_s):
    source = tmp_path / "tb_model.sv"
    source.write_text("module tb_model; endmodule\n")
    executable = tmp_path / "bampipe_model"
    executable.write_text("")
    built = executable.stat().st_mtime
    os.utime(source, (built + source_age_s, built + source_age_s))
    monkeypatch.setattr(model, "MODEL_SOURCES", [source])
    monkeypatch.setattr(model, "MODEL_EXECUTABLE", executable)
    return executable


def test_a_built_model_is_taken(tmp_path, monkeypatch):
    executable = model_in(tmp_path, monkeypatch, -10)
    assert model.model_executable() == executable


def test_a_missing_model_fails(tmp_path, monkeypatch):
    model_in(tmp_path, monkeypatch, -10).unlink()
    with pytest.raises(BenchError, match="run make"):
        model.model_executable()
    with pytest.raises(BenchError, match="run make"):
        model.run_model(full_parameters(), tmp_path, ["+noise=0"], "missing")


def test_a_model_older_than_a_source_fails(tmp_path, monkeypatch):
    model_in(tmp_path, monkeypatch, 10)
    with pytest.raises(BenchError, match="older than tb_model.sv; run make"):
        model.model_executable()


def built_model_parameters():
    p = ideal_parameters()
    p.update({"temp_k": 300.15, "c1_top_f": 3e-12, "alpha": 0.93, "seed": 1.0, "amp_noise_density": 0.0,
              "amp_time_s": 6e-9, "dither_quarter_v": 0.25 * 0.45 * 2 * 0.008})
    for name in ("cmp1_offset_v", "cmp1_noise_v", "sample_noise_v", "amp_noise_v", "cmp2_offset_v", "cmp2_noise_v"):
        p[name] = 0.0
    return p


def test_the_built_model_gives_rising_codes(tmp_path):
    # the real executable of `make model`, so that pytest fails when it is missing
    codes = model.model_ramp_codes(built_model_parameters(), [-0.6, -0.2, 0.0, 0.2, 0.6], tmp_path, 14)
    assert all(0 < code < 1023 for code in codes)
    assert codes == sorted(codes) and len(set(codes)) == len(codes)
    assert abs(codes[2] - 511.5) < 2


# DNL RESOLVED TO 1/64 LSB (review case D3)

def wide_code_transfer(level, wide=500, width=1.87):
    """An ideal 10-bit transfer in LSB of input, code c from c to c+1, except that code `wide` is
    `width` LSB wide and its two neighbours are each narrowed by half the excess, so that the
    average width stays one LSB."""
    half = (width - 1.0) / 2
    if wide - 1 <= level < wide - half:
        return wide - 1
    if wide - half <= level < wide + 1 + half:
        return wide
    if wide + 1 + half <= level < wide + 2:
        return wide + 1
    return min(1023, max(0, math.floor(level)))


def ramp_passes(transfer, phase):
    """The bench's ramp: DENSITY_PASSES passes at DENSITY_PER_LSB samples an LSB, 2 % past both ends,
    each pass shifted half a step; `phase` moves the whole ramp by a part of a step."""
    step = 1.0 / model.DENSITY_PER_LSB
    start = -0.02 * 1024 + phase * step
    count = math.ceil(1.04 * 1024 / step)
    histograms = []
    for p in range(model.DENSITY_PASSES):
        counts = [0] * 1024
        for k in range(count):
            counts[transfer(start + k * step + p * step / model.DENSITY_PASSES)] += 1
        histograms.append(counts)
    return histograms


@pytest.mark.parametrize("phase", [k / 8 for k in range(8)])
def test_a_code_187_lsb_wide_reads_087_at_every_ramp_phase(phase):
    dnl, _, _, apart = model.density_figures(ramp_passes(wide_code_transfer, phase))
    assert dnl[500 - 1] == pytest.approx(0.87, abs=0.03)
    assert model.worst(dnl) == pytest.approx(0.87, abs=0.03)
    assert apart <= 0.03


def test_the_passes_agree_on_an_ideal_transfer():
    dnl, _, _, apart = model.density_figures(ramp_passes(lambda level: min(1023, max(0, math.floor(level))), 0.3))
    assert abs(model.worst(dnl)) < 0.02
    assert apart <= 0.02


def test_a_pass_that_differs_is_seen():
    passes = ramp_passes(wide_code_transfer, 0.0)
    other = ramp_passes(lambda level: min(1023, max(0, math.floor(level))), 0.0)
    _, _, _, apart = model.density_figures([passes[0], other[1]])
    assert apart == pytest.approx(0.87, abs=0.03)


def test_density_needs_two_passes():
    with pytest.raises(BenchError):
        model.density_figures([[1] * 1024])


def test_density_records_are_read_by_pass():
    histograms = model.parse_density("CODE 3 500 0\nDENSITY 0 0 7\nDENSITY 1 0 5\nDENSITY 1 1023 2\n", 2)
    assert histograms[0][0] == 7 and histograms[1][0] == 5 and histograms[1][1023] == 2
    assert sum(histograms[0]) == 7


@pytest.mark.parametrize("record", ["DENSITY 2 0 7", "DENSITY 0 1024 1", "DENSITY 0 5", "DENSITY 0 5 x",
                                    "DENSITY 0 5 0"])
def test_a_garbled_density_record_fails(record):
    with pytest.raises(BenchError):
        model.parse_density(record + "\n", 2)


def test_a_code_given_twice_in_a_pass_fails():
    with pytest.raises(BenchError, match="twice"):
        model.parse_density("DENSITY 0 5 3\nDENSITY 0 5 3\n", 2)


def test_stage2_deck_solves_each_bit_alone():
    deck = model.stage2_deck("header.spice", "cells.spice", 1.8)
    for side in "pn":
        for bit in range(1, 7):
            assert f"iw{side}{bit} 0 xcdac2.b{bit}{side} dc 0 ac 0" in deck
            assert f"alter @iw{side}{bit}[acmag] = 1" in deck
    assert "let w2n_3 = -real((v(t2p) - v(t2n))/v(xcdac2.b3n))" in deck
    assert "let w2p_3 = real((v(t2p) - v(t2n))/v(xcdac2.b3p))" in deck
    # the references carry no small signal
    assert "vrefp_src vrefp 0 1.35\n" in deck and "acmag" not in deck.split("alter @iw")[0]


def test_a_non_positive_cdac2_bit_fails():
    measures = list(deck_measures())
    measures[4] = dict(measures[4], w2n_4=-0.01)
    with pytest.raises(BenchError, match="w2n_4"):
        model.parameters_from_measures(*measures, 27.0, 1001)


def test_true_weight_takes_the_average_code():
    # a bit twice its weight: the average code grows by one unit in 126 on both sides
    p = ideal_parameters()
    other = dict(p, w2p_6=2 * p["w2p_6"])
    assert model.true_weight(other) == pytest.approx(model.true_weight(p) * 126 / (126 + 32))


# A FIXTURE OF UNEQUAL VALUES (review case D6)
# Every block gives a value of its own, so that a parameter taken from the wrong measure, or scaled
# by a slip, reads a value that no other mapping gives.

def unequal_measures():
    cdac1, _, _, _, stage2, noise_amp = deck_measures()
    cdac1 = dict(cdac1)
    cdac1.update({f"w1{side}_{bit}": (0.0296 if side == "p" else 0.0301) * 2 ** bit * (1 + 0.003 * bit)
                  for side in "pn" for bit in range(5)})
    stage1 = stage1_measures(scales=(0.985, 0.993, 0.998), held=(0.0, 0.4, 0.8))
    cmp1 = {"offset_v": -1.3e-3, "noise_v": 3.1e-4, "tint": 2.2e-10}
    cmp2 = {"offset_v": 0.7e-3, "noise_v": 2.3e-4, "tint": 2.9e-10}
    return cdac1, stage1, cmp1, cmp2, stage2, noise_amp


def test_each_comparator_keeps_its_own_parameters():
    p = model.parameters_from_measures(*unequal_measures(), 27.0, 1001)
    assert p["cmp1_offset_v"] == pytest.approx(-1.3e-3)
    assert p["cmp1_noise_v"] == pytest.approx(3.1e-4)
    assert p["cmp2_offset_v"] == pytest.approx(0.7e-3)
    assert p["cmp2_noise_v"] == pytest.approx(2.3e-4)


def test_alpha_takes_the_scale_at_the_largest_held_input():
    cdac1, stage1, *_ = unequal_measures()
    p = model.parameters_from_measures(*unequal_measures(), 27.0, 1001)
    switched = sum(cdac1[f"w1{side}_{bit}"] for side in "pn" for bit in range(5)) / 2
    assert p["alpha"] == pytest.approx(switched * 32 / 31 * 0.998, rel=1e-9)
    assert p["stage1_scale_0"] == pytest.approx(0.985)
    assert p["stage1_held_1"] == pytest.approx(0.4)


def test_the_dither_quarter_is_a_quarter_code():
    p = model.parameters_from_measures(*unequal_measures(), 27.0, 1001)
    code = 0.45 * sum(p[f"w2{side}_{bit}"] for side in "pn" for bit in range(1, 7)) / 63
    assert p["dither_quarter_v"] == pytest.approx(code / 4, rel=1e-9)
    # each stage-2 bit keeps the value of its own run
    _, _, _, _, stage2, _ = unequal_measures()
    assert all(p[f"w2{side}_{bit}"] == stage2[f"w2{side}_{bit}"] for side in "pn" for bit in range(1, 7))


