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
