#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow, then slack, area and power."""

import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import LogicError, require_tool, run_tool  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "jinrel_ctrl.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
DESIGN = "jinrel_ctrl"
PLATFORM = "asap7"
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
TYPICAL = "TC_NLDM_LIB_FILES"
LAYOUT_FILES = ("6_final.odb", "6_final.gds", "6_final.def")
TIME_UNITS_NS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}


class FlowError(RuntimeError):
    pass


VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_END = "[INFO DRT-0198] Complete detail routing."
UNITS_LINE = re.compile(r"\s*time (\S+)\s*")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
POWER_HEADER = re.compile(r"\s+Power\s+Power\s+Power\s+Power \(Watts\)")
POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s+\S+%)?")
LAYOUT_LINE = re.compile(r"layout cells (\d+) cell_area_um2 (\S+) core_area_um2 (\S+)")
REPORT_END = "report complete"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def parse_route_log(text):
    """Violations left by the detailed router after its last iteration."""
    counts = [int(match.group(1)) for match in VIOLATIONS_LINE.finditer(text)]
    if ROUTE_END not in text:
        raise FlowError("route log: the detailed router did not complete")
    if not counts:
        raise FlowError("route log: no violation count")
    return counts[-1]


def parse_drc_report(text):
    """Violations listed in the detailed router's final report (empty when clean)."""
    count = 0
    for index, line in enumerate(text.splitlines(), start=1):
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and count == 0:
            raise FlowError(f"route report: unexpected line {index} before any violation: {line!r}")
    return count


def time_scale(text):
    units = [match.group(1) for line in text.splitlines() if (match := UNITS_LINE.fullmatch(line))]
    if len(units) != 1:
        raise FlowError(f"report: expected one time unit line, found {len(units)}")
    if units[0] not in TIME_UNITS_NS:
        raise FlowError(f"report: unknown time unit {units[0]!r}")
    return TIME_UNITS_NS[units[0]]


def require_end(text, label):
    if REPORT_END not in text.splitlines():
        raise FlowError(f"{label}: the report did not complete")


def parse_timing(text, label):
    """Worst setup and hold slack in ns, with the constraint check required clean."""
    require_end(text, label)
    lines = text.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError(f"{label}: no check_setup section") from None
    problems = [line for line in lines[begin + 1:end] if line.strip()]
    if problems:
        raise FlowError(f"{label}: check_setup is not clean: " + " | ".join(problems[:6]))
    scale = time_scale(text)
    slack = {}
    for line in lines:
        match = SLACK_LINE.fullmatch(line.strip())
        if match is None:
            if line.startswith("worst slack"):
                raise FlowError(f"{label}: garbled slack line {line!r}")
            continue
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slack:
            raise FlowError(f"{label}: repeated {kind} slack line")
        slack[kind] = number(match.group(2), f"{label} {kind} slack") * scale
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"{label}: no {kind} slack")
    return slack


def worst_slack(slack):
    return min(slack.values())


def parse_power(text):
    """Total power in mW and the layout's cell count and areas."""
    require_end(text, "power")
    lines = text.splitlines()
    if not any(POWER_HEADER.fullmatch(line) for line in lines):
        raise FlowError("power: no power table in watts")
    totals = [match for line in lines if (match := POWER_TOTAL.fullmatch(line.strip()))]
    if len(totals) != 1:
        raise FlowError(f"power: expected one Total line, found {len(totals)}")
    internal, switching, leakage, total = (number(value, "power") for value in totals[0].group(1, 2, 3, 4))
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.002 * total:
        raise FlowError(f"power: the Total line does not add up: {totals[0].group(0)!r}")
    layouts = [match for line in lines if (match := LAYOUT_LINE.fullmatch(line.strip()))]
    if len(layouts) != 1:
        raise FlowError(f"power: expected one layout line, found {len(layouts)}")
    cells = int(layouts[0].group(1))
    cell_area = number(layouts[0].group(2), "cell area")
    core_area = number(layouts[0].group(3), "core area")
    if cells == 0 or not 0 < cell_area < core_area:
        raise FlowError(f"power: implausible layout line {layouts[0].group(0)!r}")
    return {"power_mw": total * 1e3, "cell_count": cells, "cell_area_um2": cell_area, "core_area_um2": core_area}


def parse_print(text, variable):
    """Files of one make variable, from the flow's print target."""
    for line in text.splitlines():
        if line.startswith(variable + ":"):
            files = line.split(":", 1)[1].split()
            if not files:
                raise FlowError(f"{variable} is empty")
            return files
    raise FlowError(f"the flow printed no {variable}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow's folder")
    return Path(home)


def read_file(path, label):
    if not path.is_file():
        raise FlowError(f"{label}: {path} is missing")
    return path.read_text(errors="replace")


def make_command(work, *targets):
    return [require_tool("make"), "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def library_files(work, variable):
    text = run_tool(make_command(work, "-s", f"print-{variable}"), work / f"print_{variable}.log", work)
    files = parse_print(text, variable)
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{variable} names a missing file {path}")
    return files


def report(work, results, kind, libraries, label):
    env = dict(os.environ, JINREL_LIBS=" ".join(libraries), JINREL_ODB=str(results / "6_final.odb"),
               JINREL_SDC=str(SDC), JINREL_SPEF=str(results / "6_final.spef"), JINREL_REPORT=kind)
    command = [require_tool("openroad"), "-no_init", "-threads", "1", "-exit", str(REPORT_TCL)]
    return run_tool(command, work / f"report_{label}.log", work, env)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    start = time.process_time()
    try:
        work.mkdir(parents=True, exist_ok=True)
        orfs = work / "orfs"

        # make would reuse the steps of an earlier run in the same folder
        shutil.rmtree(orfs, ignore_errors=True)
        run_tool(make_command(orfs, "finish"), work / "flow.log", work)
        results = orfs / "results" / PLATFORM / DESIGN / "base"
        logs = orfs / "logs" / PLATFORM / DESIGN / "base"
        reports = orfs / "reports" / PLATFORM / DESIGN / "base"

        violations = parse_route_log(read_file(logs / "5_2_route.log", "route log"))
        listed = parse_drc_report(read_file(reports / "5_route_drc.rpt", "route report"))
        if listed != violations:
            raise FlowError(f"the route log gives {violations} violations and its report lists {listed}")
        for name in LAYOUT_FILES + ("6_final.spef",):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")
        for name in LAYOUT_FILES:
            shutil.copy2(results / name, work / name)

        slack = {}
        for corner, variable in CORNERS.items():
            text = report(work, results, "timing", library_files(work, variable), corner)
            slack[corner] = parse_timing(text, f"{corner} corner")
        typical = parse_power(report(work, results, "power", library_files(work, TYPICAL), "typical"))
    except (FlowError, LogicError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, values in slack.items():
        print(f"{corner} corner, 5 % derate: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns")
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu seconds {cpu:.1f}")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst_slack(slack['slow']):.4f}")
    print(f"slack_fast_ns = {worst_slack(slack['fast']):.4f}")
    print(f"cell_count = {typical['cell_count']}")
    print(f"cell_area_um2 = {typical['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {typical['core_area_um2']:.2f}")
    print(f"power_mw = {typical['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
