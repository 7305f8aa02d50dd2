import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import CaseResult, JumpCase, LogicError, ReachCase, parse_case, parse_reset, step_outcome  # noqa: E402
from model_sim import read_params, write_params  # noqa: E402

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


STEP_RUN = """\
check tt/step_down10_n6 lock_time pass 3330.9 ns (833 reference cycles), limit 4000 ns
check tt/step_down10_n6 no_slip_while_locked fail 1 of 117 slips with locked high at both ends of the period
check tt/step_down10_n6 unlock_after_slip pass locked fell 2.00 reference cycles after the first slip, limit 8
figure tt/step_down10_n6 slip_to_unlock_cycles 2.00
figure tt/step_down10_n6 exit_to_unlock_cycles -0.50
case tt/step_down10_n6 passed 2 failed 1
logic_case_complete
"""


def test_counts_passed_and_failed_checks():
    result = parse_case(GOOD_RUN, "run")
    assert (result.passed, result.failed, result.misses, result.figures) == (3, 1, ["frequency"], {})


def test_counts_every_failure():
    text = GOOD_RUN.replace("no_slip pass", "no_slip fail").replace("passed 3 failed 1", "passed 2 failed 2")
    result = parse_case(text, "run")
    assert (result.passed, result.failed, result.misses) == (2, 2, ["frequency", "no_slip"])


def test_reads_figures():
    result = parse_case(STEP_RUN, "run")
    assert (result.passed, result.failed, result.misses) == (2, 1, ["no_slip_while_locked"])
    assert result.figures == {"slip_to_unlock_cycles": 2.0, "exit_to_unlock_cycles": -0.5}


@pytest.mark.parametrize("bad", [
    STEP_RUN.replace("slip_to_unlock_cycles 2.00", "slip_to_unlock_cycles"),
    STEP_RUN.replace("slip_to_unlock_cycles 2.00", "slip_to_unlock_cycles two"),
    STEP_RUN.replace("slip_to_unlock_cycles 2.00", "slip_to_unlock_cycles 2.00 cycles"),
    STEP_RUN.replace("slip_to_unlock_cycles 2.00", "slip_to_unlock_cycles nan"),
    STEP_RUN.replace("exit_to_unlock_cycles -0.50", "slip_to_unlock_cycles 3.00"),
])
def test_garbled_figures_fail(bad):
    with pytest.raises(LogicError):
        parse_case(bad, "run")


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


def test_step_outcome_follows_the_reach():
    # bands from 0.8 to 4.0 GHz: 2.75 GHz locks, 0.75 and 4.4 GHz lie beyond
    assert step_outcome(0.8e9, 4.0e9, 10, 10) == "lock"
    assert step_outcome(0.8e9, 4.0e9, 6, -10) == "lock"
    assert step_outcome(0.8e9, 2.0e9, 10, 2) == "out_of_range"
    assert step_outcome(1.5e9, 4.0e9, 6, -10) == "out_of_range"
    assert step_outcome(0.8e9, 2.55e9, 10, 2) == "either"


def scaled_set(tmp_path, fastest):
    params = read_params(ROOT / "tests" / "cases" / "logic_tt.params")
    top = max(f for curve in params["f_osc"].values() for f in curve)
    params["f_osc"] = {band: [f * fastest / top for f in curve] for band, curve in params["f_osc"].items()}
    path = tmp_path / "scaled.params"
    write_params(path, params)
    return path


def test_step_cases_read_the_band_table(tmp_path):
    steps = dict(logic.step_cases(ROOT / "tests" / "cases" / "logic_tt.params"))
    assert len(steps) == 16
    assert steps["step_down10_n10"] == {"case": "ref_step", "n": 10, "step_pct": -10, "expect": "lock"}
    assert all(case["expect"] == "lock" for name, case in steps.items() if name.startswith("step_"))
    assert steps["hold_phase_late45"]["expect"] == "hold"

    # with every band scaled down to a top of 2.0 GHz, N = 10 is out of reach and N = 6 is not
    steps = dict(logic.step_cases(scaled_set(tmp_path, 2.0e9)))
    assert {name: case["expect"] for name, case in steps.items() if name.endswith("_n10")} == {
        f"step_{way}{size}_n10": "out_of_range" for way in ("up", "down") for size in (2, 4, 10)}
    assert all(case["expect"] == "lock" for name, case in steps.items() if name.endswith("_n6"))


def test_step_near_the_reach_takes_either_end(tmp_path):
    steps = dict(logic.step_cases(scaled_set(tmp_path, 2.6e9)))
    assert [steps[f"step_up{size}_n10"]["expect"] for size in (2, 4, 10)] == ["either", "either", "out_of_range"]
    with pytest.raises(LogicError):
        logic.step_cases(tmp_path / "missing.params")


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
    reach = len(logic.reach_cases(ROOT / "tests" / "cases" / "logic_tt.params"))
    jumps = len(logic.jump_cases())
    assert code == 0
    # a reach or jump case cut short also misses its monitor figures, and the
    # spread window adds one more sweep of reach cases
    assert f"failures = {count + 3 * reach + jumps}\n" in output.out
    assert "listed_misses = 0\n" in output.out
    assert "monitor_reach_pct = 0\n" in output.out
    assert "reset_unknowns = 5\n" in output.out
    assert "  tt/coldstart_n6: b\n" in output.out
    assert "unlock_latency_max_cycles" not in output.out
    assert "exit_latency_max_cycles" not in output.out


def test_main_gives_the_worst_unlock_latency(tmp_path, monkeypatch, capsys):
    # the fake bench answers every case, and the label plusarg sets its figure
    body = ('case "$2" in *down10_n6) cycles=3.50; exit=1.50 ;; *up4_n10) cycles=-1.00; exit=2.50 ;;'
            ' *reach_*) cycles=-0.75; exit=9.00 ;; *) cycles=-1.00; exit=2.00 ;; esac\n'
            'echo "check x a pass"\necho "figure x slip_to_unlock_cycles $cycles"\n'
            'echo "figure x exit_to_unlock_cycles $exit"\n' + REACH_FIGURES.format(slips=0) +
            'echo "case x passed 1 failed 0"\necho logic_case_complete\n')
    code, output = run_main(tmp_path, monkeypatch, capsys, body)
    assert code == 0
    assert "failures = 0\n" in output.out
    assert "unlock_latency_max_cycles = 3.50\n" in output.out
    assert "exit_latency_max_cycles = 2.50\n" in output.out
    assert "monitor_reach_pct = 12\n" in output.out
    assert "reach_unlock_latency_max_cycles = -0.75\n" in output.out
    assert "jump_unlock_latency_max_cycles = -1.00\n" in output.out
    assert "step_down10_n6       passed   1  failed   0  locked fell +3.50" in output.out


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


# reach of the lock monitor

REACH_FIGURES = ('case "$2" in *reach_*|*jump_*) echo "figure x lock_phase_deg 45.0"; echo "figure x fold_margin_deg 43.2";'
                 ' echo "figure x slips_before_unlock {slips}"; echo "figure x cycle_slip_assertions {slips}";'
                 ' echo "figure x other_assertions 0" ;; esac\n')


def reach_case(size, slips=0, latency=None, cycle_slips=None, other=0, sign=-1, n=6, duty=49, failed=0):
    figures = {"lock_phase_deg": 45.0, "fold_margin_deg": 43.2, "slips_before_unlock": slips,
               "cycle_slip_assertions": slips if cycle_slips is None else cycle_slips, "other_assertions": other}
    if latency is not None:
        figures["slip_to_unlock_cycles"] = latency
    return ReachCase("tt", n, sign * size, duty, CaseResult(4 - failed, failed, ["x"] * failed, figures))


def sweep(slipping, **options):
    return [reach_case(size, slips=int(size in slipping), latency=0.25 if size in slipping else -0.75, **options)
            for size in logic.REACH_PERCENTS]


def test_reach_cases_sit_at_the_window_edges():
    low, high = logic.drift_limits(ROOT / "tests" / "cases" / "logic_tt.params")
    assert (low, high) == pytest.approx((0.1771 + 0.0035, 0.5285 - 0.0035))
    rows = dict(logic.reach_cases(ROOT / "tests" / "cases" / "logic_tt.params"))
    assert len(rows) == 2 * 2 * 2 * 11
    assert rows["reach_down7_n10_duty51"] == {"case": "ref_step", "n": 10, "step_pct": -7, "duty_pct": 51,
                                              "lock_vc": "0.18060", "expect": "auto"}
    assert rows["reach_up12_n6_duty49"]["lock_vc"] == "0.52500"
    names = [name for name, _ in logic.cases(ROOT / "tests" / "cases" / "logic_tt.params")]
    assert len(names) == len(set(names))


def test_spread_window_moves_only_the_trips(tmp_path):
    measured = ROOT / "tests" / "cases" / "logic_tt.params"
    spread = logic.spread_params(measured, tmp_path / "spread.params")
    before, after = read_params(measured), read_params(spread)
    assert (after["win_lo"], after["win_hi"]) == pytest.approx((0.2 * 0.7, 0.8 * 0.7))
    for key in ("win_lo", "win_hi"):
        del before[key], after[key]
    assert after == before
    assert logic.drift_limits(spread) == pytest.approx((0.1435, 0.5565))
    rows = dict(logic.reach_cases(spread, "spread"))
    assert rows["reach_down7_n10_duty51_spread"]["lock_vc"] == "0.14350"
    with pytest.raises(LogicError):
        logic.reach_cases(spread, "wide")


def test_windows_are_separate_sweeps():
    cases = sweep({11, 12}) + [ReachCase(case.set_name, case.n, case.percent, case.duty, case.result, "spread")
                                for case in sweep({10, 11, 12})]
    assert logic.judge_reach(cases) == {("tt", "measured", 6, "down", 49): 10, ("tt", "spread", 6, "down", 49): 9}


def test_sweep_reach_known_answers():
    assert logic.sweep_reach(sweep({11, 12})) == 10
    assert logic.sweep_reach(sweep(set())) == 12
    assert logic.sweep_reach(sweep({2, 3})) == 0
    # a step that slips first ends the reach even when larger ones do not
    assert logic.sweep_reach(sweep({5})) == 4
    assert logic.sweep_reach(list(reversed(sweep({5})))) == 4


def test_sweep_reach_needs_every_step():
    with pytest.raises(LogicError):
        logic.sweep_reach(sweep({11})[:-1])
    with pytest.raises(LogicError):
        logic.sweep_reach(sweep({11}) + [reach_case(12)])


def test_judge_reach_keeps_the_assertion_inside_the_reach():
    cases = sweep({5, 7})
    reaches = logic.judge_reach(cases)
    assert reaches == {("tt", "measured", 6, "down", 49): 4}
    by_size = {case.size: case.result for case in cases}
    assert by_size[4].failed == 0 and by_size[4].passed == 6
    # 5 slips first but lies beyond a reach of 4, so only its latency is judged
    assert by_size[5].failed == 0
    assert by_size[6].failed == 0


def test_beyond_the_reach_locked_must_fall_within_two_cycles():
    slow = sweep({11})
    slow[-1] = reach_case(12, slips=2, latency=2.25)
    logic.judge_reach(slow)
    assert slow[-1].result.misses == ["unlock_near_first_slip"]
    assert slow[-2].result.failed == 0
    never = sweep({11})
    never[-1] = reach_case(12, slips=1)
    logic.judge_reach(never)
    assert never[-1].result.misses == ["unlock_near_first_slip"]


def test_other_assertions_count_on_both_sides():
    cases = sweep({11, 12})
    cases[0] = reach_case(2, other=1)
    cases[-1] = reach_case(12, slips=1, latency=0.25, other=2)
    logic.judge_reach(cases)
    assert cases[0].result.misses == ["model_assertions"]
    assert cases[-1].result.misses == ["model_assertions"]


def test_within_the_reach_a_cycle_slip_assertion_fails():
    cases = sweep({12})
    cases[3] = reach_case(5, cycle_slips=1)
    logic.judge_reach(cases)
    assert cases[3].result.misses == ["model_assertions"]


def test_a_reach_case_cut_short_is_a_listed_miss():
    cases = sweep(set())
    cases[6] = ReachCase("tt", 6, -8, 49, CaseResult(1, 1, ["held_through_drift"], {}))
    assert logic.judge_reach(cases) == {("tt", "measured", 6, "down", 49): 7}
    assert cases[6].result.misses == ["held_through_drift", "monitor_measured"]


def test_a_passed_reach_case_without_figures_fails():
    cases = sweep(set())
    del cases[3].result.figures["slips_before_unlock"]
    with pytest.raises(LogicError, match="slips_before_unlock"):
        logic.judge_reach(cases)


@pytest.mark.parametrize("worst_first", [True, False])
def test_main_gives_the_least_reach(tmp_path, monkeypatch, capsys, worst_first):
    # one sweep slips at 7 %, every other one reaches 12 %
    worst = "*reach_down7_n6_duty49" if worst_first else "*reach_up7_n10_duty51"
    body = ('echo "check x a pass"\n'
            f'case "$2" in {worst}) slips=1 ;; *) slips=0 ;; esac\n'
            'echo "figure x slip_to_unlock_cycles 0.25"\n' + REACH_FIGURES.replace("{slips}", "$slips") +
            'echo "case x passed 1 failed 0"\necho logic_case_complete\n')
    code, output = run_main(tmp_path, monkeypatch, capsys, body)
    assert code == 0
    assert "monitor_reach_pct = 6\n" in output.out
    assert "failures = 0\n" in output.out
    table = (tmp_path / "work" / "reach.txt").read_text().splitlines()
    assert len(table) == 1 + 2 * 88
    assert "6 %" in output.err


# delay line and detector pair

TT_PARAMS = ROOT / "tests" / "cases" / "logic_tt.params"


def test_every_set_runs_the_line():
    assert logic.require_line(TT_PARAMS) == TT_PARAMS
    for name in logic.SETS:
        logic.require_line(ROOT / "tests" / "cases" / f"logic_{name}.params")


@pytest.mark.parametrize("change", [{"dll_enable": 0}, {"dll_tau": None}, {"dll_enable": None}])
def test_a_set_without_the_line_fails(tmp_path, change):
    params = read_params(TT_PARAMS)
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    write_params(tmp_path / "short.params", params)
    with pytest.raises(LogicError, match="dll_"):
        logic.require_line(tmp_path / "short.params")


ANALOG_RUN = """\
check tt/ref_lost relock pass 3355.0 ns (839 reference cycles), limit 4000 ns
analog tt/ref_lost pair_before_loss_line_quarter fail line delay 1013.1 ps against a quarter period of 1000.0 ps
analog tt/ref_lost pair_engaged_line_quarter pass line delay 1000.1 ps against a quarter period of 1000.0 ps
case tt/ref_lost passed 1 failed 0
logic_case_complete
"""


def test_analog_checks_are_kept_apart():
    result = parse_case(ANALOG_RUN, "run")
    assert (result.passed, result.failed, result.misses) == (1, 0, [])
    assert result.analog == {"pair_before_loss_line_quarter": False, "pair_engaged_line_quarter": True}


@pytest.mark.parametrize("bad", [
    ANALOG_RUN.replace("pair_engaged_line_quarter pass", "pair_engaged_line_quarter maybe"),
    ANALOG_RUN.replace("pair_engaged_line_quarter", "pair_before_loss_line_quarter"),
    ANALOG_RUN.replace("pair_engaged_line_quarter", "pair_engaged_spur"),
    ANALOG_RUN.replace("analog tt/ref_lost pair_engaged_line_quarter pass", "analog tt/ref_lost"),
])
def test_garbled_or_unreasoned_analog_checks_fail(bad):
    with pytest.raises(LogicError):
        parse_case(bad, "run")


def test_analog_misses_are_listed_and_kept_out_of_failures(tmp_path, monkeypatch, capsys):
    body = ('case "$2" in *ref_lost) echo "analog x a_line_quarter fail 1013 ps";'
            ' echo "analog x b_line_quarter fail 1013 ps" ;; *ref_absent_start) echo "analog x a_line_quarter pass" ;;'
            ' esac\necho "check x a pass"\n' + REACH_FIGURES.format(slips=0) +
            'echo "case x passed 1 failed 0"\necho logic_case_complete\n')
    code, output = run_main(tmp_path, monkeypatch, capsys, body)
    assert code == 0
    assert "failures = 0\n" in output.out
    assert "listed_misses = 2\n" in output.out
    assert "  tt/ref_lost: b_line_quarter, because the model's line delay is typed" in output.out
    assert "missed checks" not in output.out
    assert not list((tmp_path / "work").glob("*_dll.params"))


def test_jump_cases_cross_the_fold():
    rows = dict(logic.jump_cases())
    assert len(rows) == 12
    assert rows["jump_early170_n6"] == {"case": "ref_step", "n": 6, "phase_deg": -170, "expect": "lock", "beyond": 1}
    assert rows["jump_late120_n10"]["phase_deg"] == 120
    names = [name for name, _ in logic.cases(TT_PARAMS)]
    assert set(rows) <= set(names)
    assert {"slowest_start", "ref_absent_long"} <= set(names)


def jump_case(slips=0, latency=None, cycle_slips=0, other=0, figures=True, failed=0):
    values = {"lock_phase_deg": 102.3, "fold_margin_deg": 77.7, "slips_before_unlock": slips,
              "cycle_slip_assertions": cycle_slips, "other_assertions": other}
    if latency is not None:
        values["slip_to_unlock_cycles"] = latency
    return JumpCase("tt", 6, -170, CaseResult(5 - failed, failed, ["x"] * failed, values if figures else {}))


def test_jumps_are_judged_beyond_the_reach():
    cases = [jump_case(cycle_slips=1, latency=-3.75), jump_case(slips=1, latency=2.0), jump_case(slips=1, latency=2.25),
             jump_case(slips=1), jump_case(other=1), jump_case(figures=False, failed=1)]
    logic.judge_jumps(cases)
    # the cycle_slip assertion is not counted beyond the reach, and 2 cycles is the limit
    assert [case.result.misses for case in cases] == [
        [], [], ["unlock_near_first_slip"], ["unlock_near_first_slip"], ["model_assertions"],
        ["x", "monitor_measured"]]
    with pytest.raises(LogicError, match="slips_before_unlock"):
        logic.judge_jumps([jump_case(figures=False)])


def test_jump_table_rows():
    late = JumpCase("tt", 8, 120, CaseResult(5, 0, [], {"lock_phase_deg": 89.23, "slip_to_unlock_cycles": -21.25}))
    early = jump_case(cycle_slips=1, latency=-3.75)
    lines = logic.jump_table([late, early]).splitlines()
    assert lines[1:] == ["tt 6 -170 102.3 77.7 0 -3.75 - 1 0", "tt 8 +120 89.2 - - -21.25 - - 0"]


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    return logic.build(tmp_path_factory.mktemp("logic_model"))


def dll_run(executable, tmp_path, label, plusargs, **changes):
    params = read_params(TT_PARAMS)
    params.update(changes)
    write_params(tmp_path / "case.params", params)
    log = tmp_path / f"{label}.log"
    result = logic.run_case(executable, tmp_path / "case.params", label, plusargs, log)
    return result, log.read_text()


def test_line_locks_at_a_quarter_period(model_bench, tmp_path):
    result, text = dll_run(model_bench, tmp_path, "absent", {"case": "ref_absent_start", "n": 8, "absent_ns": 3000})
    assert result.failed == 0
    assert result.figures["pair_engaged_line_delay_ps"] == pytest.approx(1000.0, abs=1.0)
    assert result.analog == {"pair_engaged_line_quarter": True}
    assert "check absent dll_reset_while_absent pass" in text


def test_line_off_a_quarter_is_listed(model_bench, tmp_path):
    # the ss_hot set's line ratio, 13 ps long, as on transistors
    result, _ = dll_run(model_bench, tmp_path, "long", {"case": "ref_lost", "n": 8}, dll_ref_delay=1.013058e-9)
    assert result.failed == 0
    assert result.analog == {"pair_before_loss_line_quarter": False, "pair_engaged_line_quarter": False}


def test_pair_waits_for_the_close_and_the_check(model_bench, tmp_path):
    # CLOSE begins 701 cycles after en at N = 8, so the pair comes DLL_WAIT later
    result, text = dll_run(model_bench, tmp_path, "cold", {"case": "coldstart", "n": 8})
    assert result.failed == 0
    assert result.figures["pair_time_cycles"] == pytest.approx(701 + 192, abs=3)
    assert "0 of 1 rises fewer than 192 cycles after hold fell" in text


def test_slowest_start_engages_the_pair_within_4_us(model_bench, tmp_path):
    plusargs = dict(logic.cases(TT_PARAMS))["slowest_start"]
    result, _ = dll_run(model_bench, tmp_path, "slowest", plusargs)
    assert result.failed == 0
    assert 902 + 64 - 5 <= result.figures["pair_time_cycles"] < 1000


def test_jump_period_is_left_out(model_bench, tmp_path):
    # at N = 6 the period that holds a jump of -170 deg holds no clk_div edge
    result, text = dll_run(model_bench, tmp_path, "jump", dict(logic.jump_cases())["jump_early170_n6"])
    assert result.figures["cycle_slip_assertions"] == 1
    assert result.figures["slips_before_unlock"] == 0
    assert result.figures["slip_to_unlock_cycles"] < 0


def test_dead_line_is_shown(model_bench, tmp_path):
    # stages slower than half a reference period pass no edge, so XOR2 is constant
    result, text = dll_run(model_bench, tmp_path, "dead", {"case": "coldstart", "n": 8},
                           dll_min_delay=20e-9, dll_max_delay=40e-9)
    assert "assertion pair_line_dead failed" in text
    assert "model_assertions" in result.misses


def patched_bench(tmp_path, patch):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "model", root / "model")
    (root / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic_tb.sv", root / "benches")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=root, check=True)
    return logic.build(tmp_path / "work", root)


@pytest.mark.parametrize("patch, assertion, check", [
    ("pair_early.patch", "pair_too_early", "pair_order"),
    ("dll_free_in_start.patch", "dll_free_in_start", "dll_reset"),
])
def test_pair_checks_catch_the_faults(tmp_path, patch, assertion, check):
    executable = patched_bench(tmp_path, patch)
    result, text = dll_run(executable, tmp_path, "fault", {"case": "coldstart", "n": 8})
    assert f"assertion {assertion} failed" in text
    assert {check, "model_assertions"} <= set(result.misses)
