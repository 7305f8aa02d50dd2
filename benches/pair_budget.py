#!/usr/bin/env python3
"""Time the first nanoseconds of a recorded loop deck with and without the quadrature pair."""

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = "jinrel_core"
PAIR = "quad_pd"
PAIR_SAVES = ("v(xcore.vctl)", "v(xcore.pd_late)", "v(xcore.xquad.ref_late)", "v(xcore.xquad.div_late)")
PAIR_FILES = ("dll_line.sp", "dll_pump.sp", "quad_pd.sp")
COPIED = ("header.spice", "cells.spice", "kit_buffer.sp")
FROM_TREE = ("relax_osc.sp", "jinrel_core.sp")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

# ngspice's rusage lines
FIGURES = {
    "analysis_s": r"^Total analysis time \(seconds\) = ([\d.eE+-]+)",
    "iterations": r"^Total iterations = (\d+)",
    "timepoints": r"^Transient timepoints = (\d+)",
    "equations": r"^Circuit Equations = (\d+)",
}


class BudgetError(RuntimeError):
    pass


def device_counts():
    cells = area.parse(sorted((ROOT / "circuits").glob("*.sp")))
    counts = {CORE: area.totals(cells, CORE)["devices"], PAIR: area.totals(cells, PAIR)["devices"]}
    for item in cells[PAIR]:
        if item[0] == "x":
            counts.setdefault(item[1], area.totals(cells, item[1])["devices"])
    counts["pair_own"] = sum(1 for item in cells[PAIR] if item[0] == "device")
    return counts


def pair_core():
    # the core with the pair beside its detector, each detector into the filter through 2*R1
    core = (ROOT / "circuits" / "jinrel_core.sp").read_text()
    filter_line = "xfilter vss pd vc vcap loop_filter"
    if filter_line not in core:
        raise BudgetError(f"circuits/jinrel_core.sp has no line '{filter_line}'")
    core = core.replace(f"* {CORE}\n", f"* {CORE}_pair\n", 1)
    core = core.replace(f".subckt {CORE} ", f".subckt {CORE}_pair ", 1)
    core = core.replace(filter_line, "xquad vdd vss vbn vdd ref clk_div pd_late vctl quad_pd\n"
                        "xfilter vss pd pd_late vc vcap loop_filter_pair", 1)
    core = core.replace(f".ends {CORE}", "cpd_late pd_late vss {0.5f*wire_scale}\n"
                        "cvctl vctl vss {0.5f*wire_scale}\n" f".ends {CORE}_pair", 1)

    lines = []
    for line in (ROOT / "circuits" / "loop_filter.sp").read_text().splitlines():
        if line == "* loop_filter":
            line = "* loop_filter_pair"
        if re.match(r"^\.subckt loop_filter ", line):
            line = ".subckt loop_filter_pair vss in in_late vc vcap"
        found = re.match(r"^R1 in vc \{(.+)\}$", line)
        if found:
            line = f"R1 in vc {{2*{found.group(1)}}}\nR1_late in_late vc {{2*{found.group(1)}}}"
        lines.append(line)
    text = "\n".join(lines)
    if "R1_late" not in text:
        raise BudgetError("circuits/loop_filter.sp has no R1 from in to vc")
    return text + "\n" + core


def rewrite(text, out, stop_ns, data, pair, vctl):
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+(\S+)", line, re.I)
        if found:
            name = Path(found.group(1)).name
            if name in COPIED:
                line = f".include {out / name}"
            elif name in FROM_TREE:
                line = f".include {ROOT / 'circuits' / name}"
            else:
                raise BudgetError(f"the recorded deck includes {found.group(1)}, which is not known here")
            if pair and name == "jinrel_core.sp":
                line += "".join(f"\n.include {ROOT / 'circuits' / file}" for file in PAIR_FILES)
                line += f"\n.include {out / 'pair_core.sp'}"
        elif line.startswith(".tran "):
            words = line.split()
            words[2] = f"{stop_ns:g}n"
            line = " ".join(words)
        elif line.startswith("wrdata "):
            words = line.split()
            words[1] = data
            line = " ".join(words + list(PAIR_SAVES if pair else ()))
        elif pair and line.startswith(".save "):
            line = " ".join([line] + list(PAIR_SAVES))
        elif pair and line.startswith("xcore ") and line.endswith(f" {CORE}"):
            line += "_pair"
        elif pair and line.startswith(".ic "):
            line += f" v(xcore.vctl)={vctl:.4f}"
        lines.append(line)
    if pair and not any(line.endswith(f" {CORE}_pair") for line in lines):
        raise BudgetError("the recorded deck has no xcore instance of jinrel_core")
    title = lines[0] + f", first {stop_ns:g} ns" + (", quadrature pair" if pair else ", one detector")
    return "\n".join([title] + lines[1:]) + "\n"


def figures(log):
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in FIGURES.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise BudgetError(f"{log} has no '{name}' (rusage all missing or run aborted)")
        found[name] = float(match.group(1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="a loop bench corner folder, with phase_step/loop.sp")
    parser.add_argument("out", type=Path, help="run folder of this measurement")
    parser.add_argument("--stop-ns", type=float, default=40.0)
    parser.add_argument("--vctl", type=float, required=True, help="preset of the line control (V)")
    parser.add_argument("--no-run", action="store_true", help="write the run folder and decks, and stop")
    arguments = parser.parse_args(argv)

    counts = device_counts()
    for name, count in counts.items():
        print(f"devices_{name} = {count}")
    print(f"devices_added_pct = {100 * counts[PAIR] / counts[CORE]:.1f}")

    source = arguments.source.resolve()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in COPIED:
        shutil.copyfile(source / name, out / name)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (out / ".spiceinit").write_text("\n".join(SPICEINIT + (f"osdi {osdi}",)) + "\n")
    (out / "pair_core.sp").write_text(pair_core())

    recorded = (source / "phase_step" / "loop.sp").read_text()
    decks = {
        "loop_single": rewrite(recorded, out, arguments.stop_ns, "loop_single.dat", False, arguments.vctl),
        "loop_pair": rewrite(recorded, out, arguments.stop_ns, "loop_pair.dat", True, arguments.vctl),
    }
    if arguments.no_run:
        for name, text in decks.items():
            (out / f"{name}.sp").write_text(text)
        return

    # one thread a deck, both side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, out, name, text) for name, text in decks.items()}
        for name, run in runs.items():
            try:
                run.result()
            except SimulationError as error:
                raise BudgetError(str(error)) from None

    found = {name: figures(out / f"{name}.log") for name in decks}
    for name, values in found.items():
        for key, value in values.items():
            print(f"{name}_{key} = {value:g}")
    for key in ("analysis_s", "iterations"):
        print(f"pair_ratio_{key} = {found['loop_pair'][key] / found['loop_single'][key]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, area.AreaError, OSError) as error:
        print(f"pair_budget: {error}", file=sys.stderr)
        sys.exit(1)
