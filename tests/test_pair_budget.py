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
    assert counts["jinrel_core"] == 512
    assert counts["core_without_pair"] == 308
    assert counts["quad_pd"] == 178
    assert counts["pair_steer"] == 26
    assert counts["dll_line"] == 36


DECK = """loop closed, band 5
.include {include}
.tran 2.5p 515.0n 0 2.5p uic
.control
run
wrdata loop.dat v(ref_core)
.endc
.end
"""


def test_rewrite_stops_early_and_renames_the_data(tmp_path):
    include = tmp_path / "header.spice"
    include.write_text("* header\n")
    text = pair_budget.rewrite(DECK.format(include=include), 40.0, "loop_pair.dat", "quadrature pair")
    assert text.splitlines()[0] == "loop closed, band 5, first 40 ns, quadrature pair"
    assert ".tran 2.5p 40n 0 2.5p uic" in text and "wrdata loop_pair.dat v(ref_core)" in text
    assert ".tran 2.5p 515.0n 0 2.5p uic" in pair_budget.rewrite(DECK.format(include=include), None, "a.dat", "x")


def test_rewrite_refuses_a_missing_include_or_analysis(tmp_path):
    with pytest.raises(pair_budget.BudgetError, match="missing"):
        pair_budget.rewrite(DECK.format(include=tmp_path / "gone.spice"), 40.0, "a.dat", "x")
    include = tmp_path / "header.spice"
    include.write_text("* header\n")
    with pytest.raises(pair_budget.BudgetError, match="no .tran"):
        pair_budget.rewrite(DECK.format(include=include).replace(".tran", "* tran"), 40.0, "a.dat", "x")
