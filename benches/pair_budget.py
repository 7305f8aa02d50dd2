#!/usr/bin/env python3
"""Time the recorded phase-step decks of a core with one detector and of the core with the pair."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = "jinrel_core"
PAIR = ("quad_pd", "pair_steer")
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
    counts = {CORE: area.totals(cells, CORE)["devices"]}
    for block in PAIR:
        counts[block] = area.totals(cells, block)["devices"]
    for item in cells["quad_pd"]:
        if item[0] == "x":
            counts.setdefault(item[1], area.totals(cells, item[1])["devices"])
    counts["pair_own"] = sum(1 for item in cells["quad_pd"] if item[0] == "device")
    counts["core_without_pair"] = counts[CORE] - sum(counts[block] for block in PAIR)
    return counts


def rewrite(text, stop_ns, data, tag):
    # the recorded deck with its own includes, stopped early if asked
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+(\S+)", line, re.I)
        if found and not Path(found.group(1)).is_file():
            raise BudgetError(f"the recorded deck includes {found.group(1)}, which is missing")
        if line.startswith(".tran ") and stop_ns is not None:
            words = line.split()
            words[2] = f"{stop_ns:g}n"
            line = " ".join(words)
        elif line.startswith("wrdata "):
            words = line.split()
            words[1] = data
            line = " ".join(words)
        lines.append(line)
    if not any(line.startswith(".tran ") for line in lines):
        raise BudgetError("the recorded deck has no .tran line")
    title = lines[0] + (f", first {stop_ns:g} ns" if stop_ns is not None else "") + f", {tag}"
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
    parser.add_argument("single", type=Path, help="a loop bench corner folder of the core with one detector")
    parser.add_argument("pair", type=Path, help="a loop bench corner folder of the core with the pair")
    parser.add_argument("out", type=Path, help="run folder of this measurement")
    parser.add_argument("--stop-ns", type=float, help="stop both decks early (ns)")
    parser.add_argument("--no-run", action="store_true", help="write the run folder and decks, and stop")
    arguments = parser.parse_args(argv)

    counts = device_counts()
    for name, count in counts.items():
        print(f"devices_{name} = {count}")
    print(f"devices_added_pct = {100 * (counts[CORE] - counts['core_without_pair']) / counts['core_without_pair']:.1f}")

    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (out / ".spiceinit").write_text("\n".join(SPICEINIT + (f"osdi {osdi}",)) + "\n")
    decks = {}
    for name, source, tag in (("loop_single", arguments.single, "one detector"),
                              ("loop_pair", arguments.pair, "quadrature pair")):
        recorded = (source.resolve() / "phase_step" / "loop.sp").read_text()
        decks[name] = rewrite(recorded, arguments.stop_ns, f"{name}.dat", tag)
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
