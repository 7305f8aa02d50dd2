#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402
import loop_response  # noqa: E402
import model_sim  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

BANDS = 16
TAPS = 16
VC_SHARES = (0.3, 0.5, 0.7)
RATIOS = (6, 8, 10)
CLOSE_PHASES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)
MIDDLE_HALF_DEG = (72.0, 108.0)
STOP_US = 8

SETTLE_TAP = 8
SETTLE_STOP_NS = 400.0
SETTLE_FIT = (0.3, 0.03)
SETTLE_RUNS_TAU = 10

REF_HZ = 250e6
SUPPLY_STEP_V = -0.035
# the cold starts settle for about 4.6 us after the flag before their end phase is taken
SUPPLY_SETTLE_CYCLES = 1150
SUPPLY_HOLD_CYCLES = 150
SUPPLY_STOP_US = 6
SUPPLY_CASES = ("tied", "held")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run the bench through signoff)")
    return value


class Setup:
    def __init__(self):
        self.root = Path.cwd().resolve()
        self.work = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.corner = environment("SIGNOFF_CORNER")
        try:
            self.vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        self.parent = self.root / "circuits" / "relax_osc.sp"
        if not self.parent.is_file():
            raise BenchError(f"no {self.parent}; start from the project root")
        self.work.mkdir(parents=True, exist_ok=True)

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}"]

    def folder(self, name):
        path = self.work / name
        path.mkdir(parents=True, exist_ok=True)
        return path


# measurement helpers

def check_table(vc_points, f_osc, bands=BANDS):
    points = [float(v) for v in vc_points]
    if len(points) < 3:
        raise BenchError(f"the oscillator table has {len(points)} control voltages, at least 3 needed")
    if not all(math.isfinite(v) for v in points) or any(b <= a for a, b in zip(points, points[1:])):
        raise BenchError(f"the table's control voltages do not ascend: {points}")
    missing = [band for band in range(bands) if band not in f_osc]
    if missing:
        raise BenchError(f"the oscillator table has no band {', '.join(map(str, missing))}")
    for band in range(bands):
        row = [float(f) for f in f_osc[band]]
        if len(row) != len(points):
            raise BenchError(f"band {band} has {len(row)} frequencies for {len(points)} control voltages")
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise BenchError(f"band {band} holds a frequency that is not a positive number: {row}")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise BenchError(f"band {band}: frequency does not rise with vc ({row})")
    return points


def table_slope(vc_points, frequencies, vc):
    # derivative at vc of the parabola through the three table points nearest vc
    v = np.asarray(vc_points, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if len(v) < 3 or len(f) != len(v):
        raise BenchError("a table slope needs at least three points with one frequency each")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)) or np.any(np.diff(v) <= 0):
        raise BenchError(f"garbled table row: vc {list(v)}, f {list(f)}")
    if not math.isfinite(vc):
        raise BenchError(f"vc is not a number: {vc}")
    reach = 0.5 * (v[-1] - v[0])
    if vc < v[0] - reach or vc > v[-1] + reach:
        raise BenchError(f"vc = {vc:.4f} V lies far outside the table ({v[0]:.4f} to {v[-1]:.4f} V)")
    first = int(np.clip(np.searchsorted(v, vc) - 2, 0, len(v) - 3))
    if first + 3 < len(v) and abs(v[first + 3] - vc) < abs(v[first] - vc):
        first += 1
    x0, x1, x2 = v[first:first + 3]
    y0, y1, y2 = f[first:first + 3]
    return (y0 * (2 * vc - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * vc - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * vc - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def figure(run, name, what):
    if name not in run:
        raise BenchError(f"{what}: the model printed no {name}")
    try:
        value = float(run[name])
    except (TypeError, ValueError):
        raise BenchError(f"{what}: {name} = {run[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {name} = {value} is not finite")
    return value


def worst_lock_time(runs):
    if not runs:
        raise BenchError("no cold start ran")
    times = {key: figure(run, "lock_time_us", f"cold start {key}") for key, run in runs.items()}
    worst = max(times, key=times.get)
    return times[worst], worst


def supply_slope(points):
    # slope between two runs given as (vdd, f) pairs in either order
    if len(points) != 2:
        raise BenchError(f"a supply slope needs two runs, got {len(points)}")
    pairs = []
    for vdd, frequency in points:
        try:
            pair = (float(vdd), float(frequency))
        except (TypeError, ValueError):
            raise BenchError(f"a supply run is not a number: vdd {vdd!r}, f {frequency!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise BenchError(f"a supply run is not finite: vdd {vdd!r}, f {frequency!r}")
        pairs.append(pair)
    (vdd_low, f_low), (vdd_high, f_high) = sorted(pairs)
    if not vdd_high > vdd_low:
        raise BenchError(f"the two supply runs share vdd = {vdd_low} V")
    return (f_high - f_low) / (vdd_high - vdd_low)


def worst_step(steps):
    if not steps:
        raise BenchError("no supply step ran")
    for key, value in steps.items():
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"supply step {key}: excursion {value} is not a size")
    worst = max(steps, key=steps.get)
    return steps[worst], worst


def bandwidth_span(bandwidths):
    if not bandwidths:
        raise BenchError("no bandwidth was computed")
    for ratio, value in bandwidths.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"bandwidth at N = {ratio} is {value}")
    low = min(bandwidths, key=bandwidths.get)
    high = max(bandwidths, key=bandwidths.get)
    return bandwidths[low], low, bandwidths[high], high


def threshold(v, out, level, edge):
    found = crossings(v, out, level, edge)
    if len(found) != 1:
        raise BenchError(f"the output crosses {level:.4f} V {len(found)} times on its {edge} over the sweep, not once")
    return float(found[0])


def settling_time_constant(t, v, fit=SETTLE_FIT):
    # slope of log(error) where the error lies between fit[0] and fit[1] of the step
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    final = v[-1]
    step = final - v[0]
    if abs(step) <= 0:
        raise BenchError("the waveform does not move, so it has no time constant")
    error = (final - v) / step
    inside = (error <= fit[0]) & (error >= fit[1])
    if np.count_nonzero(inside) < 10:
        raise BenchError("fewer than 10 samples lie in the fitted part of the settling")
    # ringing or an overshoot would need a fit of more than one mode
    index = np.flatnonzero(inside)
    if np.any(np.diff(index) != 1) or np.any(error < -fit[1]):
        raise BenchError("the waveform does not settle monotonically")
    slope = np.polyfit(t[inside], np.log(error[inside]), 1)[0]
    if not slope < 0:
        raise BenchError("the fitted settling does not decay")
    return -1.0 / slope


def hold_resistance(tau, r2, c, c3):
    # hold_r whose slow mode in the model's hold equations (vc and vcap each pulled through
    # hold_r, R2 between them, the filter input open) has the time constant tau
    for name, value in (("tau", tau), ("r2", r2), ("c", c), ("c3", c3)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"hold resistance: {name} = {value} is not a positive number")

    def slow_tau(r):
        g, g2 = 1.0 / r, 1.0 / r2
        system = np.array([[-(g + g2) / c3, g2 / c3], [g2 / c, -(g + g2) / c]])
        return -1.0 / max(np.linalg.eigvals(system).real)

    low, high = 1e-3, 1e9
    if not slow_tau(low) < tau < slow_tau(high):
        raise BenchError(f"no hold resistance gives a time constant of {tau:.4g} s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if slow_tau(middle) < tau:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def outside_middle(phases, span=MIDDLE_HALF_DEG):
    return sum(1 for phase in phases if not span[0] <= phase <= span[1])


# block measurements

def oscillator_table(setup, shares):
    folder = setup.folder("osc")
    header, netlist, parent = str(setup.header), str(setup.netlist), str(setup.parent)
    trip = osc.trip_point(str(folder), header, netlist, parent, setup.vdd)
    table = {band: [] for band in range(BANDS)}
    for index, share in enumerate(shares):
        for band in range(BANDS):
            if index == 0:
                expected = osc.predict([table[faster][0] / 1e9 for faster in range(band)])
            elif band == 0:
                expected = table[band][-1] / 1e9
            else:
                # the band above has already run at this vc, so its rise with vc is known
                expected = table[band][-1] / 1e9 * table[band - 1][index] / table[band - 1][index - 1]
            sub = setup.folder(f"osc/band{band:02d}_vc{round(share * 100):02d}")
            found = osc.settled_run(str(sub), header, netlist, parent, setup.vdd, band, share * setup.vdd,
                                    expected, trip)
            if not found:
                raise BenchError(f"no settled oscillation in band {band} at vc = {share} VDD (see {sub})")
            table[band].append(found[0])
    return table


def detector_levels(setup):
    # every input pair once, through bench inverters, with the filter's vc held at mid-supply
    body = [
        "vsupply vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        ".subckt bench_inv a y vdd vss",
        "Np y a vdd vdd pmos_lvt l=42n nfin=2",
        "Nn y a vss vss nmos_lvt l=42n nfin=2",
        ".ends",
    ]
    cases = {"low_00": (0, 0), "high_10": (1, 0), "high_01": (0, 1), "low_11": (1, 1)}
    for name, (a, b) in cases.items():
        body += [
            f"xa_{name} {'0' if a else 'vdd'} a_{name} vdd 0 bench_inv",
            f"xb_{name} {'0' if b else 'vdd'} b_{name} vdd 0 bench_inv",
            f"xpd_{name} vdd 0 a_{name} b_{name} y_{name} xor_pd",
            f"xfilter_{name} 0 y_{name} mid vcap_{name} loop_filter",
            f"cwa_{name} a_{name} 0 {{0.5f*wire_scale}}",
            f"cwb_{name} b_{name} 0 {{0.5f*wire_scale}}",
            f"cwy_{name} y_{name} 0 {{0.5f*wire_scale}}",
        ]
    text = "\n".join(["model bench: detector levels into the filter"] + setup.includes() + [
        ".options rshunt=1e10",
    ] + body + [
        ".control",
        "op",
        "print " + " ".join(f"v(y_{name})" for name in cases),
        "echo model_bench_done",
        ".endc",
        ".end",
    ]) + "\n"
    report = simulate(setup.folder("detector"), "levels", text)
    levels = {name: printed(report, f"v(y_{name})", "detector levels") for name in cases}
    high = 0.5 * (levels["high_10"] + levels["high_01"])
    low = 0.5 * (levels["low_00"] + levels["low_11"])
    if not (high > 0.9 * setup.vdd and low < 0.1 * setup.vdd):
        raise BenchError(f"detector levels {high:.4f} and {low:.4f} V do not reach the rails")
    return high, low


def printed(report, name, what):
    if "model_bench_done" not in report:
        raise BenchError(f"{what}: ngspice did not reach the end of its control block")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", report, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} values of {name} in the log, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{what}: {name} = {found[0]!r} is not a number") from None


def load_sweep(path, names):
    # wrdata of a dc sweep names its first column v-sweep, which load_wrdata does not take
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    header = ["v-sweep"] + list(names)
    if not lines or lines[0].split() != header:
        raise BenchError(f"{path}: the header is not {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: short or garbled sweep")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: the swept value does not rise")
    return {name: table[:, column] for column, name in enumerate(header)}


def window_thresholds(setup):
    folder = setup.folder("window")
    text = "\n".join(["model bench: window comparator sweep"] + setup.includes() + [
        ".options rshunt=1e9",
        "vsupply vdd 0 {vdd}",
        "vc vc 0 0",
        "xwindow vdd 0 vc hi lo win_comp",
        "cw_vc vc 0 {0.5f*wire_scale}",
        "cw_hi hi 0 {0.5f*wire_scale}",
        "cw_lo lo 0 {0.5f*wire_scale}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"dc vc 0 {setup.vdd} 0.5m",
        "wrdata sweep.dat v(hi) v(lo)",
        "echo model_bench_done",
        ".endc",
        ".end",
    ]) + "\n"
    data = folder / "sweep.dat"
    if data.exists():
        data.unlink()
    report = simulate(folder, "sweep", text)
    if "model_bench_done" not in report:
        raise BenchError("window sweep: ngspice did not reach the end of its control block")
    columns = load_sweep(data, ["v(hi)", "v(lo)"])
    high = threshold(columns["v-sweep"], columns["v(hi)"], setup.vdd / 2, "rise")
    low = threshold(columns["v-sweep"], columns["v(lo)"], setup.vdd / 2, "fall")
    if not low < high:
        raise BenchError(f"window thresholds out of order: low {low:.4f} V, high {high:.4f} V")
    return high, low


def code_sources(name, code):
    return [f"rl{bit}_{name} l{bit}_{name} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(4)]


def hold_levels(setup):
    # open-circuit level of each tap, since the model adds the pull of R1 itself
    body = ["vsupply vdd 0 {vdd}"]
    for tap in range(TAPS):
        name = f"k{tap}"
        bits = " ".join(f"l{bit}_{name}" for bit in range(4))
        body += code_sources(name, tap)
        body.append(f"xhold_{name} vdd 0 vdd {bits} vc_{name} vcap_{name} vc_hold")
        body.append(f"cwvc_{name} vc_{name} 0 {{0.5f*wire_scale}}")
        body.append(f"cwvcap_{name} vcap_{name} 0 {{0.5f*wire_scale}}")
    text = "\n".join(["model bench: hold levels"] + setup.includes() + [".options rshunt=1e12"] + body + [
        ".control",
        "op",
        "print " + " ".join(f"v(vc_k{tap})" for tap in range(TAPS)),
        "print " + " ".join(f"v(vcap_k{tap})" for tap in range(TAPS)),
        "echo model_bench_done",
        ".endc",
        ".end",
    ]) + "\n"
    report = simulate(setup.folder("hold"), "levels", text)
    levels = []
    for tap in range(TAPS):
        vc = printed(report, f"v(vc_k{tap})", "hold levels")
        vcap = printed(report, f"v(vcap_k{tap})", "hold levels")
        if abs(vc - vcap) > 1e-3:
            raise BenchError(f"tap {tap}: vc {vc:.4f} V and vcap {vcap:.4f} V differ in hold")
        levels.append(vc)
    ideal = [setup.vdd * (0.3 + 0.4 * tap / (TAPS - 1)) for tap in range(TAPS)]
    worst = max(abs(level - target) for level, target in zip(levels, ideal))
    if worst > 0.05 * setup.vdd:
        raise BenchError(f"hold levels lie up to {1e3 * worst:.1f} mV from the ladder's ideal")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError(f"hold levels do not rise with the tap: {levels}")
    return levels


def hold_settling(setup):
    # vc and vcap start at 0 with the filter input open, hold rises at 2 ns
    folder = setup.folder("hold")
    name = "s"
    bits = " ".join(f"l{bit}_{name}" for bit in range(4))
    text = "\n".join(["model bench: hold settling"] + setup.includes() + [
        ".options method=trap rshunt=1e9 chgtol=1e-16",
        "vsupply vdd 0 {vdd}",
        "vhold hold_source 0 pwl(0 0 2n 0 2.05n {vdd})",
        "rhold hold_source hold 1k",
    ] + code_sources(name, SETTLE_TAP) + [
        f"xhold vdd 0 hold {bits} vc vcap vc_hold",
        "xfilter 0 in vc vcap loop_filter",
        "cw_hold hold 0 {0.5f*wire_scale}",
        "cw_in in 0 {0.5f*wire_scale}",
        "cw_vc vc 0 {0.5f*wire_scale}",
        "cw_vcap vcap 0 {0.5f*wire_scale}",
        ".ic v(vc)=0 v(vcap)=0 v(in)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran 0.1n {SETTLE_STOP_NS}n",
        "wrdata settle.dat v(vcap)",
        "echo model_bench_done",
        ".endc",
        ".end",
    ]) + "\n"
    data = folder / "settle.dat"
    if data.exists():
        data.unlink()
    report = simulate(folder, "settle", text)
    if "model_bench_done" not in report:
        raise BenchError("hold settling: ngspice did not reach the end of its control block")
    columns = load_wrdata(data)
    t = columns["time"]
    if t[-1] < SETTLE_STOP_NS * 1e-9 * (1 - 1e-6):
        raise BenchError(f"hold settling stopped at {t[-1]:.4g} s")
    after = t >= 2.05e-9
    tau = settling_time_constant(t[after], columns["v(vcap)"][after])
    if tau * SETTLE_RUNS_TAU > SETTLE_STOP_NS * 1e-9:
        raise BenchError(f"vcap settles with {1e9 * tau:.1f} ns, too slow for a {SETTLE_STOP_NS:.0f} ns run")
    return tau


def measure_blocks(setup, shares):
    blocks = {}
    blocks["pd_high"], blocks["pd_low"] = detector_levels(setup)
    blocks["win_hi"], blocks["win_lo"] = window_thresholds(setup)
    blocks["hold_level"] = hold_levels(setup)
    blocks["hold_tau"] = hold_settling(setup)
    blocks["vc_point"] = [share * setup.vdd for share in shares]
    blocks["f_osc"] = oscillator_table(setup, shares)
    check_table(blocks["vc_point"], blocks["f_osc"])
    return blocks


# model runs

def model_params(setup, blocks, loop_filter, hold_r):
    params = {"vdd": setup.vdd, "hold_r": hold_r}
    params.update(loop_filter)
    for name in ("pd_high", "pd_low", "win_hi", "win_lo", "vc_point", "f_osc", "hold_level"):
        params[name] = blocks[name]
    return params


def filter_values(netlist):
    try:
        found = model_sim.filter_from_netlist(str(netlist))
    except model_sim.ModelError as error:
        raise BenchError(f"loop filter: {error}") from None
    values = dict(found) if isinstance(found, dict) else dict(zip(("r1", "r2", "c", "c3"), found))
    for name in ("r1", "r2", "c", "c3"):
        if not (name in values and math.isfinite(values[name]) and values[name] > 0):
            raise BenchError(f"the filter read from the netlist has no usable {name}: {found!r}")
    return {name: float(values[name]) for name in ("r1", "r2", "c", "c3")}


def cold_starts(executable, params_path, ratios=RATIOS, phases=(None,) + CLOSE_PHASES_DEG):
    runs = {}
    for ratio in ratios:
        for phase in phases:
            plusargs = {"n": ratio, "stop_us": STOP_US}
            if phase is not None:
                plusargs["close_phase_deg"] = phase
            what = f"cold start at N = {ratio}" + (f", closing {phase} deg" if phase is not None else "")
            try:
                run = model_sim.run(executable, str(params_path), "coldstart", **plusargs)
            except model_sim.ModelError as error:
                raise BenchError(f"{what}: {error}") from None
            if figure(run, "slips", what) != 0:
                raise BenchError(f"{what}: {run['slips']} cycle slips after lock")
            for name in ("lock_time_us", "band", "level", "lock_phase_deg", "vc_lock", "end_phase_deg"):
                figure(run, name, what)
            runs[(ratio, phase)] = run
    return runs


def loop_figures(blocks, loop_filter, runs):
    kd = (blocks["pd_high"] - blocks["pd_low"]) / math.pi
    loops = {}
    for ratio in RATIOS:
        free = runs[(ratio, None)]
        band = int(figure(free, "band", f"N = {ratio}"))
        vc = figure(free, "vc_lock", f"N = {ratio}")
        if band not in blocks["f_osc"]:
            raise BenchError(f"N = {ratio} locks in band {band}, which the table does not hold")
        kv = table_slope(blocks["vc_point"], blocks["f_osc"][band], vc)
        loop = {"n": ratio, "kd": kd, "kv": kv, **loop_filter}
        try:
            loop["bandwidth"] = loop_response.bandwidth_hz(kd, kv, ratio, **loop_filter)
            loop["peaking"] = loop_response.peaking_db(kd, kv, ratio, **loop_filter)
        except ValueError as error:
            raise BenchError(f"loop at N = {ratio}: {error}") from None
        loop.update(band=band, vc=vc, level=int(figure(free, "level", f"N = {ratio}")),
                    phase=figure(free, "lock_phase_deg", f"N = {ratio}"),
                    settled=figure(free, "end_phase_deg", f"N = {ratio}"))
        loops[ratio] = loop
    return loops


def supply_sensitivity(setup, locks):
    # drift imports this module, so it can only be imported once this module has loaded
    import drift

    try:
        temp = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None

    # The slope is the secant over the step itself, because it steepens toward the low
    # supply. The controller's lines either follow the core's supply (tied) or stay at the
    # nominal level (held), which changes the band switches' drive.
    runs = {case: {ratio: [] for ratio in locks} for case in SUPPLY_CASES}
    for name, scale, logic, cases in (("vdd_nominal", 1.0, None, SUPPLY_CASES),
                                      ("vdd_low", 1 + SUPPLY_STEP_V / setup.vdd, None, ("tied",)),
                                      ("vdd_low_held", 1 + SUPPLY_STEP_V / setup.vdd, setup.vdd, ("held",))):
        # drift raises its own import's BenchError when this file runs as the script
        try:
            supply = drift.EndSetup(setup, f"kvdd_{name}", temp, setup.vdd * scale)
            trip = osc.trip_point(str(supply.folder("osc")), str(supply.header), str(supply.netlist),
                                  str(supply.parent), supply.vdd)
            for ratio, (band, vc) in locks.items():
                found = drift.frequency_at(supply, trip, band, vc, ratio * REF_HZ / 1e9, f"n{ratio}", logic)
                for case in cases:
                    runs[case][ratio].append((supply.vdd, found))
        except drift.BenchError as error:
            raise BenchError(str(error)) from None
    return {case: {ratio: supply_slope(points) for ratio, points in by_ratio.items()}
            for case, by_ratio in runs.items()}


def supply_steps(executable, params_paths):
    steps, slips = {}, {}
    for ratio, path in params_paths.items():
        what = f"supply step at N = {ratio}"
        try:
            run = model_sim.run(executable, str(path), "supplystep", n=ratio, vdd_step_v=SUPPLY_STEP_V,
                                settle_cycles=SUPPLY_SETTLE_CYCLES, hold_cycles=SUPPLY_HOLD_CYCLES,
                                stop_us=SUPPLY_STOP_US)
        except model_sim.ModelError as error:
            raise BenchError(f"{what}: {error}") from None
        if "supply_step_deg" in run:
            steps[ratio] = figure(run, "supply_step_deg", what)
        else:
            slips[ratio] = (int(figure(run, "slips", what)), int(figure(run, "lock_losses", what)))
    return steps, slips


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true",
                        help="block measurements only, for design work; prints no row figures")
    args = parser.parse_args()

    setup = Setup()
    blocks = measure_blocks(setup, VC_SHARES)
    for band in range(BANDS):
        print(f"band {band:2d}: " + " ".join(f"{f / 1e9:6.3f}" for f in blocks["f_osc"][band]) + " GHz")
    print("hold levels: " + " ".join(f"{v:.4f}" for v in blocks["hold_level"]) + " V")
    for name in ("pd_high", "pd_low", "win_hi", "win_lo"):
        print(f"{name}_v = {blocks[name]:.5f}")
    print(f"hold_tau_ns = {1e9 * blocks['hold_tau']:.3f}")
    print(f"block measurements done at {cpu_seconds():.1f} s of CPU")
    if args.blocks:
        return

    loop_filter = filter_values(setup.netlist)
    hold_r = hold_resistance(blocks["hold_tau"], loop_filter["r2"], loop_filter["c"], loop_filter["c3"])
    print(f"hold_r_ohm = {hold_r:.1f}")
    params_path = setup.work / "model_params.txt"
    try:
        model_sim.write_params(str(params_path), model_params(setup, blocks, loop_filter, hold_r))
        executable = model_sim.build(str(setup.folder("model_build")))
    except model_sim.ModelError as error:
        raise BenchError(str(error)) from None

    runs = cold_starts(executable, params_path)
    for (ratio, phase), run in runs.items():
        closing = "free" if phase is None else f"{phase} deg"
        print(f"cold start N = {ratio}, {closing}: lock {float(run['lock_time_us']):.3f} us,"
              f" band {int(float(run['band']))}, level {int(float(run['level']))},"
              f" phase {float(run['lock_phase_deg']):.1f} deg, vc {float(run['vc_lock']):.4f} V,"
              f" settled phase {float(run['end_phase_deg']):.1f} deg")
    print(f"cold starts done at {cpu_seconds():.1f} s of CPU")
    lock_time, worst = worst_lock_time(runs)
    print(f"slowest cold start: N = {worst[0]}, " + ("free" if worst[1] is None else f"closing {worst[1]} deg"))
    flagged = outside_middle(float(run["lock_phase_deg"]) for run in runs.values())
    settled = outside_middle(float(run["end_phase_deg"]) for run in runs.values())

    loops = loop_figures(blocks, loop_filter, runs)
    for ratio, loop in loops.items():
        print(f"band_n{ratio} = {loop['band']}")
        print(f"level_n{ratio} = {loop['level']}")
        print(f"lock_phase_n{ratio}_deg = {loop['phase']:.2f}")
        print(f"settled_phase_n{ratio}_deg = {loop['settled']:.2f}")
        print(f"vc_lock_n{ratio}_v = {loop['vc']:.4f}")
        print(f"kv_n{ratio}_mhz_per_v = {loop['kv'] / 1e6:.1f}")
        print(f"bw_n{ratio}_mhz = {loop['bandwidth'] / 1e6:.3f}")
        print(f"peaking_n{ratio}_db = {loop['peaking']:.3f}")
    bw_min, _, bw_max, _ = bandwidth_span({ratio: loop["bandwidth"] for ratio, loop in loops.items()})

    print(f"kd_v_per_rad = {loops[8]['kd']:.5f}")
    print(f"lock_outside_middle = {settled}")
    print(f"flag_phase_outside_middle = {flagged}")
    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"peaking_db = {max(loop['peaking'] for loop in loops.values()):.4f}")
    print(f"lock_time_us = {lock_time:.4f}")

    # supply step at each lock point, with the oscillator's supply slope from transistors
    locks = {ratio: (loop["band"], loop["vc"]) for ratio, loop in loops.items()}
    kvdd = supply_sensitivity(setup, locks)
    steps, slipped = {}, {}
    for case in SUPPLY_CASES:
        params_paths = {}
        for ratio in RATIOS:
            print(f"kvdd_{case}_n{ratio}_ghz_per_v = {kvdd[case][ratio] / 1e9:.4f}")
            params = model_params(setup, blocks, loop_filter, hold_r)
            params["kvdd"] = kvdd[case][ratio]
            params_paths[ratio] = setup.work / f"model_params_{case}_n{ratio}.txt"
            try:
                model_sim.write_params(str(params_paths[ratio]), params)
            except model_sim.ModelError as error:
                raise BenchError(str(error)) from None
        case_steps, case_slipped = supply_steps(executable, params_paths)
        for ratio, value in case_steps.items():
            print(f"supply_step_{case}_n{ratio}_deg = {value:.2f}")
            steps[(case, ratio)] = value
        for ratio, (slips, losses) in case_slipped.items():
            print(f"supply_step_{case}_n{ratio}_slips = {slips}")
            print(f"supply_step_{case}_n{ratio}_lock_losses = {losses}")
            slipped[(case, ratio)] = (slips, losses)
    if slipped:
        print("model: the supply step slipped or dropped the lock flag, so supply_step_deg is not printed",
              file=sys.stderr)
    else:
        print(f"supply_step_deg = {worst_step(steps)[0]:.2f}")
    print(f"supply steps done at {cpu_seconds():.1f} s of CPU")

    # A refused estimate leaves rj_ps out, so its rows fail as not measured while the
    # loop figures above, which do not depend on it, still stand.
    jitter_setup = {"work": str(setup.folder("jitter")), "header": str(setup.header),
                    "netlist": str(setup.netlist), "vdd": setup.vdd, "corner": setup.corner}
    keys = ("n", "kd", "kv", "r1", "r2", "c", "c3")
    try:
        rj = jitter.estimate(jitter_setup, loops[8]["band"], loops[8]["vc"],
                             [{key: loop[key] for key in keys} for loop in loops.values()])
    except jitter.JitterError as error:
        print(f"model: jitter estimate refused, so rj_ps is not printed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return
    print(f"jitter estimate done at {cpu_seconds():.1f} s of CPU")
    print(f"rj_ps = {rj:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
