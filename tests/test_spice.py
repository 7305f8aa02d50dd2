import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spice import SimulationError, judged, simulate  # noqa: E402

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_clean_run_returns_the_log(tmp_path):
    report = simulate(tmp_path, "divider", DIVIDER)
    assert "v(b) = 7.5" in report
    assert (tmp_path / "divider.sp").read_text() == DIVIDER


def test_unknown_vector_fails(tmp_path):
    with pytest.raises(SimulationError, match="divider"):
        simulate(tmp_path, "divider", DIVIDER.replace("print v(b)", "print v(nowhere)"))


def test_missing_model_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, "divider", DIVIDER.replace("r2 b 0 3k", "q1 b 0 0 nomodel"))


def test_gmin_stepping_rescued_by_source_stepping_passes():
    rescued = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
               "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert "failed" not in judged(rescued)
    stranded = rescued.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n")
    assert judged(stranded).count("failed") == 3
