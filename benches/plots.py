#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
LAYOUT_PIXELS = 600
TUNING_CORNERS = ("tt", "ss_hot", "ff_cold")
SPECTRUM_RATIO = 8


class PlotError(RuntimeError):
    pass


# run folders

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise PlotError(f"{self.folder}: no such run folder")
        self.commit = read_commit(self.folder / "commit")
        self.bench, self.corner, self.work = bench_of(self.folder)

    @property
    def name(self):
        return self.folder.resolve().name


def read_commit(path):
    # signoff records no commit, so whoever starts the run writes it beside the run's output
    try:
        text = path.read_text().strip()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file (write the commit of the run there, "
                        "e.g. git rev-parse --short HEAD)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise PlotError(f"{path}: {text[:60]!r} is not a commit id")
    return text


def bench_of(folder):
    spec = folder / "spec"
    found = sorted(path for path in spec.glob("*/*") if path.is_dir()) if spec.is_dir() else []
    if len(found) == 1:
        return found[0].parent.name, found[0].name, found[0]
    if len(found) > 1:
        raise PlotError(f"{folder}: holds {len(found)} bench runs, one expected")
    raise PlotError(f"{folder}: no bench run under spec/")


def need(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def rows_of(path, header):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    if not rows:
        raise PlotError(f"{path}: empty")
    if header is not None and rows[0] != header:
        raise PlotError(f"{path}: header {','.join(rows[0])!r}, expected {','.join(header)!r}")
    if len(rows) < 2:
        raise PlotError(f"{path}: no data rows")
    return rows


def value(text, path, line):
    try:
        number = float(text)
    except ValueError:
        raise PlotError(f"{path}, line {line}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise PlotError(f"{path}, line {line}: {text!r} is not finite")
    return number


# readers

def read_bands(path):
    path = Path(path)
    rows = rows_of(path, None)
    header = rows[0]
    shares = []
    for name in header[1:]:
        match = re.fullmatch(r"f_ghz_vc([0-9.]+)", name)
        if not match:
            raise PlotError(f"{path}: column {name!r} is not f_ghz_vcSHARE")
        shares.append(value(match.group(1), path, 1))
    if header[0] != "band" or len(shares) < 2 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise PlotError(f"{path}: header {','.join(header)!r} is not band and rising shares of the supply")
    bands = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}, line {line}: {len(row)} fields, expected {len(header)}")
        if not re.fullmatch(r"\d+", row[0]):
            raise PlotError(f"{path}, line {line}: band {row[0]!r} is not a band number")
        band = int(row[0])
        if band in bands:
            raise PlotError(f"{path}, line {line}: band {band} given twice")
        frequency = [value(text, path, line) for text in row[1:]]
        if any(f <= 0 for f in frequency):
            raise PlotError(f"{path}, line {line}: a frequency that is not positive")
        bands[band] = frequency
    return shares, bands


TRACE_HEADER = ["time_ns", "phase_error_deg", "vc_v"]


def read_trace(path, header=TRACE_HEADER):
    path = Path(path)
    rows = rows_of(path, header)
    columns = [[] for _ in header]
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}, line {line}: {len(row)} fields, expected {len(header)}")
        for column, text in zip(columns, row):
            column.append(value(text, path, line))
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: times do not increase")
    return tuple(columns)


SPECTRUM_HEADER = ["n", "source", "offset_hz", "dbc_hz"]


def read_spectrum(path):
    path = Path(path)
    rows = rows_of(path, SPECTRUM_HEADER)
    found = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise PlotError(f"{path}, line {line}: {len(row)} fields, expected 4")
        if not re.fullmatch(r"\d+", row[0]) or not row[1]:
            raise PlotError(f"{path}, line {line}: {row[0]!r} and {row[1]!r} are not a ratio and a source")
        curve = found.setdefault(int(row[0]), {}).setdefault(row[1], ([], []))
        offset = value(row[2], path, line)
        if offset <= 0 or (curve[0] and offset <= curve[0][-1]):
            raise PlotError(f"{path}, line {line}: offset {row[2]} does not rise from the one before")
        curve[0].append(offset)
        curve[1].append(value(row[3], path, line))
    for n, sources in found.items():
        if "total" not in sources:
            raise PlotError(f"{path}: no total for N = {n}")
        if len({len(offsets) for offsets, _ in sources.values()}) != 1:
            raise PlotError(f"{path}: the sources of N = {n} have different offset grids")
    return found


# plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot, *pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)


def plot_tuning(run, out):
    shares, bands = read_bands(need(run.work / "bands.csv"))
    pyplot, fig, axes = figure()
    colours = pyplot.get_cmap("viridis")
    for band in sorted(bands):
        axes.plot(shares, bands[band], marker=".", color=colours(band / max(15, max(bands))), label=str(band))
    axes.set_xlabel("vc (share of VDD)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves at {run.corner} (schematic)")
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    path = out / f"tuning_{run.corner}.png"
    save(pyplot, fig, path)
    return path


def plot_lock(run, out):
    folder = run.work / "phase_step"
    traces = {tag: read_trace(need(folder / f"loop_trace_{tag}.csv")) for tag in ("schematic", "model")}
    pyplot, fig, axes = figure()
    lower = axes.twinx()
    styles = {"schematic": "-", "model": "--"}
    for tag, (time, phase, vc) in traces.items():
        since = [t - time[0] for t in time]
        axes.plot(since, phase, styles[tag], color="tab:blue", label=f"phase error, {tag}")
        lower.plot(since, [1e3 * v for v in vc], styles[tag], color="tab:orange", label=f"vc, {tag}")
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("phase error (deg)", color="tab:blue")
    lower.set_ylabel("vc at the reference edge (mV)", color="tab:orange")
    axes.set_title(f"45 deg phase step, N = 8 at {run.corner}: transistors and model")
    lines = axes.get_lines() + lower.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    path = out / f"lock_{run.corner}.png"
    save(pyplot, fig, path)
    return path


def plot_spectrum(run, out):
    found = read_spectrum(need(run.work / "jitter" / "jitter_spectrum.csv"))
    if SPECTRUM_RATIO not in found:
        raise PlotError(f"{run.work / 'jitter' / 'jitter_spectrum.csv'}: no curves for N = {SPECTRUM_RATIO}")
    pyplot, fig, axes = figure()
    for source, (offsets, levels) in found[SPECTRUM_RATIO].items():
        if source == "total":
            continue
        axes.semilogx(offsets, levels, linewidth=1, label=source)
    others = iter((":", "--", "-."))
    for n in sorted(found):
        offsets, levels = found[n]["total"]
        axes.semilogx(offsets, levels, color="black", linewidth=2 if n == SPECTRUM_RATIO else 1,
                      linestyle="-" if n == SPECTRUM_RATIO else next(others, ":"), label=f"total, N = {n}")
    totals = [level for n in found for level in found[n]["total"][1]]
    axes.set_ylim(min(totals) - 40, max(totals) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source, N = {SPECTRUM_RATIO} at {run.corner} (estimate)")
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    path = out / f"phase_noise_{run.corner}.png"
    save(pyplot, fig, path)
    return path


RENDER = """
import sys
import klayout.lay as lay
layout, properties, image, pixels = sys.argv[1:5]
view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(layout, True)
if properties:
    view.load_layer_props(properties)
view.max_hier()

# routing metal and the die outline only, so that the image stays readable and small. The
# kit's metal colours are all near white, so each metal gets a colour of its own.
colours = {19: 0x4f7fff, 20: 0xff5050, 30: 0x40c040, 40: 0xffc020, 50: 0xc060ff, 60: 0x40d0d0,
           70: 0xff80c0, 235: 0xffffff}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = node.source_layer in colours and node.source_datatype in (0, 5)
    if node.visible:
        node.fill_color = node.frame_color = colours[node.source_layer]
    if node.source_layer == 235:
        node.dither_pattern = 1
    view.set_layer_properties(layers, node)
    layers.next()
view.zoom_fit()
view.save_image(image, int(pixels), int(pixels))
"""


def layer_properties():
    home = os.environ.get("FLOW_HOME")
    if not home:
        return ""
    found = sorted(Path(home, "platforms", "asap7").rglob("*.lyp"))
    return str(found[0]) if found else ""


def plot_layout(run, out):
    layout = need(run.work / "6_final.gds")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, so no Python with the klayout module is known")
    path = out / "layout_controller.png"
    command = [python, "-c", RENDER, str(layout), layer_properties(), str(path), str(LAYOUT_PIXELS)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PlotError(f"KLayout render of {layout} failed: {error}") from None
    if result.returncode != 0 or not path.is_file():
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise PlotError(f"KLayout render of {layout} failed: {detail[-1] if detail else result.returncode}")
    return path


# runs.md

SOURCES = {"osc": "schematic", "loop": "schematic and model", "model": "estimate", "flow": "layout"}
PLOTTERS = {"osc": plot_tuning, "loop": plot_lock, "model": plot_spectrum, "flow": plot_layout}


def record(made, out):
    lines = [
        "# Plot sources",
        "",
        "Generated by `python3 benches/plots.py` from the run folders named below. Edit the generator, not "
        "this file.",
        "",
        "| Plot | Bench | Corner | Commit | Run folder | Source |",
        "|---|---|---|---|---|---|",
    ]
    for path, run in made:
        lines.append(f"| {path.name} | {run.bench} | {run.corner or 'none'} | {run.commit} | {run.name} "
                     f"| {SOURCES[run.bench]} |")
    (out / "runs.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from the benches' run folders.")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the osc, loop, model and flow benches")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args(argv)

    runs = [Run(folder) for folder in arguments.runs]
    for run in runs:
        if run.bench not in PLOTTERS:
            raise PlotError(f"{run.folder}: the {run.bench} bench gives no plot")
    tuning = sorted(run.corner for run in runs if run.bench == "osc")
    if tuning and tuning != sorted(TUNING_CORNERS):
        raise PlotError(f"osc runs at {', '.join(tuning)}, expected one each at {', '.join(TUNING_CORNERS)}")
    seen = [(run.bench, run.corner) for run in runs]
    if len(set(seen)) != len(seen):
        raise PlotError("two runs of the same bench at the same corner")

    arguments.out.mkdir(parents=True, exist_ok=True)
    made = [(PLOTTERS[run.bench](run, arguments.out), run) for run in runs]
    record(made, arguments.out)
    for path, _ in made:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
