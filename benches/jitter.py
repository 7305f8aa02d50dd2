import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_response import closed_loop  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = 250e6
BAND_START = 1e6
BAND_STOP = 100e6
TABLE_OFFSETS = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6)

# the kicked run's numerical floor falls five to ten times from 2.5 to 1.6 ps, and the
# reference run must share the step, since it sets the kicks' spacing
STEP_PS = 1.6
PHASE_DRIFT = 0.1
SETTLE_CYCLES = 10
REFERENCE_CYCLES = 8
DIVIDER_CYCLES = 2
KICK_WIDTH = 1e-12
BLANK_EVERY = 8
GAP_MIN = 1.7
BLANK_FRACTION = 0.5
BASELINE_ORDER = 3

BIAS_MARGIN = 0.02
BIAS_CURRENT = 0.1
FAMILY_RATIO = 4.0

NOISE_START = 1e5
NOISE_STOP = 1e11
NOISE_POINTS_PER_DECADE = 10

# kicked node, charge, and the phase windows its kicks favour. The charges are 6 to 24
# times those of the unscaled oscillator, which keeps the shifts well above the numerical floor.
# rb and qb are not kicked, and each is taken as its partner half a period later.
NODES = {
    "isrc": ("isrc", 3.6e-15, "ramp"),
    "ra": ("xosc.ra", 3.6e-15, "ramp"),
    "comp_a1": ("xosc.xcompa.a1", 0.12e-15, "comp"),
    "comp_a2": ("xosc.xcompa.a2", 1.2e-15, "comp"),
    "comp_out": ("xosc.rn", 1.2e-15, "comp"),
    "q": ("q", 2.4e-15, "edges"),
    "vbn": ("vbn", 0.3e-15, "edges"),
}

# waveforms kept from the reference run for the bias points
PROBES = {
    "q": "v(q)",
    "qb": "v(qb)",
    "ra": "v(xosc.ra)",
    "rb": "v(xosc.rb)",
    "isrc": "v(isrc)",
    "vbn": "v(vbn)",
    "rn": "v(xosc.rn)",
    "sn": "v(xosc.sn)",
    "comp_a1": "v(xosc.xcompa.a1)",
    "comp_a2": "v(xosc.xcompa.a2)",
    "comp_b1": "v(xosc.xcompb.a1)",
}

# every node of the dividers and the output buffer, held at its value at an edge, with the
# nodes on each edge path
EDGE_BLOCKS = {
    "xdiv": (
        "vdd 0 clk s0 s1 out div345",
        ("clk", "clkn", "ck", "m3x", "m3", "a1u", "a1v", "a1w", "a1", "a1x", "a1y", "b1", "b1d", "q1", "q1d",
         "q1n", "a2u", "a2", "b2", "b2d", "q2", "q2d", "q2n", "a3u", "a3", "b3", "b3d", "q3b", "q3d", "q3", "out"),
        {"rise": ("clkn", "ck", "b1", "q1", "q1n", "out")},
    ),
    "xdiv2": (
        "vdd 0 clk out div2",
        ("clk", "au", "a", "b", "bd", "p", "pd", "pn", "out"),
        {"rise": ("b", "p", "pn", "out"), "fall": ("p", "pn", "out")},
    ),
    "xbuf": (
        "vdd 0 q qb out clk_buf",
        ("q", "qb", "z", "qbn", "s1", "s2", "s3", "out"),
        {"rise": ("qbn", "z", "s1", "s2", "s3", "out"), "fall": ("qbn", "z", "s1", "s2", "s3", "out")},
    ),
}
PORTS = {
    ("xdiv", "clk"): "q", ("xdiv", "out"): "div", ("xdiv2", "clk"): "div", ("xdiv2", "out"): "clk_div",
    ("xbuf", "q"): "q", ("xbuf", "qb"): "qb", ("xbuf", "out"): "out",
}

REQUIRED = ("work", "header", "netlist", "vdd", "corner")

# the nodes of dll_line that each edge passes
LINE_STAGES = 8
LINE_PATH = tuple(f"s{k}" for k in range(1, LINE_STAGES + 1)) + ("out",)
LINE_CYCLES = 3
LINE_STEPS_PS = (2.0, 1.0, 0.5)


class JitterError(RuntimeError):
    pass


# sensitivity from edge times

def edge_shifts(rises, falls, kicks, period, lead=0.1, settle=1.0):
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise JitterError(f"period must be positive, got {period!r}")
    if len(rises) < 2 or len(falls) < 2:
        raise JitterError("too few edges to measure a shift")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edge and kick times must increase")

    phases = np.empty(len(kicks))
    shifts = np.empty(len(kicks))
    for k, kick in enumerate(kicks):
        before = np.searchsorted(rises, kick, side="right") - 1
        if before < 0:
            raise JitterError(f"kick at {kick:g} s comes before the first rising edge")
        phases[k] = ((kick - rises[before]) / period) % 1.0

        # the edge kind whose first edge a settling time after the kick comes soonest, from its
        # last edge that leads the kick
        candidates = []
        for edges in (rises, falls):
            after = np.searchsorted(edges, kick + settle * period, side="left")
            first = np.searchsorted(edges, kick - lead * period, side="right") - 1
            if after < len(edges) and first >= 0:
                candidates.append((edges[after], edges[first]))
        if not candidates:
            raise JitterError(f"kick at {kick:g} s has no edges on both sides")
        stop, start = min(candidates)
        if (k > 0 and kicks[k - 1] > start) or (k + 1 < len(kicks) and kicks[k + 1] < stop):
            raise JitterError(f"kick at {kick:g} s shares its window with another kick")
        cycles = round((stop - start) / period)
        shifts[k] = stop - start - cycles * period
    return phases, shifts


def sensitivity(phases, shifts, charges):
    charges = np.asarray(charges, dtype=float)
    if np.any(charges == 0):
        raise JitterError("a kick of zero charge has no sensitivity")
    order = np.argsort(phases)
    return np.asarray(phases)[order], (np.asarray(shifts) / charges)[order]


def remove_baseline(times, shifts, blank, order=BASELINE_ORDER):
    # The period still creeps by a few femtoseconds a cycle at some corners. A cubic in time
    # through the blank slots gives the baseline, which also averages their numerical noise.
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    blank = np.asarray(blank, dtype=bool)
    if np.count_nonzero(blank) < 2 * (order + 1):
        raise JitterError(f"{np.count_nonzero(blank)} blank slots, at least {2 * (order + 1)} needed for the baseline")
    scale = (times - times[0]) / (times[-1] - times[0])
    fit = np.polyfit(scale[blank], shifts[blank], order)
    residual = float(np.sqrt(np.mean((shifts[blank] - np.polyval(fit, scale[blank])) ** 2)))
    return shifts - np.polyval(fit, scale), residual


def check_floor(residual, shifts_by_node, fraction=BLANK_FRACTION):
    # The blank scatter adds its square to every kicked shift's, so it must stay well below
    # the smallest node's rms shift. A fixed limit in ps does not follow the kick charges.
    if not (math.isfinite(residual) and residual >= 0):
        raise JitterError(f"blank slot scatter is {residual!r}")
    worst = (0.0, None)
    for name, shifts in shifts_by_node.items():
        rms = float(np.sqrt(np.mean(np.square(shifts))))
        if not residual < fraction * rms:
            raise JitterError(f"blank slots scatter by {residual * 1e12:.3f} ps rms about their baseline, not below"
                              f" {fraction:g} of the {rms * 1e12:.3f} ps rms shift of the {name} kicks,"
                              " so the edge times are too noisy")
        worst = max(worst, (residual / rms, name))
    return worst


def on_grid(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.asarray(grid, dtype=float), phases, values, period=1.0)


def cycle_mean(phases, values):
    # trapezoidal mean over one period of a function known at unevenly spaced phases
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 or values.shape[0] != len(phases):
        raise JitterError("a cycle mean needs at least two phases, one value each")
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise JitterError("phases must increase within [0, 1)")
    closed = np.concatenate([phases, [phases[0] + 1.0]])
    wrapped = np.concatenate([values, values[:1]], axis=0)
    widths = np.diff(closed)
    middles = 0.5 * (wrapped[1:] + wrapped[:-1])
    return np.tensordot(widths, middles, axes=(0, 0))


# phase noise

def oscillator_phase_noise(offsets, f0, phases, isf, density, white):
    # L(f) = f0^2 / (2 f^2) * (<h sqrt(S(f))>^2 + <h^2 S_w> - <h sqrt(S_w)>^2)
    # density[i, j] is S at phase i and offset j (A^2/Hz, one-sided), white[i] the white level
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    white = np.asarray(white, dtype=float)
    isf = np.asarray(isf, dtype=float)
    if density.shape != (len(phases), len(offsets)) or white.shape != (len(phases),) or isf.shape != (len(phases),):
        raise JitterError("isf, density and white must match the phases and offsets")
    if np.any(density < 0) or np.any(white < 0) or not np.all(np.isfinite(density)):
        raise JitterError("noise densities must be finite and not negative")
    if np.any(offsets <= 0):
        raise JitterError("offsets must be positive")

    low = cycle_mean(phases, isf[:, None] * np.sqrt(density)) ** 2
    folded = cycle_mean(phases, isf**2 * white) - cycle_mean(phases, isf * np.sqrt(white)) ** 2
    return f0**2 / (2 * offsets**2) * (low + max(folded, 0.0))


def jitter_ps(offsets, ssb, f0, start=BAND_START, stop=BAND_STOP):
    # rms time jitter of the phase noise L (linear, not dB) integrated from start to stop
    offsets = np.asarray(offsets, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offsets.shape != ssb.shape or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must increase and match the phase noise")
    if offsets[0] > start * (1 + 1e-9) or offsets[-1] < stop * (1 - 1e-9):
        raise JitterError(f"phase noise covers {offsets[0]:g} to {offsets[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    if np.any(ssb < 0) or not np.all(np.isfinite(ssb)):
        raise JitterError("phase noise must be finite and not negative")

    # trapezoids in log-log space between the limits
    grid = np.logspace(math.log10(start), math.log10(stop), 2001)
    positive = np.maximum(ssb, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(positive)))
    values[np.interp(np.log(grid), np.log(offsets), ssb) == 0] = 0.0
    area = np.trapezoid(values, grid) if hasattr(np, "trapezoid") else np.trapz(values, grid)
    return math.sqrt(2 * area) / (2 * math.pi * f0) * 1e12


def loop_shaping(offsets, loop):
    # |1 - H|^2 for the oscillator and N^2 |H|^2 for the reference side
    h = closed_loop(offsets, loop["kd"], loop["kv"], loop["n"], loop["r1"], loop["r2"], loop["c"], loop["c3"])
    return np.abs(1 - h) ** 2, loop["n"] ** 2 * np.abs(h) ** 2


def reference_phase_noise(detector_density, kd):
    # detector output noise (V^2/Hz) as reference phase, L = S_phi / 2
    return np.asarray(detector_density, dtype=float) / kd**2 / 2


def control_phase_noise(offsets, control_density, kv):
    # free-running phase noise from noise on vc (V^2/Hz), before the loop's |1 - H|^2
    offsets = np.asarray(offsets, dtype=float)
    return kv**2 * np.asarray(control_density, dtype=float) / offsets**2 / 2


# ngspice output

def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    lines = path.read_text(errors="replace").strip().splitlines()
    if len(lines) < 3 or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise JitterError(f"{path}: not a noise spectrum written by wrdata")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row) or row[0] <= 0 or row[1] < 0:
            raise JitterError(f"{path}, line {number}: unreadable row {line.strip()!r}")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise JitterError(f"{path}: frequency does not increase")
    return table[:, 0], table[:, 1] ** 2


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    lines = path.read_text(errors="replace").strip().splitlines()
    if len(lines) < 3:
        raise JitterError(f"{path}: too short")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if header[:1] != ["time"] or missing:
        raise JitterError(f"{path}: columns {missing or header[:1]} missing")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise JitterError(f"{path}: a field is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: garbled table")
    return {name: table[:, header.index(name)] for name in header}


# decks

def _head(setup, title):
    return "\n".join([
        title,
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {ROOT / 'circuits' / 'relax_osc.sp'}",
        ".options method=trap",
        "",
    ])


def _probe(instance, node):
    return f"v({PORTS.get((instance, node), f'{instance}.{node}')})"


def _edge_probes():
    return list(dict.fromkeys(_probe(instance, node) for instance, (_, nodes, _) in EDGE_BLOCKS.items() for node in nodes))


def _oscillator(setup, band, vc, dividers=False):
    vdd = setup["vdd"]
    codes = "\n".join(f"vt{k} t{k} 0 {vdd if k <= band else 0}" for k in range(1, 16))
    lines = " ".join(f"t{k}" for k in range(1, 16))
    return f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvc vc 0 {vc}
vs0 s0 0 {{vdd}}
vs1 s1 0 0
{codes}

Xbias vdd 0 en vbn vbp cgm_bias
Xconv vdd 0 en vc isrc vi_conv
Xosc vdd 0 isrc {lines} vbn q qb relax_osc
Xbuf vdd 0 q qb out clk_buf

Cisrc isrc 0 {{0.5f*wire_scale}}
Cvbn vbn 0 {{0.5f*wire_scale}}
Cq q 0 {{0.5f*wire_scale}}
Cqb qb 0 {{0.5f*wire_scale}}
Cout out 0 {{20f+0.5f*wire_scale}}
Rout out 0 1g
.ic v(q)={vdd} v(qb)=0 v(xosc.ra)=0 v(xosc.rb)=0
""" + (DIVIDER_CHAIN if dividers else "")


# The divider chain is in the reference run only. Leaving div345 off q moves the period by
# about 0.01 % and saves some 40 % of the kicked run's time.
DIVIDER_CHAIN = """Xdiv vdd 0 q s0 s1 div div345
Cdiv div 0 {0.5f*wire_scale}
Rdiv div 0 1g
vref ref 0 0
Xdiv2 vdd 0 div clk_div div2
Xpd vdd 0 ref clk_div pd xor_pd
Cclk clk_div 0 {0.5f*wire_scale}
Cpd pd 0 {0.5f*wire_scale}
Rpd pd 0 1g
"""


def _transient(setup, name, body, stop, saves, step_ps=STEP_PS):
    folder = Path(setup["work"])
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    text = _head(setup, f"jitter estimate: {name}") + body + f"""
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p {stop * 1e9:.4f}n 0 {step_ps:g}p uic
wrdata {data.name} {' '.join(saves)}
echo jitter_run_complete
.endc
.end
"""
    try:
        report = simulate(folder, name, text)
    except SimulationError as error:
        raise JitterError(str(error)) from None
    if "jitter_run_complete" not in report:
        raise JitterError(f"ngspice did not finish {name}.sp in {folder}")
    return read_columns(data, saves)


def fine_crossings(t, v, level, edge):
    # linear crossings refined by a quadratic through the four nearest points, which cuts
    # the edge-time error by about 40 % at 200 steps a cycle
    coarse = crossings(t, v, level, edge)
    fine = coarse.copy()
    for k, time in enumerate(coarse):
        index = int(np.searchsorted(t, time)) - 1
        if index < 1 or index + 2 >= len(t):
            continue
        window = slice(index - 1, index + 3)
        steps = np.diff(v[window])
        if not (np.all(steps > 0) or np.all(steps < 0)):
            continue
        fit = np.polyfit(v[window] - level, t[window] - t[index], 2)
        if abs(fit[-1] - (time - t[index])) < t[index + 1] - t[index]:
            fine[k] = t[index] + fit[-1]
    return fine


def _edges(table, vdd):
    try:
        rises = fine_crossings(table["time"], table["v(q)"], vdd / 2, "rise")
        falls = fine_crossings(table["time"], table["v(q)"], vdd / 2, "fall")
    except MeasureError as error:
        raise JitterError(str(error)) from None
    return rises, falls


# kick plan

def _windows(table, rises, vdd):
    # phase windows around the two comparator decisions, from the last whole cycle
    start, stop = rises[-2], rises[-1]
    period = stop - start
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    phase = (time[inside] - start) / period
    windows = []
    for probe, edge in (("comp_a1", "fall"), ("comp_b1", "rise")):
        active = phase[table[PROBES[probe]][inside] < 0.9 * vdd]
        settles = crossings(time[inside], table["v(q)"][inside], vdd / 2, edge)
        if probe == "comp_b1":
            active = active[active > 0.5]
        if len(active) == 0:
            raise JitterError(f"{PROBES[probe]} does not switch where expected in the reference cycle")
        first = active[0]
        last = (settles[0] - start) / period if len(settles) else 1.0
        windows.append((first - 0.03, last + 0.03))
    return windows


def _spread(low, high, count):
    return [((low + (k + 0.5) * (high - low) / count) % 1.0) for k in range(count)]


def kick_phases(kind, windows):
    (a_low, a_high), (b_low, b_high) = windows
    if kind == "ramp":
        phases = _spread(0.0, 1.0, 14) + _spread(a_low, a_high, 3) + _spread(b_low, b_high, 3)
    elif kind == "comp":
        phases = _spread(a_low, a_high, 16) + _spread(a_high, a_low + 1.0, 4)
    else:
        phases = _spread(a_low, a_high, 8) + _spread(b_low, b_high, 8) + _spread(0.15, 0.35, 2) + _spread(0.65, 0.85, 2)
    return sorted(set(round(phase, 6) for phase in phases))


def kick_plan(first_edge, period, windows):
    # (node, phase, charge, time) for every kick. Signs alternate to hold the drift down.
    # Blank slots, first and after every few kicks, give the baseline. Kicks are 1.7 to 2.7
    # periods apart, so each one's window of edges is clear of the next, and each node's
    # phases are taken in the order that keeps the gaps near the shortest.
    slots = [("blank", 0.5, 0.0)]
    previous = 0.5
    for name, (_, charge, kind) in NODES.items():
        remaining = list(kick_phases(kind, windows))
        k = 0
        while remaining:
            phase = min(remaining, key=lambda value: (value - previous - GAP_MIN) % 1.0)
            remaining.remove(phase)
            slots.append((name, phase, charge if k % 2 == 0 else -charge))
            previous = phase
            k += 1
            if len(slots) % BLANK_EVERY == 0:
                previous = (previous + GAP_MIN) % 1.0
                slots.append(("blank", previous, 0.0))
    if slots[-1][0] != "blank":
        slots.append(("blank", (previous + GAP_MIN) % 1.0, 0.0))

    plan = []
    time = first_edge + slots[0][1] * period
    previous = slots[0][1]
    for name, phase, charge in slots:
        time += (GAP_MIN + (phase - previous - GAP_MIN) % 1.0) * period if plan else 0.0
        previous = phase
        plan.append((name, phase, charge, time))
    return plan


def on_step_grid(plan, step):
    # every kick corner is a breakpoint, after which ngspice restarts its step sequence, so
    # kicks at arbitrary times put each window's edges on a time grid of its own. Kicks at
    # whole maximum steps from zero keep one grid for the whole run.
    if not (math.isfinite(step) and step > 0):
        raise JitterError(f"step must be positive, got {step!r}")
    return [(name, phase, charge, round(time / step) * step) for name, phase, charge, time in plan]


def check_drift(period, kick_period, span, limit=PHASE_DRIFT):
    # the kicks are placed with the reference run's period, so a kicked run whose period
    # differs, for example through another time step, slides them out of the comparator windows
    if not all(math.isfinite(value) and value > 0 for value in (period, kick_period, span)):
        raise JitterError(f"periods and span must be positive, got {period!r}, {kick_period!r}, {span!r}")
    drift = span / period * abs(kick_period - period) / period
    if drift > limit:
        raise JitterError(f"the kicked run's period of {kick_period * 1e12:.3f} ps against the reference's"
                          f" {period * 1e12:.3f} ps moves the last kicks by {drift:.3f} of a period, above {limit:g}")
    return drift


def _kick_sources(plan):
    lines = []
    for name, (node, _, _) in NODES.items():
        points = ["0 0"]
        for kicked, _, charge, time in plan:
            if kicked != name or charge == 0:
                continue
            peak = charge / KICK_WIDTH
            points += [f"{time - KICK_WIDTH:.9e} 0", f"{time:.9e} {peak:.6e}", f"{time + KICK_WIDTH:.9e} 0"]
        lines.append(f"Ikick_{name} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# noise at the cycle's bias points

def _bias_listing(report, count, where):
    # every "name = value" pair that ngspice prints between the markers of each bias point
    points = [None] * count
    current = None
    for line in report.splitlines():
        # ngspice's note on gmin stepping goes to stderr and can land on the marker's line
        line = re.sub(r"^(bias_point \d+)(Note: .*)$", r"\1", line)
        words = line.split()
        if words[:1] == ["bias_point"]:
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) >= count:
                raise JitterError(f"{where}: unreadable bias marker {line.strip()!r}")
            current = {}
            index = int(words[1])
        elif words[:1] == ["bias_done"] and current is not None:
            points[index] = current
            current = None
        elif current is not None and len(words) == 3 and words[1] == "=":
            try:
                current[words[0].lower()] = float(words[2])
            except ValueError:
                raise JitterError(f"{where}: unreadable bias value {line.strip()!r}") from None
    missing = [k for k, point in enumerate(points) if not point]
    if missing:
        raise JitterError(f"{where}: no operating point printed for bias point {missing[0]}")
    return points


def check_bias(values, vdd, where, driven=(), margin=BIAS_MARGIN, largest=BIAS_CURRENT):
    # A cold operating point can converge to a false solution far outside the rails, and
    # .noise then reports a flat, absurd density without any warning, so each one is checked.
    # Held nodes may sit a little outside the rails, as they did in the transient, so the
    # free nodes may follow them.
    held = [value for name, value in values.items() if name in driven and math.isfinite(value)]
    low = min([0.0] + held) - margin
    high = max([vdd] + held) + margin
    for name, value in values.items():
        if not math.isfinite(value):
            raise JitterError(f"{where}: {name} is {value} at the operating point")
        if name.endswith("#branch"):
            if abs(value) > largest:
                raise JitterError(f"{where}: {name} carries {value:.4g} A at the operating point,"
                                  f" above {largest:g} A, so it did not converge to a real solution")
        elif "#" in name or name in driven:
            continue
        elif not low <= value <= high:
            raise JitterError(f"{where}: {name} is at {value:.4g} V at the operating point, outside"
                              f" {low:.3f} to {high:.3f} V, so it did not converge to a real solution")


def _driven(body):
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() in "vhe":
            nodes.add(words[1].lower())
    return nodes


def _control(jobs, analysis):
    control = []
    for k, (file, output, settings) in enumerate(jobs):
        control += [f"alter {source} dc = {volts:.6f}" for source, volts in settings.items()]
        control += ["op", f"echo bias_point {k}", "print all", f"echo bias_done {k}", "destroy all"]
        if analysis:
            control += [f"noise v({output}) vdd {analysis}", "setplot previous", f"wrdata {file} onoise_spectrum"]
    return control


def _run_control(setup, name, body, control):
    folder = Path(setup["work"])
    text = _head(setup, f"jitter estimate: {name}") + body + """
.control
set wr_singlescale
set wr_vecnames
""" + "\n".join(control) + """
echo jitter_run_complete
.endc
.end
"""
    try:
        report = simulate(folder, name, text)
    except SimulationError as error:
        raise JitterError(str(error)) from None
    if "jitter_run_complete" not in report:
        raise JitterError(f"ngspice did not finish {name}.sp in {folder}")
    return report


def _nodesets(setup, name, body, jobs):
    # Operating points alone first, so that every noise run starts from a checked solution
    # of the same block rather than from ngspice's cold start.
    folder = Path(setup["work"])
    report = _run_control(setup, f"{name}_op", body, _control(jobs, None))
    points = _bias_listing(report, len(jobs), folder / f"{name}_op.log")
    driven = _driven(body)
    failures = []
    for k, point in enumerate(points):
        try:
            check_bias(point, setup["vdd"], f"{folder / name}_op.log, bias point {k}", driven)
        except JitterError as error:
            failures.append(str(error))
            continue
        values = [f"v({node})={value:.6f}" for node, value in sorted(point.items())
                  if "#" not in node and node not in driven and not node.startswith("m_")]
        return "".join(f".nodeset {value}\n" for value in values), point
    raise JitterError(f"no operating point of {name} is sound: {failures[0]}")


def _noise_deck(setup, name, body, jobs, sweep, bias=None):
    # jobs: (file, output, {source: volts}) with every hold source set before each analysis
    folder = Path(setup["work"])
    for file, _, _ in jobs:
        (folder / file).unlink(missing_ok=True)
    nodesets, _ = _nodesets(setup, name, body, jobs)
    report = _run_control(setup, name, body + nodesets, _control(jobs, sweep))
    points = _bias_listing(report, len(jobs), folder / f"{name}.log")
    driven = _driven(body)
    for k, point in enumerate(points):
        check_bias(point, setup["vdd"], f"{folder / name}.log, bias point {k}", driven)
    if bias is not None:
        bias.extend(points)

    spectra = [read_spectrum(folder / file) for file, _, _ in jobs]
    # ngspice answers a noise analysis on a node that does not exist with zeros
    for (file, output, _), (_, density) in zip(jobs, spectra):
        if not np.any(density > 0):
            raise JitterError(f"no noise at {output} in {folder / file}; the node may not exist")
    return spectra


def in_family(densities, where, ratio=FAMILY_RATIO):
    # densities[k] is one bias point's noise at the checked offsets
    densities = np.asarray(densities, dtype=float)
    median = np.median(densities, axis=0)
    for k, row in enumerate(densities):
        for level, middle in zip(row, median):
            if not (middle > 0 and middle / ratio <= level <= middle * ratio):
                raise JitterError(f"{where}: bias point {k} gives {level:.3g} A^2/Hz against a median of"
                                  f" {middle:.3g} A^2/Hz, outside a factor of {ratio:g}")


def _hold(node, volts, net=None):
    # a node held by a source whose current a unit transresistance turns into an output
    return f"vh_{node} {net or node} 0 dc {volts:.6f} ac 0\nhm_{node} m_{node} 0 vh_{node} 1\n"


def _sample(table, rises, probe, phases):
    start, stop = rises[-2], rises[-1]
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    phase = (time[inside] - start) / (stop - start)
    return np.interp(phases, phase, table[PROBES[probe]][inside], period=1.0)


def _sweep():
    return f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"


def block_noise(setup, band, vc, table, rises, phases_by_node):
    vdd = setup["vdd"]
    sweep = _sweep()
    supply = f"vdd vdd 0 dc {vdd} ac 1\nven en 0 dc {vdd}\n"
    codes = "\n".join(f"vt{k} t{k} 0 {vdd if k <= band else 0}" for k in range(1, 16))
    lines = " ".join(f"t{k}" for k in range(1, 16))
    spectra = {}

    def samples(probe, node):
        return _sample(table, rises, probe, phases_by_node[node])

    # converter and mirror into isrc
    isrc = samples("isrc", "isrc")
    body = supply + f"vvc vc 0 dc {vc}\nXconv vdd 0 en vc isrc vi_conv\n" + _hold("isrc", float(isrc.mean()))
    jobs = [(f"conv_{k}.dat", "m_isrc", {"vh_isrc": volts}) for k, volts in enumerate(isrc)]
    spectra["isrc"] = _noise_deck(setup, "noise_conv", body + "\n", jobs, sweep)
    in_family([_on_offsets(f, s, [1e6, 1e9]) for f, s in spectra["isrc"]], Path(setup["work"]) / "noise_conv.log")

    # mean mirror current for the ramp deck
    nodesets, _ = _nodesets(setup, "conv_mean", body, jobs)
    current = _operating_current(setup, body, nodesets)

    # ramps, fed by a noiseless copy of the mirror current
    body = supply + codes + f"""
iconv vdd isrc dc {current:.6e}
Xcore vdd 0 isrc q qb ra rb ramp_core
Xbanka 0 ra {lines} cap_bank
Xbankb 0 rb {lines} cap_bank
"""
    holds = ("ra", "rb", "q", "qb")
    body += "".join(_hold(node, 0.0) for node in holds)
    for ramp in ("ra",):
        values = {node: samples(node, ramp) for node in holds}
        jobs = [(f"{ramp}_{k}.dat", f"m_{ramp}", {f"vh_{node}": values[node][k] for node in holds})
                for k in range(len(phases_by_node[ramp]))]
        spectra[ramp] = _noise_deck(setup, f"noise_{ramp}", body, jobs, sweep)

    # comparator a, its input on ra
    body = supply + "Xcomp vdd 0 vbn ra rn inv_comp\n"
    holds = {"ra": "ra", "vbn": "vbn", "xcomp.a1": "comp_a1", "xcomp.a2": "comp_a2", "rn": "rn"}
    body += "".join(_hold(node, 0.0) for node in holds)
    for kicked, output in (("comp_a1", "xcomp.a1"), ("comp_a2", "xcomp.a2"), ("comp_out", "rn")):
        values = {node: samples(probe, kicked) for node, probe in holds.items()}
        jobs = [(f"{kicked}_{k}.dat", f"m_{output}", {f"vh_{node}": values[node][k] for node in holds})
                for k in range(len(phases_by_node[kicked]))]
        spectra[kicked] = _noise_deck(setup, f"noise_{kicked}", body, jobs, sweep)

    # latch
    body = supply + "Xlatch vdd 0 sn rn q qb sr_latch\n"
    holds = ("sn", "rn", "q", "qb")
    body += "".join(_hold(node, 0.0) for node in holds)
    for output in ("q",):
        values = {node: samples(node, output) for node in holds}
        jobs = [(f"{output}_{k}.dat", f"m_{output}", {f"vh_{node}": values[node][k] for node in holds})
                for k in range(len(phases_by_node[output]))]
        spectra[output] = _noise_deck(setup, f"noise_{output}", body, jobs, sweep)

    # bias, stationary
    vbn = float(table[PROBES["vbn"]][table["time"] >= rises[-2]].mean())
    body = supply + "Xbias vdd 0 en vbn vbp cgm_bias\n" + _hold("vbn", vbn)
    spectra["vbn"] = _noise_deck(setup, "noise_bias", body, [("bias.dat", "m_vbn", {})], sweep) * len(phases_by_node["vbn"])
    return spectra


def _operating_current(setup, body, nodesets):
    folder = Path(setup["work"])
    report = _run_control(setup, "conv_mean", body + nodesets, _control([("", "", {})], None))
    [point] = _bias_listing(report, 1, folder / "conv_mean.log")
    check_bias(point, setup["vdd"], folder / "conv_mean.log", _driven(body))
    value = point.get("vh_isrc#branch", 0.0)
    if value <= 0:
        raise JitterError(f"no positive mirror current in {folder / 'conv_mean.log'}")
    return value


def filter_noise(setup):
    body = f"""vdd vdd 0 dc {setup['vdd']} ac 1
vin in 0 dc 0
Xfilter 0 in in vc vcap loop_filter
"""
    sweep = _sweep()
    return _noise_deck(setup, "noise_filter", body, [("filter.dat", "vc", {})], sweep)[0]


def detector_noise(setup):
    # output high and output low, each half the time in lock
    vdd = setup["vdd"]
    body = f"""vdd vdd 0 dc {vdd} ac 1
va a 0 dc 0
vb b 0 dc 0
Xpd vdd 0 a b y xor_pd
Cy y 0 {{0.5f*wire_scale}}
"""
    sweep = _sweep()
    jobs = [("pd_low.dat", "y", {"va": 0.0, "vb": 0.0}), ("pd_high.dat", "y", {"va": vdd, "vb": 0.0})]
    (f, low), (_, high) = _noise_deck(setup, "noise_detector", body, jobs, sweep)
    return f, 0.5 * (low + high)


def _held_deck(setup, name, body, jobs, sweep):
    # like _noise_deck, and also gives the held node's current at each bias point
    bias = []
    spectra = _noise_deck(setup, name, body, [(file, f"m_{node}", settings) for file, node, settings in jobs],
                          sweep, bias)
    results = []
    for (file, node, _), point, spectrum in zip(jobs, bias, spectra):
        key = f"vh_{node}#branch"
        if key not in point:
            raise JitterError(f"{Path(setup['work']) / name}.log: no current printed for {node}")
        results.append((point[key], spectrum))
    return results


def edge_variance(white, current, slew, vdd):
    # a node that swings with current I for vdd/slew seconds moves its crossing by q/I for a
    # charge q, so white current noise S gives (S/2) (vdd/slew) / I^2
    return 0.5 * white * (vdd / slew) / current**2


def edge_noise(setup, table, f_white=1e9):
    # timing variance of one edge of each block's output, summed over the nodes of its path
    vdd = setup["vdd"]
    sweep = _sweep()
    time = table["time"]
    variance = {}
    for instance, (ports, nodes, paths) in EDGE_BLOCKS.items():
        body = f"vdd vdd 0 dc {vdd} ac 1\nvs0 s0 0 dc {vdd}\nvs1 s1 0 dc 0\nXblock {ports}\n"
        body += "".join(_hold(node, 0.0, net=node if (instance, node) in PORTS else f"xblock.{node}") for node in nodes)

        output = table[_probe(instance, "out")]
        jobs = []
        for edge, path in paths.items():
            found = crossings(time, output, vdd / 2, edge)
            if len(found) < 2:
                raise JitterError(f"{instance} output has fewer than two {edge} edges in the reference run")
            end = found[-1]
            for node in path:
                wave = table[_probe(instance, node)]
                both = np.concatenate([crossings(time, wave, vdd / 2, "rise"), crossings(time, wave, vdd / 2, "fall")])
                near = both[(both <= end + 1e-15) & (both > end - 200e-12)]
                if len(near) == 0:
                    raise JitterError(f"{instance}.{node} does not switch within 200 ps before the output edge")
                instant = near.max()
                index = int(np.searchsorted(time, instant))
                slew = abs((wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
                settings = {f"vh_{other}": float(np.interp(instant, time, table[_probe(instance, other)]))
                            for other in nodes}
                settings[f"vh_{node}"] = vdd / 2
                jobs.append((f"{instance}_{edge}_{node}.dat", node, settings, edge, slew))
        results = _held_deck(setup, f"noise_{instance}", body, [job[:3] for job in jobs], sweep)
        for (_, node, _, edge, slew), (current, (frequency, density)) in zip(jobs, results):
            if current == 0:
                raise JitterError(f"{instance}.{node} carries no current at its edge")
            white = _on_offsets(frequency, density, [f_white])[0]
            variance[(instance, edge)] = variance.get((instance, edge), 0.0) + edge_variance(white, abs(current), slew, vdd)
    return variance


def edge_phase_noise(offsets, edge_variance_s2, frequency):
    # white timing noise on both edges of a clock of this frequency, as phase noise L
    density = edge_variance_s2 / frequency
    return np.full(len(offsets), (2 * math.pi * frequency) ** 2 * density / 2)


# delay lines of the pair

def line_body(setup, vctl, vfloor):
    vdd = setup["vdd"]
    period_ps = 1e12 / F_REF
    # Trap stalls on this line ("timestep too small"), as in the dll bench, so the transient
    # uses the dll bench's gear. It only gives the bias points of the noise deck.
    return f""".options method=gear chgtol=1e-16
vdd vdd 0 {{vdd}}
vctl vctl 0 {vctl:.6f}
vfloor vfloor 0 {vfloor:.6f}
vsource source 0 pulse(0 {{vdd}} 200p 20p 20p {0.5 * period_ps - 20:.1f}p {period_ps:.1f}p)
""" + line_bench("source", "vdd")


def line_bench(source, supply):
    # one dll_line from in to out, driven from source through two inverters and loaded by
    # two detector inputs, as in the dll bench
    return f""".subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
.subckt gate_load vdd vss a
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=4
.ends
Xin1 {source} {source}n vdd 0 bench_inv
Xin2 {source}n in vdd 0 bench_inv
Xline {supply} 0 vctl vfloor in out dll_line
Xload1 vdd 0 out gate_load
Xload2 vdd 0 out gate_load
Cin in 0 {{0.5f*wire_scale}}
Cout out 0 {{0.5f*wire_scale}}
C{source}n {source}n 0 {{0.5f*wire_scale}}
"""


def _line_probe(node):
    return f"v({node})" if node in ("in", "out") else f"v(xline.{node})"


def line_edge_instants(time, waves, vdd, delay_limit):
    # For the last rising and the last falling input edge of the run, the moment at which each
    # node of the path crosses mid-supply on its way to the output edge that follows.
    level = vdd / 2
    plan = {}
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        inputs = crossings(time, waves["in"], level, edge)
        outputs = crossings(time, waves["out"], level, out_edge)
        usable = [start for start in inputs if np.any((outputs > start) & (outputs < start + delay_limit))]
        if not usable:
            raise JitterError(f"no {edge} of the line's input is followed by an output edge within {delay_limit:.3g} s")
        start = usable[-1]
        end = float(outputs[outputs > start][0])
        instants = {}
        for node in LINE_PATH:
            wave = waves[node]
            both = np.concatenate([crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")])
            near = both[(both > start) & (both <= end + 1e-15)]
            if len(near) != 1:
                raise JitterError(f"dll_line.{node} crosses mid-supply {len(near)} times between the input's {edge}"
                                  f" and the output edge, not once")
            instants[node] = float(near[0])
        plan[edge] = (start, end, instants)
    return plan


def line_noise(setup, vctl, vfloor, f_white=1e9):
    # timing variance of one edge through one line, for a rising and a falling input
    vdd = setup["vdd"]
    period = 1.0 / F_REF
    # The feet are left free. Held, they would take the starvers' noise and leave the
    # switches' in its place, while in the line the switch is a cascode on its starver.
    nodes = ("in",) + LINE_PATH
    feet = tuple(f"foot{k}" for k in range(1, LINE_STAGES + 1))
    probes = [_line_probe(node) for node in nodes + feet]
    stop = 0.2e-9 + (LINE_CYCLES - 0.5) * period + 0.5 * period
    # Gear at 1.6 ps stalled at the tt line's third input edge and ran at 2 ps. The stall moves
    # with the step, so a stalled run is repeated at half the step.
    for step in LINE_STEPS_PS:
        try:
            table = _transient(setup, "line", line_body(setup, vctl, vfloor), stop, probes, step)
            break
        except JitterError as error:
            if "too small" not in str(error) or step == LINE_STEPS_PS[-1]:
                raise
    time = table["time"]
    waves = {node: table[_line_probe(node)] for node in nodes}
    plan = line_edge_instants(time, waves, vdd, 0.5 * period)

    body = f"vdd vdd 0 dc {vdd} ac 1\nvctl vctl 0 dc {vctl:.6f}\nvfloor vfloor 0 dc {vfloor:.6f}\n"
    # More Newton iterations a point keep ngspice from gmin stepping, whose notes on stderr
    # land inside the printed operating points.
    body += ".options itl1=500\nXblock vdd 0 vctl vfloor in out dll_line\n"
    body += "".join(_hold(node, 0.0, net=node if node in ("in", "out") else f"xblock.{node}") for node in nodes)
    # a free foot found no operating point without a guess
    first = min(instants[LINE_PATH[0]] for _, _, instants in plan.values())
    body += "".join(f".nodeset v(xblock.{foot})={float(np.interp(first, time, table[_line_probe(foot)])):.6f}\n"
                    for foot in feet)
    jobs = []
    for edge, (_, _, instants) in plan.items():
        for node, instant in instants.items():
            index = int(np.searchsorted(time, instant))
            wave = waves[node]
            slew = abs((wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
            settings = {f"vh_{other}": float(np.interp(instant, time, waves[other])) for other in nodes}
            settings[f"vh_{node}"] = vdd / 2
            jobs.append((f"line_{edge}_{node}.dat", node, settings, edge, slew))
    # One deck a bias point, because the guess that _noise_deck takes from the first point
    # sent the others into gmin stepping.
    results = []
    for file, node, settings, edge, _ in jobs:
        results += _held_deck(setup, f"noise_line_{edge}_{node}", body, [(file, node, settings)], _sweep())
    variance = {"rise": 0.0, "fall": 0.0}
    for (_, node, _, edge, slew), (current, (frequency, density)) in zip(jobs, results):
        if current == 0:
            raise JitterError(f"dll_line.{node} carries no current at its edge")
        white = _on_offsets(frequency, density, [f_white])[0]
        variance[edge] += edge_variance(white, abs(current), slew, vdd)
    delay = 0.5 * sum(end - start for start, end, _ in plan.values())
    return variance, delay


def line_phase_noise(offsets, reference_variance_s2, ruler_variance_s2, tau_s):
    # The reference line's white edge noise reaches vc through XOR2 alone, which carries half
    # of Kd, so it stands at the detector's input at half its size. The ruler's output only
    # meets its own detector, once a period on its rising edge, and the DLL corrects the
    # shared control for it within its bandwidth, which moves the reference line as well.
    for name, value in (("reference line variance", reference_variance_s2), ("ruler variance", ruler_variance_s2)):
        if not (math.isfinite(value) and value >= 0):
            raise JitterError(f"the {name} must be a number of at least 0, got {value!r}")
    if not (math.isfinite(tau_s) and tau_s > 0):
        raise JitterError(f"the DLL's time constant must be positive, got {tau_s!r}")
    offsets = np.asarray(offsets, dtype=float)
    tracked = 1.0 / (1.0 + (2 * math.pi * offsets * tau_s) ** 2)
    return 0.25 * (edge_phase_noise(offsets, reference_variance_s2, F_REF)
                   + edge_phase_noise(offsets, 2 * ruler_variance_s2, F_REF) * tracked)


# estimate at one corner

def _check_setup(setup):
    try:
        missing = [key for key in REQUIRED if key not in setup]
    except TypeError:
        raise JitterError("setup must be a dict") from None
    if missing:
        raise JitterError(f"setup lacks {', '.join(missing)}")
    checked = dict(setup)
    try:
        checked["vdd"] = float(setup["vdd"])
    except (TypeError, ValueError):
        raise JitterError(f"setup vdd is not a number: {setup['vdd']!r}") from None
    if not (math.isfinite(checked["vdd"]) and checked["vdd"] > 0):
        raise JitterError(f"setup vdd must be positive, got {setup['vdd']!r}")
    for key in ("header", "netlist"):
        if not Path(setup[key]).is_file():
            raise JitterError(f"setup {key} names no file: {setup[key]}")
        checked[key] = str(Path(setup[key]).resolve())
    checked["work"] = str(Path(setup["work"]).resolve())
    Path(checked["work"]).mkdir(parents=True, exist_ok=True)
    return checked


def _check_loops(loops):
    keys = ("n", "kd", "kv", "r1", "r2", "c", "c3")
    if not loops:
        raise JitterError("no loop given")
    checked = []
    for loop in loops:
        try:
            values = {key: float(loop[key]) for key in keys}
        except (KeyError, TypeError, ValueError):
            raise JitterError(f"a loop needs numbers for {', '.join(keys)}: {loop!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise JitterError(f"loop values must be positive: {loop!r}")
        checked.append(values)
    return checked


def _settled_period(rises, before, count):
    edges = rises[rises < before][-(count + 1):]
    if len(edges) < count + 1:
        raise JitterError(f"{len(edges) - 1} settled periods before the first kick, {count} needed")
    periods = np.diff(edges)
    if np.ptp(periods) > 0.002 * periods.mean():
        raise JitterError(f"the oscillator has not settled: periods {periods.min():.4g} to {periods.max():.4g} s")
    return float(periods.mean())


def _on_offsets(frequency, density, offsets):
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def sensitivities(setup, band, vc):
    vdd = setup["vdd"]
    body = _oscillator(setup, band, vc)
    saves = list(dict.fromkeys(PROBES.values()))

    stop = (SETTLE_CYCLES + REFERENCE_CYCLES + 1.5) / 2e9 + DIVIDER_CYCLES / F_REF
    reference = _transient(setup, "reference", _oscillator(setup, band, vc, dividers=True), stop,
                           list(dict.fromkeys(saves + _edge_probes())))
    rises, falls = _edges(reference, vdd)
    period = _settled_period(rises, math.inf, REFERENCE_CYCLES)
    windows = _windows(reference, rises, vdd)

    # the kicked run needs no divider cycles, so its kicks start once it has settled
    settled = rises[rises >= (SETTLE_CYCLES + REFERENCE_CYCLES + 0.5) * period]
    if len(settled) == 0:
        raise JitterError("the reference run ends before the oscillator has settled")
    plan = on_step_grid(kick_plan(settled[0], period, windows), STEP_PS * 1e-12)
    stop = plan[-1][3] + 2.5 * period
    kicked = _transient(setup, "kicked", body + _kick_sources(plan), stop, ["v(q)"])
    kick_rises, kick_falls = _edges(kicked, vdd)
    kick_period = _settled_period(kick_rises, plan[0][3], REFERENCE_CYCLES)
    check_drift(period, kick_period, plan[-1][3] - plan[0][3])

    times = np.array([slot[3] for slot in plan])
    phases, shifts = edge_shifts(kick_rises, kick_falls, times, kick_period)

    blank = np.array([slot[2] == 0 for slot in plan])
    shifts, residual = remove_baseline(times, shifts, blank)
    floor = check_floor(residual, {name: shifts[[k for k, slot in enumerate(plan) if slot[0] == name]] for name in NODES})

    isf = {}
    planned = {}
    for name in NODES:
        chosen = [k for k, slot in enumerate(plan) if slot[0] == name and slot[2] != 0]
        measured, values = sensitivity(phases[chosen], shifts[chosen], [plan[k][2] for k in chosen])
        grid = np.array(sorted(plan[k][1] for k in chosen))
        isf[name] = on_grid(measured, values, grid)
        planned[name] = grid
    return {
        "period": kick_period,
        "reference": reference,
        "rises": rises,
        "isf": isf,
        "phases": planned,
        "blank_ps": residual * 1e12,
        "floor": floor,
    }


def _check_lines(lines, vdd):
    try:
        values = {key: float(lines[key]) for key in ("vctl", "vfloor", "tau")}
    except (KeyError, TypeError, ValueError):
        raise JitterError(f"the delay lines need numbers for vctl, vfloor and tau: {lines!r}") from None
    for key in ("vctl", "vfloor"):
        if not (math.isfinite(values[key]) and 0 <= values[key] <= vdd):
            raise JitterError(f"the delay lines' {key} = {values[key]} V lies outside the supply")
    if not (math.isfinite(values["tau"]) and values["tau"] > 0):
        raise JitterError(f"the DLL's time constant tau = {values['tau']} s is not positive")
    return values


def estimate(setup, band, vc, loops, lines, offsets=None):
    setup = _check_setup(setup)
    loops = _check_loops(loops)
    lines = _check_lines(lines, setup["vdd"])
    offsets = np.logspace(math.log10(BAND_START), math.log10(BAND_STOP), 201) if offsets is None else offsets

    found = sensitivities(setup, band, vc)
    f0 = 1.0 / found["period"]
    spectra = block_noise(setup, band, vc, found["reference"], found["rises"], found["phases"])

    # free-running phase noise of each oscillator node at 2.0 GHz
    free = {}
    white_at = f0
    for name, listing in spectra.items():
        density = np.array([_on_offsets(f, s, offsets) for f, s in listing])
        white = np.array([_on_offsets(f, s, [white_at])[0] for f, s in listing])
        free[name] = oscillator_phase_noise(offsets, f0, found["phases"][name], found["isf"][name], density, white)
    groups = {
        "converter and mirror": free["isrc"],
        # rb and qb mirror ra and q half a period later
        "ramps": 2 * free["ra"],
        # comparator b mirrors comparator a half a period later
        "comparators": 2 * (free["comp_a1"] + free["comp_a2"] + free["comp_out"]),
        "latch": 2 * free["q"],
        "bias": free["vbn"],
    }

    edges = edge_noise(setup, found["reference"])
    divided_edge = edges[("xdiv", "rise")] + 0.5 * (edges[("xdiv2", "rise")] + edges[("xdiv2", "fall")])
    output_edge = 0.5 * (edges[("xbuf", "rise")] + edges[("xbuf", "fall")])
    f_filter, s_filter = filter_noise(setup)
    f_detector, s_detector = detector_noise(setup)
    line_edges, line_delay = line_noise(setup, lines["vctl"], lines["vfloor"])
    reference_line = 0.5 * (line_edges["rise"] + line_edges["fall"])
    control = _on_offsets(f_filter, s_filter, offsets)
    detector = _on_offsets(f_detector, s_detector, offsets)

    rows = []
    curves = []
    worst = 0.0
    for loop in loops:
        f_out = loop["n"] * F_REF
        high_pass, low_pass = loop_shaping(offsets, loop)
        shaped = {name: l_free * (f_out / f0) ** 2 * high_pass for name, l_free in groups.items()}
        shaped["filter"] = control_phase_noise(offsets, control, loop["kv"]) * high_pass
        shaped["detector"] = reference_phase_noise(detector, loop["kd"]) * low_pass
        shaped["dividers"] = edge_phase_noise(offsets, divided_edge, F_REF) * low_pass
        shaped["delay lines"] = line_phase_noise(offsets, reference_line, line_edges["rise"], lines["tau"]) * low_pass
        # the buffer follows the loop, so its noise reaches the output unshaped
        shaped["output buffer"] = edge_phase_noise(offsets, output_edge, f_out)
        shaped["total"] = sum(shaped.values())
        curves.append((int(loop["n"]), shaped))
        for source, ssb in shaped.items():
            integrated = jitter_ps(offsets, ssb, f_out)
            for offset in TABLE_OFFSETS:
                level = _on_offsets(offsets, ssb, [offset])[0]
                rows.append((int(loop["n"]), source, offset, 10 * math.log10(max(level, 1e-300)), integrated))
        worst = max(worst, jitter_ps(offsets, shaped["total"], f_out))

    path = Path(setup["work"]) / "jitter_sources.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "source", "offset_hz", "dbc_hz", "integrated_ps"])
        for n, source, offset, level, integrated in rows:
            writer.writerow([n, source, f"{offset:.4g}", f"{level:.2f}", f"{integrated:.4f}"])
    with open(Path(setup["work"]) / "jitter_spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "source", "offset_hz", "dbc_hz"])
        for n, shaped in curves:
            for source, ssb in shaped.items():
                for offset, level in zip(offsets, ssb):
                    writer.writerow([n, source, f"{offset:.6g}", f"{10 * math.log10(max(level, 1e-300)):.3f}"])
    print(f"jitter estimate at {setup['corner']}, band {band}, vc {vc:.4f} V, oscillator {f0 / 1e9:.4f} GHz,"
          f" blank slots within {found['blank_ps']:.4f} ps rms of their baseline, {found['floor'][0]:.2f} of the"
          f" rms shift of the {found['floor'][1]} kicks (an estimate, not a noise simulation)")
    print(f"  delay line at vctl {lines['vctl']:.4f} V: {1e12 * line_delay:.1f} ps, edge jitter"
          f" {1e15 * math.sqrt(line_edges['rise']):.1f} fs rms on a rising input and"
          f" {1e15 * math.sqrt(line_edges['fall']):.1f} fs on a falling one")
    for n, source, offset, level, integrated in rows:
        if offset == TABLE_OFFSETS[0]:
            print(f"  N{n:<3d} {source:22s} {level:8.2f} dBc/Hz at 1 MHz, {integrated:.4f} ps rms")
    return worst
