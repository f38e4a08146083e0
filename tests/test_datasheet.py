import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as table  # noqa: E402
import plots  # noqa: E402
import chain  # noqa: E402  (on the path that plots sets)

sys.path.insert(0, str(CASES))
import ideal_converter  # noqa: E402


# CODE DENSITY

def flat_counts(count=100):
    return np.full(plots.CODES, float(count))


def test_cases_are_the_generator_output():
    counts = plots.read_density(CASES / "ideal_density.txt")
    codes = plots.read_codes(CASES / "ideal_sine_codes.txt", expected=4096)
    assert list(counts) == list(ideal_converter.ramp_density())
    assert list(codes) == list(ideal_converter.sine_codes())


def test_ideal_density_is_flat():
    result = plots.density_linearity(plots.read_density(CASES / "ideal_density.txt"))
    assert np.max(np.abs(result["dnl"])) < 1e-9
    assert np.max(np.abs(result["inl"])) < 1e-9
    assert result["codes"][0] == 1 and result["codes"][-1] == plots.CODES - 2


def test_missing_and_double_code():
    counts = flat_counts()
    counts[300] = 0
    counts[600] = 200
    result = plots.density_linearity(counts)
    dnl = dict(zip(result["codes"], result["dnl"]))
    inl = dict(zip(result["inl_codes"], result["inl"]))
    assert dnl[300] == pytest.approx(-1)
    assert dnl[600] == pytest.approx(1)
    assert dnl[299] == pytest.approx(0) and dnl[601] == pytest.approx(0)
    assert inl[300] == pytest.approx(0)
    assert inl[301] == pytest.approx(-1) and inl[600] == pytest.approx(-1)
    assert inl[601] == pytest.approx(0)


def test_wide_code_reads_its_width():
    counts = flat_counts()
    counts[500] = 250
    counts[501] = 100 - 150 / 2
    counts[502] = 100 - 150 / 2
    result = plots.density_linearity(counts)
    dnl = dict(zip(result["codes"], result["dnl"]))
    assert dnl[500] == pytest.approx(1.5)
    assert dnl[501] == pytest.approx(-0.75)


def test_worst_keeps_sign_in_either_order():
    assert plots.worst([0.1, -0.6, 0.5]) == -0.6
    assert plots.worst([0.1, 0.6, -0.5]) == 0.6


def sine_histogram(amplitude_lsb):
    """Exact share of a sine's time spent in each code of an ideal converter."""
    edges = np.arange(1, plots.CODES) - plots.CODES / 2
    phase = np.arcsin(np.clip(edges / amplitude_lsb, -1, 1))
    shares = np.diff(np.concatenate(([-math.pi / 2], phase, [math.pi / 2])))
    return shares / math.pi * 1e6


def test_sine_density_of_ideal_converter():
    counts = sine_histogram(530)
    assert np.max(np.abs(plots.density_linearity(counts, "sine")["dnl"])) < 1e-6
    assert np.max(np.abs(plots.density_linearity(counts, "ramp")["dnl"])) > 0.5


def test_sine_density_inside_full_scale_uses_hit_codes_only():
    result = plots.density_linearity(sine_histogram(400), "sine")
    assert result["codes"][0] > 100 and result["codes"][-1] < 924
    assert np.max(np.abs(result["dnl"])) < 1e-6


def test_too_few_codes_fail():
    counts = np.zeros(plots.CODES)
    counts[[10, 11, 12]] = 5
    with pytest.raises(plots.PlotError):
        plots.density_linearity(counts)


# SPECTRUM

def tones(samples=4096, signal_bin=2039, amplitude=400.0, spurs=()):
    phase = 2 * math.pi * np.arange(samples) / samples
    wave = 512 + amplitude * np.sin(signal_bin * phase + 0.2)
    for spur_bin, spur_dbc in spurs:
        wave += amplitude * 10 ** (spur_dbc / 20) * np.sin(spur_bin * phase + 0.7)
    return wave


def test_sndr_and_sfdr_of_known_spur():
    result = plots.spectrum(tones(spurs=[(1000, -50)]))
    assert result["signal_bin"] == 2039
    assert result["sndr_db"] == pytest.approx(50, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(50, abs=0.01)
    assert result["enob"] == pytest.approx((50 - 1.76) / 6.02, abs=0.01)


def test_two_spurs_add_in_power():
    result = plots.spectrum(tones(spurs=[(1000, -60), (1500, -60)]))
    assert result["sndr_db"] == pytest.approx(60 - 10 * math.log10(2), abs=0.01)
    assert result["sfdr_db"] == pytest.approx(60, abs=0.01)


def test_spur_at_nyquist_counts_once():
    samples = 32
    wave = tones(samples, 15, spurs=[])
    wave += 400 * 10 ** (-50 / 20) / math.sqrt(2) * np.cos(math.pi * np.arange(samples))
    assert plots.spectrum(wave)["sndr_db"] == pytest.approx(50, abs=0.01)


def test_full_scale_tone_reads_zero_dbfs():
    assert plots.spectrum(tones(amplitude=512.0))["signal_dbfs"] == pytest.approx(0, abs=0.01)
    assert plots.spectrum(tones(amplitude=256.0))["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_ideal_ten_bit_sine():
    result = plots.spectrum(plots.read_codes(CASES / "ideal_sine_codes.txt", expected=4096))
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert result["enob"] == pytest.approx(9.83, abs=0.05)


def test_non_coherent_record_fails():
    phase = 2 * math.pi * np.arange(4096) / 4096
    with pytest.raises(plots.PlotError, match="coherent"):
        plots.spectrum(512 + 400 * np.sin(2039.5 * phase))


# INPUT FILES

def test_density_file_garbled_line_fails(tmp_path):
    lines = [f"{code} 100" for code in range(plots.CODES)]
    lines[17] = "17 1OO"
    path = tmp_path / "density.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(plots.PlotError, match=":18:"):
        plots.read_density(path)


def test_density_file_missing_code_fails(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("".join(f"{code} 100\n" for code in range(plots.CODES) if code != 512))
    with pytest.raises(plots.PlotError, match="first 512"):
        plots.read_density(path)


def test_density_file_repeated_code_fails(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("".join(f"{code} 100\n" for code in range(plots.CODES)) + "3 1\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_density(path)


def test_codes_file_short_or_garbled_fails(tmp_path):
    path = tmp_path / "sine_codes.txt"
    path.write_text("512\n" * 4095)
    with pytest.raises(plots.PlotError, match="4096 expected"):
        plots.read_codes(path, expected=4096)
    path.write_text("512\n" * 4095 + "5l2\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_codes(path, expected=4096)
    path.write_text("512\n" * 4095 + "1024\n")
    with pytest.raises(plots.PlotError, match="out of range"):
        plots.read_codes(path, expected=4096)


# RESULTS TABLE

LIMITS = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 105
[[spec]]
name = "frame"
figure = "chain.ramp_inl_lsb"
max = 2
unit = "LSB"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 55
unit = "dB"
[[spec]]
name = "cmp1_offset"
figure = "cmpofs.offset_mv"
min = -8
max = 8
unit = "mV"
samples = 30
statistic = "3sigma"
"""

OWN = """include = "signoff/bampipe.limits.toml"
[[bench]]
name = "chain"
command = "python3 benches/chain.py"
[[spec]]
name = "amplify_time"
figure = "resamp.tamp_ns"
max = 10
unit = "ns"
"""

DRAWN = """kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[spec]]
name = "{name}_row"
figure = "{name}.figure"
max = 1
"""

VALUES = """row,where,value,unit,netlist
frame,tt,0.714,LSB,schematic
frame,slow,2.5,LSB,schematic
frame,fast,1.714,LSB,schematic
cmp1_offset,"tt, 3sigma of 30 samples",7.66,mV,schematic
cmp1_offset,"tt, 3sigma of 30 samples",-6.90,mV,schematic
amplify_time,tt,6.5,ns,schematic
sndr,tt sample 1,56.1,dB,schematic
sndr,tt sample 2,55.2,dB,schematic
sndr,slow sample 1,57.0,dB,schematic
"""

REPORT_ITEMS = [
    {"name": "frame", "status": "fail", "text": "2.5 LSB (at most 2) at slow"},
    {"name": "sndr", "status": "fail", "text": "there is no [[bench]] named model yet",
     "pending": "no bench yet"},
    {"name": "cmp1_offset", "status": "pass", "text": "7.66 mV"},
    {"name": "amplify_time", "status": "pass", "text": "6.5 ns"},
]


def make_run(root, values=VALUES):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/bampipe.limits.toml").write_text(LIMITS)
    (root / "signoff/bampipe.toml").write_text(OWN)
    (root / "signoff/pending").write_text("bampipe:spec:sndr  no bench yet\nci_time  slow\n")
    for name in ("cmp2", "resamp"):
        (root / f"signoff/{name}.toml").write_text(DRAWN.format(name=name))
    for name, text, items in (("bampipe", values, REPORT_ITEMS),
                              ("cmp2", "row,where,value,unit,netlist\ncmp2_row,tt,0.5,,layout\n",
                               [{"name": "cmp2_row", "status": "pass", "text": ""}]),
                              ("resamp", "row,where,value,unit,netlist\nresamp_row,tt,0.7,,layout\n",
                               [{"name": "resamp_row", "status": "pass", "text": ""}])):
        folder = root / "build/signoff" / name
        (folder / "spec").mkdir(parents=True)
        (folder / "spec/values.csv").write_text(text)
        report = {"verdict": "OPEN", "figures": {f"{name}.area_um2": 100.0},
                  "checks": {"spec": {"items": items, "notes": []},
                             "drc": {"items": [{"status": "pass", "text": "no violation"}]}}}
        (folder / "report.json").write_text(json.dumps(report))
    chain = root / "build/signoff/bampipe/spec/chain/tt"
    chain.mkdir(parents=True)
    (chain / "cells.spice").write_text("* The cells of bench chain\n* cmp2, extracted by Magic\n"
                                       ".subckt cmp2 a b\n.ends\n* cdac1\n.subckt cdac1 a\n.ends\n"
                                       "* sky130_fd_sc_hd__buf_2\n")
    return root


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row ") and not line.startswith("| cell "):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


def test_table_values_limits_and_sources(tmp_path):
    rows = table_rows(table.table(make_run(tmp_path), "abc1234", "bash .ci/run"))
    frame = rows["frame"]
    assert frame[2] == "<= 2 LSB"
    assert frame[3:6] == ["0.714", "2.5", "1.714"]
    assert frame[6] == "schematic, cmp2 extracted"
    assert frame[8] == "missed"
    offset = rows["cmp1_offset"]
    assert offset[3] == "-6.9 to 7.66"
    assert offset[4:6] == ["n/a", "n/a"]
    assert offset[8] == "met"
    assert rows["cmp2_row (cmp2 drawn)"][6] == "extracted"


def test_samples_give_a_band_per_corner(tmp_path):
    make_run(tmp_path)
    model = tmp_path / "build/signoff/bampipe/spec/model/tt_sample_1"
    model.mkdir(parents=True)
    (model / "cells.spice").write_text("* resamp, extracted by Magic\n* cdac1\n")
    sndr = table_rows(table.table(tmp_path, "abc1234", "x"))["sndr"]
    assert sndr[3:6] == ["55.2 to 56.1", "57", "no value"]
    assert sndr[6] == "model, parameters from schematic, resamp extracted"


def test_missing_row_is_shown_missing(tmp_path):
    make_run(tmp_path, "".join(line for line in VALUES.splitlines(True) if not line.startswith("sndr")))
    text = table.table(tmp_path, "abc1234", "bash .ci/run")
    sndr = table_rows(text)["sndr"]
    assert sndr[3:6] == ["no value", "no value", "no value"]
    assert sndr[6] == "model"
    assert sndr[8] == "open, not measured"
    assert "- sndr: no bench yet" in text
    assert "- ci_time: slow" in text


def test_row_with_no_result_is_never_met(tmp_path):
    make_run(tmp_path)
    report_path = tmp_path / "build/signoff/bampipe/report.json"
    report = json.loads(report_path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "amplify_time"]
    report_path.write_text(json.dumps(report))
    amplify = table_rows(table.table(tmp_path, "abc1234", "x"))["amplify_time (own)"]
    assert amplify[8] == "no result in the run"
    assert amplify[6] == "not run"


@pytest.mark.parametrize("line", ["frame,tt,0.7x,LSB,schematic", "frame,tt,0.7,LSB",
                                  "frame,typical,0.7,LSB,schematic", "framed,tt,0.7,LSB,schematic",
                                  "frame,tt,nan,LSB,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    make_run(tmp_path, VALUES + line + "\n")
    with pytest.raises(table.TableError):
        table.table(tmp_path, "abc1234", "x")


def test_missing_values_or_report_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "build/signoff/cmp2/spec/values.csv").unlink()
    with pytest.raises(table.TableError):
        table.table(tmp_path, "abc1234", "x")
    make_run(tmp_path / "second")
    (tmp_path / "second/build/signoff/resamp/report.json").write_text("{}")
    with pytest.raises(table.TableError):
        table.table(tmp_path / "second", "abc1234", "x")


def test_insert_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n")
    table.insert(document, f"{table.BEGIN}\nnew\n{table.END}")
    assert document.read_text() == f"head\n{table.BEGIN}\nnew\n{table.END}\ntail\n"
    document.write_text("no markers\n")
    with pytest.raises(table.TableError):
        table.insert(document, "x")


# TRANSISTOR SINE LOGS

def code_log(codes, first_period=14):
    lines = ["Circuit: bampipe sine"]
    for index, code in enumerate(codes):
        time = chain.FIRST_C0_NS + chain.CODE_AFTER_C0_NS + (first_period + index + 1) * chain.PERIOD_NS
        lines.append(f"CODE {time:.3f} {code} 0")
    return "\n".join(lines) + "\n"


def test_sine_halves_join_in_order(tmp_path):
    (tmp_path / "sine_first.log").write_text(code_log(range(100, 116)))
    (tmp_path / "sine_second.log").write_text(code_log(range(200, 216)))
    codes = plots.transistor_sine_codes(tmp_path)
    assert list(codes) == list(range(100, 116)) + list(range(200, 216))


def test_sine_half_with_missing_code_fails(tmp_path):
    (tmp_path / "sine_first.log").write_text(code_log(range(100, 116)))
    (tmp_path / "sine_second.log").write_text(code_log(range(200, 215)))
    with pytest.raises(plots.PlotError, match="sine_second"):
        plots.transistor_sine_codes(tmp_path)
