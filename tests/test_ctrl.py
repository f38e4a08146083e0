import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl  # noqa: E402


def test_parse_reset_known_answer():
    assert ctrl.parse_reset("SAMPLES 384\nUNKNOWN 0\n") == 0
    assert ctrl.parse_reset("SAMPLES 384\nUNKNOWN 17\n") == 17


@pytest.mark.parametrize("broken", ["SAMPLES 384\n", "UNKNOWN 0\n", "SAMPLES 0\nUNKNOWN 0\n",
                                    "SAMPLES 384\nUNKNOWN x\n", ""])
def test_parse_reset_fails_on_missing_or_garbled_counts(broken):
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse_reset(broken)


RUN = """PD 250.000 0
SAMPLE 1222.925 11 0.100000
SAMPLE 1322.925 12 0.200000
WEIGHT 1501.050 64.0000 0
CODE 1341.675 569 0
CODE 1441.675 626 0
END 1600.000
"""


def test_parse_run_and_matching_codes_to_their_samples():
    samples, codes, weights, pd_edges, unknown = ctrl.parse_run(RUN)
    assert samples[12] == (1322.925, 0.2)
    assert weights == [(1501.05, 64.0, 0)]
    assert pd_edges == [(250.0, 0)]
    assert unknown == []
    assert ctrl.code_levels(samples, codes) == [(0.1, 569, 0), (0.2, 626, 0)]


@pytest.mark.parametrize("broken", [RUN.replace("END 1600.000\n", ""), RUN.replace("CODE 1441.675 626 0", "CODE 1441.675 x 0"),
                                    RUN.replace("WEIGHT 1501.050 64.0000 0", "WEIGHT 1501.050 64.0000")])
def test_parse_run_fails_on_garbled_or_short_runs(broken):
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse_run(broken)


def test_code_without_its_sample_fails():
    samples, codes, *_ = ctrl.parse_run(RUN.replace("SAMPLE 1322.925 12", "SAMPLE 1327.925 12"))
    with pytest.raises(ctrl.CtrlError):
        ctrl.code_levels(samples, codes)


def test_ideal_transfer_and_parameters_scale_with_gain():
    assert ctrl.ideal_code(0.0) == pytest.approx(512)
    assert ctrl.ideal_code(-0.9) == pytest.approx(0)
    low, high = ctrl.model_parameters(0.5), ctrl.model_parameters(1.0)
    assert "amp_g1 4.0" in low and "amp_g1 8.0" in high
    assert "w1p_4 0.5" in high and "w2p_6 0.25" in high


def ramp_run(codes, weight=64.0, calerr=0):
    first = ctrl.release_sample(ctrl.RELEASE_NS) + ctrl.SETTLE_PERIODS
    lines = []
    for index, code in enumerate(codes):
        sample = 100.0 * (first + index) + 22.925
        lines.append(f"SAMPLE {sample:.3f} {first + index} {0.0004 * index:.6f}")
        lines.append(f"CODE {sample + ctrl.CODE_AFTER_SAMPLE_NS:.3f} {code} {calerr}")
    lines += [f"WEIGHT 1501.050 {weight:.4f} {calerr}", "END 9999.000"]
    return ctrl.parse_run("\n".join(lines))


def test_check_case_counts_a_missing_code_and_a_step_back():
    case = {"name": "gain", "gain": 0.9, "ramp": [0.0, 0.002, 6]}
    assert ctrl.check_case(case, *ramp_run([512, 512, 513, 514, 514, 515], weight=57.6)) == []
    missing = ctrl.check_case(case, *ramp_run([512, 512, 514, 514, 515, 515], weight=57.6))
    assert any("missing codes [513]" in failure for failure in missing)
    back = ctrl.check_case(case, *ramp_run([512, 513, 512, 514, 515, 515], weight=57.6))
    assert any("not monotonic" in failure for failure in back)


def test_check_case_weight_and_clamp():
    case = {"name": "gain", "gain": 1.1, "ramp": [0.0, 0.002, 6]}
    assert any("weight" in failure for failure in ctrl.check_case(case, *ramp_run([512] * 6, weight=64.0)))
    clamp = {"name": "clamp", "gain": 1.48, "ramp": [0.0, 0.002, 6], "clamp": 88.0}
    assert ctrl.check_case(clamp, *ramp_run([512] * 6, weight=88.0, calerr=1)) == []
    assert ctrl.check_case(clamp, *ramp_run([512] * 6, weight=44.0, calerr=1)) != []


def test_parameters_cover_every_name_the_model_reads():
    source = (Path(__file__).resolve().parent.parent / "model" / "bampipe_model.sv").read_text()
    names = [line.split()[0] for line in ctrl.model_parameters(1.0).splitlines()]
    for literal in re.findall(r'parameter_value\("(\w+)"\)', source):
        assert literal in names
    prefixes = re.findall(r'parameter_value\(\$sformatf\("(\w+?)%0d"', source)
    assert prefixes
    for prefix in prefixes:
        assert any(name.startswith(prefix) for name in names), prefix
