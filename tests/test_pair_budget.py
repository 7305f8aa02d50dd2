import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pair_budget  # noqa: E402

LOG = """Circuit Equations = 1080
Transient timepoints = 16012
Total iterations = 52818
Total analysis time (seconds) = 98.7
"""


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise before\n" + LOG)
    found = pair_budget.figures(log)
    assert found == {"analysis_s": 98.7, "iterations": 52818, "timepoints": 16012, "equations": 1080}


def test_figures_of_an_aborted_log_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("Total analysis time (seconds) = 98.7\n", "doAnalyses: TRAN:  Timestep too small\n"))
    with pytest.raises(pair_budget.BudgetError, match="analysis_s"):
        pair_budget.figures(log)


def test_pair_device_count():
    counts = pair_budget.device_counts()
    assert counts["jinrel_core"] == 228
    assert counts["quad_pd"] == 90
    assert counts["dll_line"] == 18
