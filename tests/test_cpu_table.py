import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_table  # noqa: E402

CONFIG = """include = ["signoff/limits.toml", "signoff/parts.toml"]
"""
LIMITS = """kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "gain_row"
figure = "gain.gain_db"
min = 10
"""
PARTS = """[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "no corner bears on it"

[[fault]]
name = "fault_gain"
patch = "tests/gain.patch"
fails = "spec:gain_row"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "parts.toml").write_text(PARTS)
    monkeypatch.setattr(cpu_table, "ROOT", tmp_path)
    return tmp_path


def test_jobs_cover_every_bench_corner_and_fault(project):
    jobs = cpu_table.jobs_of("signoff/top.toml")
    plain = [(job["bench"], job["corner"]) for job in jobs if not job["fault"]]
    assert plain == [("gain", "tt"), ("gain", "ss_hot"), ("logic", None)]
    faults = [(job["fault"], job["bench"], job["corner"]) for job in jobs if job["fault"]]
    assert faults == [("fault_gain", "gain", "tt"), ("fault_gain", "gain", "ss_hot")]


def test_fault_on_a_row_without_a_bench_fails(project):
    (project / "signoff" / "parts.toml").write_text(PARTS.replace('name = "gain"\ndeck', 'name = "other"\ndeck'))
    with pytest.raises(cpu_table.TableError, match="no bench"):
        cpu_table.jobs_of("signoff/top.toml")


def test_unknown_row_and_garbled_config_fail(project):
    (project / "signoff" / "parts.toml").write_text(PARTS.replace("spec:gain_row", "spec:nothing"))
    with pytest.raises(cpu_table.TableError, match="no spec row"):
        cpu_table.jobs_of("signoff/top.toml")
    (project / "signoff" / "parts.toml").write_text("[[bench]\nname = ")
    with pytest.raises(cpu_table.TableError, match="cannot read"):
        cpu_table.jobs_of("signoff/top.toml")
    with pytest.raises(cpu_table.TableError, match="cannot read"):
        cpu_table.jobs_of("signoff/missing.toml")


def test_table_gives_minutes_of_user_and_system_time(tmp_path):
    rows = [{"config": "c", "bench": "b", "corner": None, "fault": "", "user_s": 90.0, "sys_s": 30.0,
             "wall_s": 100.0, "exit": 0}]
    path = tmp_path / "cpu.csv"
    cpu_table.write_table(rows, path)
    with open(path) as handle:
        row = next(csv.DictReader(handle))
    assert row["cpu_min"] == "2.00"
    assert row["corner"] == ""


def test_render_sums_each_line_and_the_whole(tmp_path):
    path = tmp_path / "cpu.csv"
    path.write_text("config,bench,corner,fault,user_s,sys_s,cpu_min,wall_s,exit\n"
                    "signoff/a.toml,loop,tt,,0,0,20.00,0,0\n"
                    "signoff/a.toml,loop,ss_hot,,0,0,22.50,0,0\n"
                    "signoff/a.toml,model,tt,fault_x,0,0,5.00,0,1\n"
                    "signoff/a.toml,logic,,,0,0,0.50,0,0\n")
    text = cpu_table.render(cpu_table.read_table(path))
    assert "| a | loop |  | 20.00 | 22.50 |  | 42.50 |" in text
    assert "| a | fault_x | model | 5.00 |  |  | 5.00 |" in text
    assert "| a | logic |  |  |  | 0.50 | 0.50 |" in text
    assert text.splitlines()[-1].endswith("| 48.00 |")


def test_render_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "cpu.csv"
    path.write_text("config,bench,corner,fault,cpu_min,exit\nsignoff/a.toml,loop,tt,,twenty,0\n")
    with pytest.raises(cpu_table.TableError, match="not a number"):
        cpu_table.read_table(path)
    path.write_text("name,minutes\nloop,20\n")
    with pytest.raises(cpu_table.TableError, match="not a table"):
        cpu_table.read_table(path)
    with pytest.raises(cpu_table.TableError, match="cannot read"):
        cpu_table.read_table(tmp_path / "missing.csv")
