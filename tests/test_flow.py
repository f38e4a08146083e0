import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

STA_TEXT = """Found 0 unannotated drivers.
SETUP 0.412
HOLD 0.087
Startpoint: ...
CLKBIT_LOAD clk_bit sky130_fd_sc_hd__clkbuf_4
CLKBIT_LOAD _1802_/A sky130_fd_sc_hd__and2_1
CLKBIT_DONE
"""


def test_parse_sta_known_answer():
    setup, hold, loads = flow.parse_sta(STA_TEXT)
    assert setup == pytest.approx(0.412)
    assert hold == pytest.approx(0.087)
    assert loads == [("clk_bit", "sky130_fd_sc_hd__clkbuf_4"), ("_1802_/A", "sky130_fd_sc_hd__and2_1")]


def test_parse_sta_keeps_a_negative_sign():
    setup, hold, _ = flow.parse_sta(STA_TEXT.replace("SETUP 0.412", "SETUP -0.412"))
    assert setup == pytest.approx(-0.412)
    assert hold > 0


@pytest.mark.parametrize("broken", [
    STA_TEXT.replace("SETUP 0.412\n", ""),
    STA_TEXT.replace("HOLD 0.087", "HOLD n/a"),
    STA_TEXT.replace("CLKBIT_DONE\n", ""),
    STA_TEXT.replace("CLKBIT_LOAD _1802_/A sky130_fd_sc_hd__and2_1", "CLKBIT_LOAD _1802_/A"),
    STA_TEXT.replace("Found 0 unannotated", "Found 3 unannotated"),
    "Error: sdc line 3\n" + STA_TEXT,
    "",
])
def test_parse_sta_fails_on_missing_or_garbled_lines(broken):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(broken)


def test_worst_of_two_corners_in_both_orders():
    assert flow.worst([0.3, -0.1]) == pytest.approx(-0.1)
    assert flow.worst([-0.1, 0.3]) == pytest.approx(-0.1)
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_parse_route_counts_and_missing_line():
    assert flow.parse_route("UNROUTED 2\nANTENNA 1\n") == (2, 1)
    with pytest.raises(flow.FlowError):
        flow.parse_route("UNROUTED 0\n")
    with pytest.raises(flow.FlowError):
        flow.parse_route("UNROUTED -1\nANTENNA 0\n")


def test_count_drc_known_report_and_garbled_line():
    report = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer met2
"""
    assert flow.count_drc(report) == 2
    assert flow.count_drc("") == 0
    with pytest.raises(flow.FlowError):
        flow.count_drc(report + "something else\n")


def test_build_paths_missing_build_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.build_paths(tmp_path)
