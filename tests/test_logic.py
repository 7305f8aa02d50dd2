import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import LogicError, parse_case, parse_reset  # noqa: E402

GOOD_RUN = """\
note tt/coldstart_n8 lock point outside the middle half 0 times
check tt/coldstart_n8 lock_time pass 3335.0 ns (834 reference cycles), limit 4000 ns
check tt/coldstart_n8 frequency fail clk_div period 1.002 of the reference period
check tt/coldstart_n8 no_slip pass 0 slips
check tt/coldstart_n8 unchanged_write pass
case tt/coldstart_n8 passed 3 failed 1
logic_case_complete
- S i m u l a t i o n   R e p o r t: Verilator
"""


def test_counts_passed_and_failed_checks():
    assert parse_case(GOOD_RUN, "run") == (3, 1)


def test_counts_every_failure():
    text = GOOD_RUN.replace("no_slip pass", "no_slip fail").replace("passed 3 failed 1", "passed 2 failed 2")
    assert parse_case(text, "run") == (2, 2)


@pytest.mark.parametrize("bad", [
    GOOD_RUN.replace("no_slip pass", "no_slip maybe"),
    GOOD_RUN.replace("check tt/coldstart_n8 no_slip pass 0 slips", "check tt/coldstart_n8"),
    GOOD_RUN.replace("passed 3 failed 1", "passed three failed 1"),
    GOOD_RUN.replace("passed 3 failed 1", "passed 4 failed 0"),
    GOOD_RUN.replace("logic_case_complete\n", ""),
    GOOD_RUN.replace("case tt/coldstart_n8 passed 3 failed 1\n", ""),
    GOOD_RUN + "case tt/coldstart_n8 passed 3 failed 1\n",
    GOOD_RUN.replace("logic_case_complete", "logic_case_complet"),
    "case x passed 0 failed 0\nlogic_case_complete\n",
    "",
])
def test_garbled_or_short_runs_fail(bad):
    with pytest.raises(LogicError):
        parse_case(bad, "run")


def test_reset_count_is_read():
    assert parse_reset("3 unknown output bits with en low\nreset_unknowns = 3\nreset_run_complete\n") == 3
    assert parse_reset("reset_unknowns = 0\nreset_run_complete\n") == 0


@pytest.mark.parametrize("bad", [
    "reset_unknowns = many\nreset_run_complete\n",
    "reset_unknowns = 0\n",
    "reset_run_complete\n",
    "reset_unknowns = 0\nreset_unknowns = 0\nreset_run_complete\n",
])
def test_garbled_reset_output_fails(bad):
    with pytest.raises(LogicError):
        parse_reset(bad)


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="verilator"):
        logic.build(tmp_path / "work")
    with pytest.raises(LogicError, match="iverilog"):
        logic.reset_run(tmp_path / "work")


def copy_project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "reset_tb.sv", root / "benches")
    return root


def test_reset_run_of_the_controller_is_clean(tmp_path):
    assert logic.reset_run(tmp_path / "work") == 0


def test_reset_run_counts_an_unreset_flop(tmp_path):
    root = copy_project(tmp_path)
    top = root / "rtl" / "jinrel_ctrl.sv"
    text = top.read_text()
    assert "      level <= 4'd8;\n" in text
    top.write_text(text.replace("      level <= 4'd8;\n", "      level <= level;\n"))
    # four unknown bits at each of the 16 addresses read while en is low
    assert logic.reset_run(tmp_path / "work", root) == 16 * 4


def test_failed_compile_fails(tmp_path):
    root = copy_project(tmp_path)
    (root / "rtl" / "broken.sv").write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(LogicError, match="exited"):
        logic.reset_run(tmp_path / "work", root)
    (root / "model").mkdir()
    with pytest.raises(LogicError, match="exited"):
        logic.build(tmp_path / "verilator", root, "benches/reset_tb.sv")


def fake_bench(tmp_path, body):
    script = tmp_path / "fake_bench"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def run_main(tmp_path, monkeypatch, capsys, body):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(logic, "build", lambda work: fake_bench(tmp_path, body))
    monkeypatch.setattr(logic, "reset_run", lambda work: 5)
    code = logic.main(["--sets", "tt"])
    return code, capsys.readouterr()


def test_main_adds_failures_over_cases(tmp_path, monkeypatch, capsys):
    body = ('echo "check x a pass"\necho "check x b fail"\n'
            'echo "case x passed 1 failed 1"\necho logic_case_complete\n')
    code, output = run_main(tmp_path, monkeypatch, capsys, body)
    count = len(logic.cases(ROOT / "tests" / "cases" / "logic_tt.params"))
    assert code == 0
    assert f"failures = {count}\n" in output.out
    assert "reset_unknowns = 5\n" in output.out


@pytest.mark.parametrize("body", [
    'echo "check x a pass"\necho "case x passed 1 failed 0"\nexit 3\n',
    'echo "check x a pass"\necho "case x passed 1 failed 0"\n',
    'echo "check x a passes"\necho "case x passed 1 failed 0"\necho logic_case_complete\n',
])
def test_main_prints_no_failures_when_a_case_cannot_run(tmp_path, monkeypatch, capsys, body):
    code, output = run_main(tmp_path, monkeypatch, capsys, body)
    assert code != 0
    assert "failures" not in output.out
    assert "logic:" in output.err


def test_missing_parameter_set_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "build", lambda work: fake_bench(tmp_path, "exit 0\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main(["--sets", "nocorner"]) != 0
    assert "failures" not in capsys.readouterr().out
