import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dll  # noqa: E402
import jitter  # noqa: E402
import model_sim  # noqa: E402
import osc  # noqa: E402
from dll_measure import lock_index  # noqa: E402
from measure import MeasureError, crossings, load_wrdata  # noqa: E402
from spice import simulate  # noqa: E402

BANDS = 16
TAPS = 16
VC_SHARES = (0.3, 0.5, 0.7)
RATIOS = (6, 8, 10)
CLOSE_PHASES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)
STOP_US = 8

SETTLE_TAP = 8
SETTLE_STOP_NS = 400.0
SETTLE_FIT = (0.3, 0.03)
SETTLE_RUNS_TAU = 10

PUSH_CYCLES = 16

LINE_SETTLED = 10e-12
LONGEST_GAP_NS = 20.0
DLL_PARAMS = ("dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay", "dll_period")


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


def end_header(text, temp, vdd):
    pattern = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the corner's header sets vdd in {len(found)} .param lines, not one")
    for value, name in ((temp, "temperature"), (vdd, "supply")):
        if not math.isfinite(value):
            raise BenchError(f"the {name} of an end is not a number: {value}")
    if not vdd > 0:
        raise BenchError(f"the supply of an end is not positive: {vdd}")
    return pattern.sub(f".param vdd={vdd:.6g}", text).rstrip("\n") + f"\n.temp {temp:g}\n"


class EndSetup(Setup):
    def __init__(self, base, name, temp, vdd):
        self.root, self.netlist, self.parent, self.corner = base.root, base.netlist, base.parent, base.corner
        self.name, self.temp, self.vdd = name, temp, vdd
        self.work = base.work / name
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = self.work / "header.spice"
        self.header.write_text(end_header(base.header.read_text(), temp, vdd))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def printed(report, name, what):
    if "model_bench_done" not in report:
        raise BenchError(f"{what}: ngspice did not reach the end of its control block")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", report, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} values of {name} in the log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{what}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {name} = {value} is not finite")
    return value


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


# block measurements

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
            f"xfilter_{name} 0 y_{name} y_{name} mid vcap_{name} loop_filter",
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


def hold_deck(setup, tap):
    name = f"k{tap}"
    bits = " ".join(f"l{bit}_{name}" for bit in range(4))
    return "\n".join([f"model bench: hold level of tap {tap}"] + setup.includes() + [
        ".options rshunt=1e12",
        "vsupply vdd 0 {vdd}",
    ] + code_sources(name, tap) + [
        f"xhold_{name} vdd 0 vdd {bits} vc_{name} vcap_{name} vc_hold",
        f"cwvc_{name} vc_{name} 0 {{0.5f*wire_scale}}",
        f"cwvcap_{name} vcap_{name} 0 {{0.5f*wire_scale}}",
        ".control",
        "op",
        f"print v(vc_{name}) v(vcap_{name})",
        "echo model_bench_done",
        ".endc",
        ".end",
    ]) + "\n"


def hold_levels(setup):
    # open-circuit level of each tap, since the model adds the pull of R1 itself
    # One deck a tap, because 16 copies in one operating point fail gmin and source stepping
    # on the tt die with R and C at 0.8 at -40 C and 0.665 V, where each copy alone converges.
    levels = []
    for tap in range(TAPS):
        report = simulate(setup.folder(f"hold/tap{tap:02d}"), "level", hold_deck(setup, tap))
        vc = printed(report, f"v(vc_k{tap})", f"hold level of tap {tap}")
        vcap = printed(report, f"v(vcap_k{tap})", f"hold level of tap {tap}")
        if abs(vc - vcap) > 1e-3:
            raise BenchError(f"tap {tap}: vc {vc:.4f} V and vcap {vcap:.4f} V differ in hold")
        levels.append(vc)
    ideal = [setup.vdd * (0.3 + 0.4 * tap / (TAPS - 1)) for tap in range(TAPS)]
    worst = max(abs(level - target) for level, target in zip(levels, ideal))
    if worst > 0.05 * setup.vdd:
        raise BenchError(f"hold levels lie up to {1e3 * worst:.1f} mV from the ideal taps")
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
        "xfilter 0 in in vc vcap loop_filter",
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


def frequency_at(setup, trip, band, vc, expected_ghz, name, logic=None):
    folder = setup.folder(f"push/{name}")
    stop_ns = PUSH_CYCLES / (osc.GUESS_MARGIN * expected_ghz)
    step_ps = min(osc.MAX_STEP_PS, max(osc.MIN_STEP_PS, 1e3 / expected_ghz / osc.STEPS_PER_CYCLE))
    text = osc.oscillator_deck(str(setup.header), str(setup.netlist), str(setup.parent), setup.vdd, band, vc,
                               stop_ns, step_ps, logic)
    found = osc.measure(osc.run_deck(str(folder), "run", text, str(folder / "run.dat")), setup.vdd, trip)
    if not found:
        raise BenchError(f"no settled oscillation for the pushing run {name} (see {folder})")
    return found[0]


# delay-locked line of the pair

class LineSetup:
    # what the decks of benches/dll.py read from their setup
    def __init__(self, setup):
        self.work = setup.folder("dll")
        self.header, self.netlist, self.vdd, self.corner = setup.header, setup.netlist, setup.vdd, setup.corner
        self.pair = setup.root / "circuits" / "quad_pd.sp"
        if not self.pair.is_file():
            raise BenchError(f"no {self.pair}; start from the project root")


def lock_figures(starts, delay, replica_starts, replica, release, period, confirm, settled=LINE_SETTLED):
    # per-cycle delays of both lines of a run from reset, released at release
    starts, delay, replica_starts, replica = (np.asarray(values, dtype=float)
                                              for values in (starts, delay, replica_starts, replica))
    if starts.shape != delay.shape or replica_starts.shape != replica.shape:
        raise BenchError("each line needs one delay for each cycle start")
    if not all(np.all(np.isfinite(values)) for values in (starts, delay, replica_starts, replica)):
        raise BenchError("a line delay or cycle start is not a number")
    held = starts + period / 2 + delay < release
    if not np.any(held):
        raise BenchError("no whole cycle of the reference line ends before the release of rst_n")
    reset_delay = float(delay[held][-1])
    after = starts > release
    starts, delay = starts[after], delay[after]
    if len(starts) < confirm + 1:
        raise BenchError(f"{len(starts)} whole cycles after the release, at least {confirm + 1} needed")

    last = slice(len(delay) - confirm, None)
    locked = float(np.mean(delay[last]))
    pairs = np.searchsorted(replica_starts, starts[last])
    if np.any(pairs >= len(replica_starts)):
        raise BenchError("the replica has fewer whole cycles than the reference line")
    lag = replica_starts[pairs] - starts[last]
    if np.any((lag <= 0) | (lag >= period)):
        raise BenchError("the replica's cycles do not follow the reference line's")
    replica_locked = float(np.mean(replica[pairs]))

    # The model's line moves exponentially from its reset delay to its locked delay, so the
    # time constant is the one that enters the same window around the locked delay at the
    # moment the transistor line did, between the two cycles on either side of it.
    errors = np.abs(delay - locked)
    index = lock_index(errors, settled)
    start = abs(reset_delay - locked)
    if index is None or len(errors) - 1 - index < confirm:
        raise BenchError(f"the reference line does not stay within {1e12 * settled:g} ps of its locked delay "
                         f"for {confirm} cycles before the end of the run")
    if index == 0 or not start > settled:
        raise BenchError("the reference line starts within the settling window, so it has no time constant")
    before, inside = errors[index - 1], max(errors[index], 1e-18)
    share = math.log(before / settled) / math.log(before / inside)
    entry = starts[index - 1] + share * (starts[index] - starts[index - 1]) - release
    return {
        "dll_min_delay": reset_delay,
        "dll_ref_delay": locked,
        "dll_div_delay": replica_locked,
        "dll_tau": float(entry / math.log(start / settled)),
        "dll_period": period,
        "settle_s": float(entry),
    }


def longest_deck(line, vfloor, max_step_ps):
    vdd = line.vdd
    gap = LONGEST_GAP_NS
    return dll.head(line, f"dll line at its longest delay at {line.corner}") + f"""
Vbench vdd 0 {{vdd}}
Vline vddline 0 {{vdd}}
* the pump's sink pulls vctl to ground when no reference edge reaches the lock detector
Vctl vctl 0 0
Vfloor vfloor 0 {vfloor:.6f}

Vin rs 0 pwl(0 0 1n 0 1.02n {vdd} {1 + gap:g}n {vdd} {1.02 + gap:g}n 0)
{jitter.line_bench("rs", "vddline")}
.control
save v(in) v(out)
tran {max_step_ps:g}p {1 + 2 * gap:g}n 0 {max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata longest.dat v(in) v(out)
echo dll_run_complete
.endc
.end
"""


def single_edge_delay(t, v_in, v_out, level, gap):
    # one rising and one falling input edge, gap apart, into a line of even inversions
    found = {}
    for edge in ("rise", "fall"):
        inputs = crossings(t, v_in, level, edge)
        outputs = crossings(t, v_out, level, edge)
        if len(inputs) != 1:
            raise BenchError(f"the line's input crosses {len(inputs)} times on its {edge}, not once")
        later = outputs[outputs > inputs[0]]
        if len(later) == 0:
            raise BenchError(f"no output edge follows the input's {edge}")
        delay = float(later[0] - inputs[0])
        if not delay < gap:
            raise BenchError(f"the output follows the input's {edge} by {delay:.4g} s, over the {gap:.4g} s between edges")
        found[edge] = delay
    return 0.5 * (found["rise"] + found["fall"])


def line_figures(setup):
    # DLL figures for the model, from the dll bench's own lock deck at this setup's corner: the
    # reference line's delays and time constant, and the ruler's locked delay, which stands for
    # the divided clock's quarter
    line = LineSetup(setup)
    level = setup.vdd / 2
    try:
        vbn = dll.bias_level(line)
        columns, releases = dll.lock_columns(line, vbn, dll.LOCK_STEP_PS)
        case = dll.RELEASES[0]
        ruler_wave, line_wave, control, floor, _ = dll.probes(case)
        starts, delay = dll.line_delays(columns, "v(ref)", line_wave, level)
        replica_starts, replica = dll.line_delays(columns, dll.buffered(case)[0], ruler_wave, level)
        # The ruler's cycles open before the reference line's, so the last reference cycle is
        # left out and each of the others pairs with the ruler cycle that follows it.
        found = lock_figures(starts[:-1], delay[:-1], replica_starts, replica, releases[case], dll.PERIOD,
                             dll.CONFIRM)
        t = columns["time"]
        window = t >= starts[-dll.CONFIRM]
        found["vctl"] = float(np.mean(columns[control][window]))
        found["vfloor"] = float(np.mean(columns[floor][window]))

        folder = line.work / "longest"
        columns = dll.run(folder, "longest", lambda step: longest_deck(line, found["vfloor"], step), dll.MAX_STEP_PS,
                          folder / "longest.dat")
        found["dll_max_delay"] = single_edge_delay(columns["time"], columns["v(in)"], columns["v(out)"], level,
                                                   LONGEST_GAP_NS * 1e-9)
    except (dll.BenchError, MeasureError) as error:
        raise BenchError(f"delay line: {error}") from None
    if not found["dll_min_delay"] < found["dll_ref_delay"] < found["dll_max_delay"]:
        raise BenchError(f"delay line: the locked delay {found['dll_ref_delay']:.4g} s does not lie between the "
                         f"reset delay {found['dll_min_delay']:.4g} s and the longest {found['dll_max_delay']:.4g} s")
    return found


# model runs

def model_params(setup, blocks, loop_filter, hold_r):
    # The pair is the loop's detector, so every model run carries the delay line. A bench
    # that has not measured it yet (the loop and drift benches) gets it measured here, once.
    if "dll" not in blocks:
        blocks["dll"] = line_figures(setup)
    params = {"vdd": setup.vdd, "hold_r": hold_r, "dll_enable": 1}
    params.update(loop_filter)
    for name in ("pd_high", "pd_low", "win_hi", "win_lo", "vc_point", "f_osc", "hold_level"):
        params[name] = blocks[name]
    for name in DLL_PARAMS:
        params[name] = blocks["dll"][name]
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
