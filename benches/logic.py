#!/usr/bin/env python3
"""Logic bench: the controller around the loop model, and its reset run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_sim import ModelError, read_params  # noqa: E402

SETS = ("tt", "ss_hot", "ff_cold")
RANGE_MARGIN = 0.03
HALF_REF_MHZ = 125.0


class LogicError(RuntimeError):
    pass


CHECK_LINE = re.compile(r"check (\S+) (\S+) (pass|fail)( .*)?")
CASE_LINE = re.compile(r"case (\S+) passed (\d+) failed (\d+)")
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


def parse_case(text, label):
    """Passed and failed checks of one bench run, with every line of the protocol checked."""
    passed = failed = 0
    summary = None
    complete = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("check "):
            match = CHECK_LINE.fullmatch(line)
            if match is None:
                raise LogicError(f"{label}: garbled check line {number}: {line!r}")
            if match.group(3) == "pass":
                passed += 1
            else:
                failed += 1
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
    if summary != (passed, failed):
        raise LogicError(f"{label}: summary {summary} does not match the checks ({passed}, {failed})")
    if passed + failed == 0:
        raise LogicError(f"{label}: the bench made no check")
    return passed, failed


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


def reference_edges(params_path):
    """Reference frequencies (MHz) just inside and beyond the reach of the bands."""
    try:
        params = read_params(params_path)
    except ModelError as error:
        raise LogicError(str(error)) from error
    values = [f for curve in params["f_osc"].values() for f in curve]
    fastest, slowest = max(values), min(values)
    middle = {band: curve[len(curve) // 2] for band, curve in params["f_osc"].items()}
    half_band = min(middle, key=lambda band: abs(middle[band] - 10 * HALF_REF_MHZ * 1e6))
    return {
        "fast_inside": fastest * (1 - RANGE_MARGIN) / 10 / 1e6,
        "fast_beyond": fastest * (1 + RANGE_MARGIN) / 10 / 1e6,
        "slow_inside": slowest * (1 + RANGE_MARGIN) / 6 / 1e6,
        "slow_beyond": slowest * (1 - RANGE_MARGIN) / 6 / 1e6,
        "half_band": half_band,
    }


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
        ("ref_absent_start", {"case": "ref_absent_start", "n": 8}),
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
    ]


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
        failures = 0
        rows = []
        for name in args.sets.split(","):
            params_path = ROOT / "tests" / "cases" / f"logic_{name}.params"
            if not params_path.exists():
                raise LogicError(f"no parameter set {params_path}")
            for label, plusargs in cases(params_path):
                if args.only not in label:
                    continue
                passed, failed = run_case(executable, params_path, f"{name}/{label}", plusargs,
                                          work / f"{name}_{label}.log")
                rows.append((name, label, passed, failed))
                failures += failed
        unknowns = reset_run(work)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, label, passed, failed in rows:
        print(f"{name:8s} {label:20s} passed {passed:3d}  failed {failed:3d}")
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu seconds {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
