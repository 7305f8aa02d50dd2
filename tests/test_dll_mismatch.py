import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dll  # noqa: E402
import dll_mismatch  # noqa: E402
from dll import BenchError  # noqa: E402


def setup(tmp_path):
    return SimpleNamespace(work=tmp_path, vdd=0.7, corner="tt", header=tmp_path / "h.sp", netlist=tmp_path / "n.sp")


def fake_line(monkeypatch, delay_of):
    levels = []

    def nominal_run(setup, ports, body, vctl, vfloor, max_step_ps, attempt):
        levels.append(vctl)
        return delay_of(vctl), 0.0

    monkeypatch.setattr(dll_mismatch, "nominal_run", nominal_run)
    return levels


def test_held_level_finds_a_quarter_period(tmp_path, monkeypatch):
    # a line that slows as vctl falls, 8.5 ns/V at 1 ns and steeper below
    levels = fake_line(monkeypatch, lambda v: 1000 + 8.5e3 * (0.311 - v) + 40e3 * (0.311 - v) ** 2)
    level, delay, _ = dll_mismatch.held_level(setup(tmp_path), [], [], 0.27, 10)
    assert level == pytest.approx(0.311, abs=1e-4) and abs(delay - 1000) <= 1
    assert 2 <= len(levels) <= 5


def test_held_level_stays_inside_the_supply(tmp_path, monkeypatch):
    levels = fake_line(monkeypatch, lambda v: 1000 + 2e3 * (0.65 - v))
    level, _, _ = dll_mismatch.held_level(setup(tmp_path), [], [], 0.27, 10)
    assert level == pytest.approx(0.65, abs=1e-3) and max(levels) <= 0.7


def test_held_level_fails_when_the_delay_does_not_move(tmp_path, monkeypatch):
    fake_line(monkeypatch, lambda v: 400.0)
    with pytest.raises(BenchError, match="came back to vctl = 240.00 mV, where the line delays 400.0 ps"):
        dll_mismatch.held_level(setup(tmp_path), [], [], 0.27, 10)


def test_held_level_fails_out_of_reach(tmp_path, monkeypatch):
    # a line that never reaches 1 ns: the search ends at the rail
    fake_line(monkeypatch, lambda v: 500 + 100 * (0.7 - v))
    with pytest.raises(BenchError, match="came back to vctl = 35.00 mV"):
        dll_mismatch.held_level(setup(tmp_path), [], [], 0.27, 10)


@pytest.mark.parametrize("report, message", [
    ("v(vfloor) = 2.694e-01\ndll_run_complete\n", None),
    ("v(vfloor) = 2.694e-01\n", "printed 1 values"),
    ("dll_run_complete\n", "printed 0 values"),
    ("v(vfloor) = nan(0)x\ndll_run_complete\n", "not a number"),
    ("v(vfloor) = 7.5e-01\ndll_run_complete\n", "outside the supply"),
])
def test_floor_level_reads_one_value_inside_the_supply(tmp_path, monkeypatch, report, message):
    monkeypatch.setattr(dll, "simulate", lambda folder, name, text: report)
    if message is None:
        assert dll_mismatch.floor_level(setup(tmp_path)) == pytest.approx(0.2694)
    else:
        with pytest.raises(BenchError, match=message):
            dll_mismatch.floor_level(setup(tmp_path))


@pytest.mark.parametrize("bench", ["dll", "dll_mismatch"])
@pytest.mark.parametrize("arguments, message", [
    (["--max-step-ps", "-1"], "the maximum step must be positive, got -1.0"),
    (["--max-step-ps", "nan"], "the maximum step must be positive, got nan"),
    ([], "SIGNOFF_DIR is not set"),
])
def test_bench_stops_with_a_clear_error(bench, arguments, message):
    root = Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(root / "benches" / f"{bench}.py")] + arguments, cwd=root,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1 and f"{bench}: {message}" in result.stderr
