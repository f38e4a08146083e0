import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_power  # noqa: E402

LOG = """CLKEDGE clk_bit 1.250
CLKEDGE clk_samp 98.125
LOGICIN 0.100 0 1 00000 0000000
LOGICIN 40.200 1 1 00000 0000000
CODE 1541.875 649 0
LOGICIN 250.000 1 0 00000 0000000
LOGICIN 233.125 1 0 01111 0000000
"""


def test_parse_inputs_known_answer():
    edges, inputs = logic_power.parse_inputs(LOG.replace("LOGICIN 233.125 1 0 01111 0000000\n", ""))
    assert edges == {"clk_bit": 1.25, "clk_samp": 98.125}
    assert inputs[1] == (40.2, "1", "1", "00000", "0000000")
    assert len(inputs) == 3


@pytest.mark.parametrize("broken", [
    LOG,                                                     # out of time order
    LOG.replace("CLKEDGE clk_samp 98.125\n", ""),
    LOG.replace("LOGICIN 40.200 1 1 00000 0000000", "LOGICIN 40.200 1 1 0000 0000000"),
    LOG.replace("LOGICIN 40.200 1 1 00000 0000000", "LOGICIN 40.200 1 1 00000"),
    "CLKEDGE clk_bit 1.250\nCLKEDGE clk_samp 98.125\n",
])
def test_parse_inputs_fails_on_bad_logs(broken):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_inputs(broken)


def test_replay_bench_steps_between_records_and_window():
    edges, inputs = logic_power.parse_inputs(LOG.replace("LOGICIN 233.125 1 0 01111 0000000\n", ""))
    text = logic_power.replay_bench(edges, inputs, 100.0, 300.0, "w.vcd")
    assert "#0.100 rst_n = 1'b0; pd = 1'b1;" in text
    assert "#40.100 rst_n = 1'b1;" in text
    assert "#209.800 rst_n = 1'b1; pd = 1'b0;" in text
    assert "initial begin #1.250;" in text and "initial begin #98.125;" in text
    assert "#100.000; $dumpfile(\"w.vcd\"); $dumpvars(0, dut); #200.000; $finish;" in text


POWER = """Annotated 1234 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential         1.000000000e-04 2.000000000e-05 1.000000000e-09 1.200010000e-04  60.0%
----------------------------------------------------------------
Total              1.500000000e-04 5.000000000e-05 2.000000000e-09 2.000020000e-04 100.0%
"""


def test_parse_power_known_answer_in_microwatts():
    assert logic_power.parse_power(POWER) == pytest.approx(200.002)


@pytest.mark.parametrize("broken", [
    POWER.replace("Total ", "Totals "),
    POWER.replace("2.000020000e-04", "4.000040000e-04"),       # a total twice its parts
    POWER.replace("2.000020000e-04", "-2.000020000e-04"),
    POWER.replace("Annotated 1234", "Annotated 0"),
    POWER.replace("5.000000000e-05", "n/a"),
    "Error: no VCD\n" + POWER,
])
def test_parse_power_fails_on_garbled_reports(broken):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(broken)


def test_logic_power_unknown_corner_fails(tmp_path):
    with pytest.raises(logic_power.PowerError):
        logic_power.logic_power(LOG, {"run": (0.0, 10.0)}, tmp_path, "typical")


def test_log_end_takes_the_last_timed_record():
    assert logic_power.log_end(LOG + "XBITS 3700.000 0\n") == pytest.approx(3700.0)
    assert logic_power.log_end(LOG) == pytest.approx(250.0)
    with pytest.raises(logic_power.PowerError):
        logic_power.log_end("CODE 1.0 2 0\n")
