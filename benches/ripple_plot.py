#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import ROOT, PlotError, Run, figure, need, read_trace, save  # noqa: E402

TRACE_HEADER = ["time_ns", "vc_single_v", "vc_pair_v"]


def read_ripple(path):
    return read_trace(path, TRACE_HEADER)


def plot_ripple(run, out):
    if run.bench != "pair_ripple":
        raise PlotError(f"{run.folder}: a {run.bench} run, not pair_ripple")
    time, single, pair = read_ripple(need(run.work / "ripple_trace_90.csv"))
    pyplot, fig, axes = figure()
    for label, trace in (("one XOR", single), ("pair", pair)):
        middle = sum(trace) / len(trace)
        axes.plot(time, [1e3 * (v - middle) for v in trace], linewidth=1, label=label)
    axes.set_xlabel("time in the window (ns)")
    axes.set_ylabel("vc about its mean (mV)")
    axes.set_title(f"vc ripple at 90 deg, {run.corner}, commit {run.commit} (schematic)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    path = out / f"ripple_{run.corner}.png"
    save(pyplot, fig, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="vc ripple of one detector against the pair.")
    parser.add_argument("run", type=Path, help="run folder of the pair_ripple bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    path = plot_ripple(Run(arguments.run), arguments.out)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"ripple_plot: {error}", file=sys.stderr)
        sys.exit(1)
