import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice  # noqa: E402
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


def test_singular_matrix_warnings_within_a_rescue_pass():
    rescued = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xload4.nn#t\n\n"
               "Warning: singular matrix:  check nodes n.xload4.np#di and vbench#branch\n\n"
               "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
               "Warning: singular matrix:  check nodes n.xline_div.np1#t and vpair#branch\n\n"
               "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
               "Warning: singular matrix:  check node n.xload3.np#t\n\nNote: Source stepping completed\n")
    assert "failed" not in judged(rescued)


def test_source_stepping_that_does_not_complete_still_fails():
    stranded = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                "Note: Starting source stepping\nWarning: singular matrix:  check node n.xload3.np#t\n\n"
                "Warning: source stepping failed\nNote: Transient op started\n")
    assert judged(stranded).count("failed") == 3


def test_garbled_rescue_fails():
    for garbled in ("Warning: Dynamic gmin stepping failed\nWarning: singular matrix\nNote: Source stepping completed\n",
                    "Warning: Dynamic gmin stepping failed\nsingular matrix:  check node a\nNote: Source stepping completed\n",
                    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping compl\n"):
        assert "failed" in judged(garbled)


class Runs:
    # fake ngspice: each try writes its log and then fails or completes
    def __init__(self, folder, logs):
        self.folder, self.logs, self.texts = folder, list(logs), []

    def __call__(self, folder, name, text):
        self.texts.append(text)
        log = self.logs.pop(0)
        (self.folder / f"{name}.log").write_text(log)
        if "too small" in log or "Error" in log:
            raise SimulationError(f"ngspice reported an error on {name}.sp")
        return log


STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.44e-08, timestep = 1.25e-20: trouble with n.xinv.np\n"


def test_a_stalled_run_is_run_again_at_the_next_step(tmp_path, monkeypatch):
    runs = Runs(tmp_path, [STALL, "done\nrun_complete\n"])
    monkeypatch.setattr(spice, "simulate", runs)
    report, tried = spice.simulate_stepped(tmp_path, "deck", lambda step: f"step {step}", (10, 5, 2.5), "run_complete")
    assert runs.texts == ["step 10", "step 5"] and tried == [10, 5] and "run_complete" in report


def test_next_step_from_the_log(tmp_path, monkeypatch):
    runs = Runs(tmp_path, [STALL, "run_complete\n"])
    monkeypatch.setattr(spice, "simulate", runs)
    _, tried = spice.simulate_stepped(tmp_path, "deck", str, ("1p", "0.7p"), "run_complete",
                                      lambda step, log: "uic" if "trouble" in log else "0.7p")
    assert tried == ["1p", "uic"]


def test_a_run_that_stalls_on_its_last_step_fails(tmp_path, monkeypatch):
    runs = Runs(tmp_path, [STALL, STALL, "run_complete\n"])
    monkeypatch.setattr(spice, "simulate", runs)
    with pytest.raises(SimulationError, match="deck.sp"):
        spice.simulate_stepped(tmp_path, "deck", str, (10, 5), "run_complete")
    assert runs.texts == ["10", "5"]


def test_any_other_failure_is_not_run_again(tmp_path, monkeypatch):
    runs = Runs(tmp_path, ["Error: no such vector v(x)\n", "run_complete\n"])
    monkeypatch.setattr(spice, "simulate", runs)
    with pytest.raises(SimulationError):
        spice.simulate_stepped(tmp_path, "deck", str, (10, 5), "run_complete")
    assert runs.texts == ["10"]


def test_a_log_without_the_end_of_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "simulate", Runs(tmp_path, ["Note: Starting source stepping\n"]))
    with pytest.raises(SimulationError, match="before the end"):
        spice.simulate_stepped(tmp_path, "deck", str, (10, 5), "run_complete")
