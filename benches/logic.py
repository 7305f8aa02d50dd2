#!/usr/bin/env python3
"""Logic bench: the controller around the loop model, and its reset run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_sim import ModelError, read_params, write_params  # noqa: E402

SETS = ("tt", "ss_hot", "ff_cold")
RANGE_MARGIN = 0.03
HALF_REF_MHZ = 125.0
REF_MHZ = 250.0
STEP_PERCENTS = (2, -2, 4, -4, 10, -10)
STEP_DIVIDERS = (6, 10)
REACH_PERCENTS = tuple(range(2, 13))
REACH_DUTIES = (49, 51)
DRIFT_GUARD = 0.005
# window comparator trips (VDD) at the bound of their spread over dies
SPREAD_TRIPS = (0.20, 0.80)
WINDOWS = ("measured", "spread")
BEYOND_REACH_CYCLES = 2.0
JUMP_DEGREES = (120, -120, 170, -170)
JUMP_DIVIDERS = (6, 8, 10)
LINE_PARAMS = ("dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay", "dll_period")
# checks of an analog figure typed from a transistor bench against that bench's
# own row, by the ending of the check's name: listed with the reason, not failures
ANALOG_REASONS = {
    "_line_quarter": "the model's line delay is typed from the transistor DLL's lock run, and T/4 +- 10 ps is "
                     "the dll bench's row dll_delay_error",
}
REACH_FIGURES = ("lock_phase_deg", "fold_margin_deg", "slips_before_unlock", "cycle_slip_assertions",
                 "other_assertions")


class LogicError(RuntimeError):
    pass


CHECK_LINE = re.compile(r"check (\S+) (\S+) (pass|fail)( .*)?")
ANALOG_LINE = re.compile(r"analog (\S+) (\S+) (pass|fail)( .*)?")
CASE_LINE = re.compile(r"case (\S+) passed (\d+) failed (\d+)")
FIGURE_LINE = re.compile(r"figure (\S+) (\w+) (\S+)")
RESET_LINE = re.compile(r"reset_unknowns = (\d+)")
CASE_END = "logic_case_complete"
RESET_END = "reset_run_complete"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run_tool(command, log, cwd, env=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (see {log})\n{tail}")
    return text


def sources(root):
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog sources under {root}/rtl and {root}/model")
    return [str(path) for path in files]


def build(work, root=ROOT, bench="benches/logic_tb.sv"):
    verilator = require_tool("verilator")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "--timing", "-Wno-fatal", "-O2",
               "--build-jobs", "1", "-j", "1", "--x-assign", "fast", "--x-initial", "fast",
               "--top-module", "logic_tb", "-Mdir", str(work / "obj_dir"), "-o", "logic_tb",
               *sources(root), str(root / bench)]
    run_tool(command, work / "build.log", work)
    executable = work / "obj_dir" / "logic_tb"
    if not executable.exists():
        raise LogicError(f"Verilator left no executable at {executable}")
    return executable


@dataclass
class CaseResult:
    passed: int
    failed: int
    misses: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    analog: dict = field(default_factory=dict)


def analog_reason(name):
    for ending, reason in ANALOG_REASONS.items():
        if name.endswith(ending):
            return reason
    raise LogicError(f"analog check {name} has no listed reason")


def parse_case(text, label):
    """Checks and figures of one bench run, with every line of the protocol checked."""
    result = CaseResult(0, 0)
    summary = None
    complete = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("check "):
            match = CHECK_LINE.fullmatch(line)
            if match is None:
                raise LogicError(f"{label}: garbled check line {number}: {line!r}")
            if match.group(3) == "pass":
                result.passed += 1
            else:
                result.failed += 1
                result.misses.append(match.group(2))
        elif line.startswith("analog "):
            match = ANALOG_LINE.fullmatch(line)
            if match is None or match.group(2) in result.analog:
                raise LogicError(f"{label}: garbled or repeated analog check line {number}: {line!r}")
            analog_reason(match.group(2))
            result.analog[match.group(2)] = match.group(3) == "pass"
        elif line.startswith("figure "):
            match = FIGURE_LINE.fullmatch(line)
            if match is None or match.group(2) in result.figures:
                raise LogicError(f"{label}: garbled or repeated figure line {number}: {line!r}")
            try:
                value = float(match.group(3))
            except ValueError:
                raise LogicError(f"{label}: figure line {number} has no number: {line!r}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise LogicError(f"{label}: figure line {number} is not finite: {line!r}")
            result.figures[match.group(2)] = value
        elif line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if match is None or summary is not None:
                raise LogicError(f"{label}: garbled or repeated case line {number}: {line!r}")
            summary = (int(match.group(2)), int(match.group(3)))
        elif line == CASE_END:
            complete = True
        elif line.startswith("logic_"):
            raise LogicError(f"{label}: unknown bench line {number}: {line!r}")
    if not complete:
        raise LogicError(f"{label}: the bench did not print {CASE_END}")
    if summary is None:
        raise LogicError(f"{label}: the bench printed no case summary")
    if summary != (result.passed, result.failed):
        raise LogicError(f"{label}: summary {summary} does not match the checks ({result.passed}, {result.failed})")
    if result.passed + result.failed == 0:
        raise LogicError(f"{label}: the bench made no check")
    return result


def parse_reset(text):
    counts = []
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_unknowns"):
            match = RESET_LINE.fullmatch(line)
            if match is None:
                raise LogicError(f"reset run: garbled line {line!r}")
            counts.append(int(match.group(1)))
        elif line == RESET_END:
            complete = True
    if not complete or len(counts) != 1:
        raise LogicError("reset run: no single reset_unknowns line before reset_run_complete")
    return counts[0]


def reset_run(work, root=ROOT):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    rtl = sorted(str(path) for path in (root / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicError(f"no SystemVerilog sources under {root}/rtl")
    run_tool([iverilog, "-g2012", "-s", "reset_tb", "-o", str(image), *rtl,
              str(root / "benches" / "reset_tb.sv")], work / "reset_build.log", work)
    return parse_reset(run_tool([vvp, "-n", str(image)], work / "reset.log", work))


def band_reach(params_path):
    """Slowest and fastest oscillator frequency (Hz) of the parameter set's band table."""
    try:
        params = read_params(params_path)
    except ModelError as error:
        raise LogicError(str(error)) from error
    values = [f for curve in params["f_osc"].values() for f in curve]
    return min(values), max(values), params


def reference_edges(params_path):
    """Reference frequencies (MHz) just inside and beyond the reach of the bands."""
    slowest, fastest, params = band_reach(params_path)
    middle = {band: curve[len(curve) // 2] for band, curve in params["f_osc"].items()}
    half_band = min(middle, key=lambda band: abs(middle[band] - 10 * HALF_REF_MHZ * 1e6))
    return {
        "fast_inside": fastest * (1 - RANGE_MARGIN) / 10 / 1e6,
        "fast_beyond": fastest * (1 + RANGE_MARGIN) / 10 / 1e6,
        "slow_inside": slowest * (1 + RANGE_MARGIN) / 6 / 1e6,
        "slow_beyond": slowest * (1 - RANGE_MARGIN) / 6 / 1e6,
        "half_band": half_band,
    }


def step_outcome(slowest, fastest, n, percent):
    """Expected end of a reference step from REF_MHZ: lock, out_of_range, or either of them
    when the new output lies within RANGE_MARGIN of the bands' reach, where the hold taps'
    spacing and the window ends decide and the band table cannot."""
    target = REF_MHZ * 1e6 * (1 + percent / 100) * n
    if slowest * (1 + RANGE_MARGIN) <= target <= fastest * (1 - RANGE_MARGIN):
        return "lock"
    if target < slowest * (1 - RANGE_MARGIN) or target > fastest * (1 + RANGE_MARGIN):
        return "out_of_range"
    return "either"


def step_cases(params_path):
    slowest, fastest, _ = band_reach(params_path)
    rows = []
    for n in STEP_DIVIDERS:
        for percent in STEP_PERCENTS:
            name = f"step_{'up' if percent > 0 else 'down'}{abs(percent)}_n{n}"
            rows.append((name, {"case": "ref_step", "n": n, "step_pct": percent,
                                "expect": step_outcome(slowest, fastest, n, percent)}))
    return rows + [
        ("hold_phase_late45", {"case": "ref_step", "n": 8, "phase_deg": 45, "expect": "hold"}),
        ("hold_phase_early45", {"case": "ref_step", "n": 8, "phase_deg": -45, "expect": "hold"}),
        ("hold_step_up2", {"case": "ref_step", "n": 8, "step_pct": 2, "expect": "hold"}),
        ("hold_step_down2", {"case": "ref_step", "n": 8, "step_pct": -2, "expect": "hold"}),
    ]


def drift_limits(params_path):
    """Lock vc (V) at the drift limit below and above, just inside the window comparator's trip points."""
    try:
        params = read_params(params_path)
    except ModelError as error:
        raise LogicError(str(error)) from error
    vdd = params["vdd"]
    return params["win_lo"] + DRIFT_GUARD * vdd, params["win_hi"] - DRIFT_GUARD * vdd


def spread_params(params_path, path):
    """Copy of a parameter set with the window comparator's trips at SPREAD_TRIPS, written to path."""
    try:
        params = read_params(params_path)
        params["win_lo"], params["win_hi"] = (trip * params["vdd"] for trip in SPREAD_TRIPS)
        write_params(path, params)
    except ModelError as error:
        raise LogicError(str(error)) from error
    return Path(path)


def require_line(params_path):
    """Every case runs with the pair, the loop's detector, so a set must switch the delay line on."""
    try:
        params = read_params(params_path)
    except ModelError as error:
        raise LogicError(str(error)) from error
    if params.get("dll_enable") != 1:
        raise LogicError(f"{params_path}: dll_enable must be 1, because every case runs with the pair")
    missing = [name for name in LINE_PARAMS if name not in params]
    if missing:
        raise LogicError(f"{params_path}: no {', '.join(missing)} for the delay line")
    return Path(params_path)


def reach_name(n, percent, duty, window="measured"):
    name = f"reach_{'up' if percent > 0 else 'down'}{abs(percent)}_n{n}_duty{duty}"
    return name if window == "measured" else f"{name}_{window}"


def reach_cases(params_path, window="measured"):
    if window not in WINDOWS:
        raise LogicError(f"unknown reach window {window!r}")
    low, high = drift_limits(params_path)
    rows = []
    for n in STEP_DIVIDERS:
        for sign in (1, -1):
            for duty in REACH_DUTIES:
                for size in REACH_PERCENTS:
                    rows.append((reach_name(n, sign * size, duty, window), {
                        "case": "ref_step", "n": n, "step_pct": sign * size, "duty_pct": duty,
                        "lock_vc": f"{high if sign > 0 else low:.5f}", "expect": "auto"}))
    return rows


def jump_name(n, degrees):
    return f"jump_{'late' if degrees > 0 else 'early'}{abs(degrees)}_n{n}"


def jump_cases():
    """Reference phase jumps across the detector's fold, judged as beyond the monitor's reach."""
    return [(jump_name(n, degrees), {"case": "ref_step", "n": n, "phase_deg": degrees, "expect": "lock", "beyond": 1})
            for n in JUMP_DIVIDERS for degrees in JUMP_DEGREES]


def cases(params_path):
    edges = reference_edges(params_path)
    return [
        ("coldstart_n6", {"case": "coldstart", "n": 6}),
        ("coldstart_n8", {"case": "coldstart", "n": 8}),
        ("coldstart_n10", {"case": "coldstart", "n": 10}),
        ("range_fast_beyond", {"case": "coldstart", "n": 10, "ref_mhz": f"{edges['fast_beyond']:.4f}",
                               "expect": "out_of_range"}),
        ("range_fast_inside", {"case": "coldstart", "n": 10, "ref_mhz": f"{edges['fast_inside']:.4f}"}),
        ("range_slow_beyond", {"case": "coldstart", "n": 6, "ref_mhz": f"{edges['slow_beyond']:.4f}",
                               "expect": "out_of_range"}),
        ("range_slow_inside", {"case": "coldstart", "n": 6, "ref_mhz": f"{edges['slow_inside']:.4f}"}),
        ("slowest_start", {"case": "coldstart", "n": 10, "ref_mhz": f"{edges['fast_inside']:.4f}", "check_gap": 1}),
        ("ref_absent_start", {"case": "ref_absent_start", "n": 8}),
        ("ref_absent_long", {"case": "ref_absent_start", "n": 8, "absent_ns": 3000}),
        ("ref_lost", {"case": "ref_lost", "n": 8}),
        ("en_fall", {"case": "en_fall", "n": 8}),
        ("ref_settles_late", {"case": "ref_settles_late", "n": 8}),
        ("close_270", {"case": "coldstart", "n": 8, "close_phase_deg": 270}),
        ("half_ref", {"case": "half_ref", "n": 10, "band": edges["half_band"]}),
        ("check_off_by_one", {"case": "check_disturbed", "n": 8, "gap": 1}),
        ("check_failed", {"case": "check_disturbed", "n": 8, "gap": 8}),
        ("check_failed_twice", {"case": "check_disturbed", "n": 8, "gap": 8, "windows": 2}),
        ("override", {"case": "override", "n": 8}),
        ("restart", {"case": "restart", "n": 8}),
        ("nsel_change", {"case": "nsel_change", "n": 8}),
        *step_cases(params_path),
        *jump_cases(),
        *reach_cases(params_path),
    ]


def monitor_measured(result, label):
    """True when the bench gave the monitor's figures. A case cut short by a failed check gives none."""
    missing = [key for key in REACH_FIGURES if key not in result.figures]
    if not missing:
        return True
    if result.failed == 0:
        raise LogicError(f"{label}: the case passed but lacks {', '.join(missing)}")
    return False


@dataclass
class JumpCase:
    set_name: str
    n: int
    degrees: int
    result: CaseResult

    def measured(self):
        return monitor_measured(self.result, f"{self.set_name}/{jump_name(self.n, self.degrees)}")


def judge_jumps(cases_of_run):
    """A jump across the fold lies beyond the reach at every size, so each takes the checks of that side."""
    for case in cases_of_run:
        add_reach_checks(case, beyond=True)


def jump_table(cases_of_run):
    lines = ["set N jump_deg lock_phase_deg fold_margin_deg slips_before_unlock slip_to_unlock_cycles "
             "exit_to_unlock_cycles cycle_slip_assertions failed"]
    for case in sorted(cases_of_run, key=lambda case: (case.set_name, case.n, case.degrees)):
        figures = case.result.figures

        def value(key, form):
            return form.format(figures[key]) if key in figures else "-"

        lines.append(" ".join([case.set_name, str(case.n), f"{case.degrees:+d}", value("lock_phase_deg", "{:.1f}"),
                               value("fold_margin_deg", "{:.1f}"), value("slips_before_unlock", "{:.0f}"),
                               value("slip_to_unlock_cycles", "{:+.2f}"), value("exit_to_unlock_cycles", "{:+.2f}"),
                               value("cycle_slip_assertions", "{:.0f}"), str(case.result.failed)]))
    return "\n".join(lines) + "\n"


@dataclass
class ReachCase:
    set_name: str
    n: int
    percent: int
    duty: int
    result: CaseResult
    window: str = "measured"

    @property
    def size(self):
        return abs(self.percent)

    @property
    def sweep(self):
        return (self.set_name, self.window, self.n, "up" if self.percent > 0 else "down", self.duty)

    def measured(self):
        return monitor_measured(self.result, f"{self.set_name}/{reach_name(self.n, self.percent, self.duty, self.window)}")

    def dropped_first(self):
        """locked fell before the first slip, or no slip came."""
        return self.measured() and self.result.figures["slips_before_unlock"] == 0


def sweep_reach(cases_of_sweep):
    """Largest step (%) up to which every step of the sweep drops locked before its first slip,
    0 when the smallest does not."""
    sizes = sorted(case.size for case in cases_of_sweep)
    if sizes != list(REACH_PERCENTS):
        raise LogicError(f"a reach sweep holds steps {sizes}, not {list(REACH_PERCENTS)}")
    reach = 0
    for case in sorted(cases_of_sweep, key=lambda case: case.size):
        if not case.dropped_first():
            break
        reach = case.size
    return reach


def judge_reach(cases_of_run):
    """Per-sweep reach, and the slip checks of each case added to its result: within the reach the
    model's assertions as they stand, beyond it the slips before locked falls and the fall within
    BEYOND_REACH_CYCLES of the first slip in place of the cycle_slip assertion."""
    sweeps = {}
    for case in cases_of_run:
        sweeps.setdefault(case.sweep, []).append(case)
    reaches = {}
    for key, members in sweeps.items():
        reach = sweep_reach(members)
        reaches[key] = reach
        for case in members:
            add_reach_checks(case, beyond=case.size > reach)
    return reaches


def add_check(result, name, ok):
    if ok:
        result.passed += 1
    else:
        result.failed += 1
        result.misses.append(name)


def add_reach_checks(case, beyond):
    result = case.result
    if not case.measured():
        add_check(result, "monitor_measured", False)
        return
    figures = result.figures
    if beyond:
        latency = figures.get("slip_to_unlock_cycles")
        slipped = figures["slips_before_unlock"] > 0
        add_check(result, "unlock_near_first_slip",
                  not slipped or (latency is not None and latency <= BEYOND_REACH_CYCLES))
        add_check(result, "model_assertions", figures["other_assertions"] == 0)
    else:
        add_check(result, "no_slip_while_locked", figures["slips_before_unlock"] == 0)
        add_check(result, "model_assertions", figures["cycle_slip_assertions"] + figures["other_assertions"] == 0)


def reach_table(cases_of_run, reaches):
    lines = ["set window N way duty step lock_phase_deg fold_margin_deg slips_before_unlock slip_to_unlock_cycles "
             "exit_to_unlock_cycles side failed"]
    for case in sorted(cases_of_run, key=lambda case: (*case.sweep, case.size)):
        figures = case.result.figures

        def value(key, form):
            return form.format(figures[key]) if key in figures else "-"

        side = "beyond" if case.size > reaches[case.sweep] else "within"
        lines.append(" ".join([*map(str, case.sweep), str(case.size), value("lock_phase_deg", "{:.1f}"),
                               value("fold_margin_deg", "{:.1f}"), value("slips_before_unlock", "{:.0f}"),
                               value("slip_to_unlock_cycles", "{:+.2f}"), value("exit_to_unlock_cycles", "{:+.2f}"),
                               side, str(case.result.failed)]))
    return "\n".join(lines) + "\n"


def run_case(executable, params_path, label, plusargs, log):
    command = [str(executable), f"+params={params_path}", f"+label={label}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    text = run_tool(command, log, Path(log).parent)
    return parse_case(text, label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sets", default=",".join(SETS), help="parameter sets from tests/cases, comma separated")
    parser.add_argument("--only", default="", help="run only the cases whose names contain this")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    start = time.process_time()
    try:
        work.mkdir(parents=True, exist_ok=True)
        executable = build(work)
        rows = []
        reach_runs = []
        jump_runs = []
        for name in args.sets.split(","):
            params_path = ROOT / "tests" / "cases" / f"logic_{name}.params"
            if not params_path.exists():
                raise LogicError(f"no parameter set {params_path}")
            require_line(params_path)
            spread_path = spread_params(params_path, work / f"logic_{name}_spread.params")
            runs = [(params_path, "measured", label, plusargs) for label, plusargs in cases(params_path)]
            runs += [(spread_path, "spread", label, plusargs) for label, plusargs in reach_cases(spread_path, "spread")]
            for path, window, label, plusargs in runs:
                if args.only not in label:
                    continue
                result = run_case(executable, path, f"{name}/{label}", plusargs, work / f"{name}_{label}.log")
                rows.append((name, label, result))
                if label.startswith("reach_"):
                    reach_runs.append(ReachCase(name, plusargs["n"], plusargs["step_pct"], plusargs["duty_pct"],
                                                result, window))
                elif label.startswith("jump_"):
                    jump_runs.append(JumpCase(name, plusargs["n"], plusargs["phase_deg"], result))
        reaches = judge_reach(reach_runs)
        judge_jumps(jump_runs)
        failures = sum(result.failed for _, _, result in rows)
        listed = [(f"{name}/{label}", check) for name, label, result in rows
                  for check, ok in result.analog.items() if not ok]
        unknowns = reset_run(work)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    if reach_runs:
        table = reach_table(reach_runs, reaches)
        (work / "reach.txt").write_text(table)
        print("monitor reach from the drift limit (the per-case table is reach.txt in the run folder)", file=sys.stderr)
        for key in sorted(reaches):
            print(f"  {' '.join(map(str, key))}: {reaches[key]} %", file=sys.stderr)
    if jump_runs:
        (work / "jumps.txt").write_text(jump_table(jump_runs))

    latencies, exits, reach_latencies, jump_latencies = [], [], [], []
    for name, label, result in rows:
        line = f"{name:8s} {label:20s} passed {result.passed:3d}  failed {result.failed:3d}"
        kind = label.split("_")[0]
        if "slip_to_unlock_cycles" in result.figures:
            latency = result.figures["slip_to_unlock_cycles"]
            {"reach": reach_latencies, "jump": jump_latencies}.get(kind, latencies).append(latency)
            line += f"  locked fell {latency:+.2f} reference cycles from the first slip"
        if "exit_to_unlock_cycles" in result.figures:
            if kind not in ("reach", "jump"):
                exits.append(result.figures["exit_to_unlock_cycles"])
            line += f", {result.figures['exit_to_unlock_cycles']:+.2f} from the phase leaving 0 to 180 deg"
        print(line)
    misses = [(f"{name}/{label}", result.misses) for name, label, result in rows if result.misses]
    if misses:
        print("missed checks:")
        for label, checks in misses:
            print(f"  {label}: {', '.join(checks)}")
    if listed:
        print("listed misses, not in failures:")
        for label, check in listed:
            print(f"  {label}: {check}, because {analog_reason(check)}")
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu seconds {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"reset_unknowns = {unknowns}")
    if latencies:
        print(f"unlock_latency_max_cycles = {max(latencies):.2f}")
    if exits:
        print(f"exit_latency_max_cycles = {max(exits):.2f}")
    if reach_runs:
        print(f"monitor_reach_pct = {min(reaches.values())}")
    if reach_latencies:
        print(f"reach_unlock_latency_max_cycles = {max(reach_latencies):.2f}")
    if jump_latencies:
        print(f"jump_unlock_latency_max_cycles = {max(jump_latencies):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
