#!/usr/bin/env python3
import argparse
import contextlib
import copy
import csv
import io
import math
import os
import re
import sys
import threading
import traceback
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from duty import BenchError as NetlistError, read_subcircuits  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402
from measure import (  # noqa: E402
    MeasureError,
    crossings,
    cycle_frequency,
    cycle_phase,
    cycle_slips,
    load_edges,
    load_wrdata,
    lock_drift_deg,
    mean_power_mw,
    period_jitter_pp,
    phase_deg,
    settling,
    spurs_dbc,
    step_response,
)

F_REF = 250e6
RATIO = 8
F_TARGET = RATIO * F_REF
REF_PERIOD = 1.0 / F_REF
BANDS = 16
TAPS = 16
SWEEP_TAPS = (0, 15)
BAND_STEP_GUESS = 1.12
CLEAR_TAPS = 2.0
PHASE_OFFSET_DEG = 45.0

MAX_STEP = "2.5p"
SWEEP_STOP_NS = 8.0
SWEEP_MEASURE_NS = 6.0
RELEASE_NS = 10.0
HELD_STOP_NS = 18.0
HELD_MEASURE_NS = 6.0
HELD_RUNS = 4
LEVEL_TOLERANCE = 0.25e-3
PROFILE_OFFSETS = (-16e-3, 8e-3, 24e-3, 48e-3)
# two divided periods at 1.68 GHz fit between HELD_MEASURE_NS and the stop
PROFILE_STOP_NS = 16.0
# the shortest drift window that kept every figure of the 110-cycle runs at the three corners
SETTLE_CYCLES = 102
DRIFT_CYCLES = 16
WINDOW_CYCLES = 32
WINDOW_START_CYCLES = SETTLE_CYCLES - DRIFT_CYCLES

STEP_PCT = 2.0
STEP_LEAD_CYCLES = 4
STEP_AFTER_CYCLES = 100
STEP_CONFIRM_CYCLES = 16
STEP_SPARE_CYCLES = 2
AGREEMENT_LIMIT = 0.20
DLL_PARAMS = ("dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay", "dll_period")

SUPPLY_STEP_V = -0.035
SUPPLY_RAMP_NS = 1.0
SUPPLY_HOLD_CYCLES = 75
SUPPLY_CHECK_V = 1e-3

STAND_INS = (
    "cgm_bias", "vi_conv", "relax_osc", "clk_buf", "div345", "div2",
    "xor_pd", "loop_filter", "vc_hold", "win_comp",
)
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
DECKS = (("phase step", "phase_step"), ("frequency step", "freq_step"))

# the reference runs in quadrature with clk_div before the release, from its first edge
# after this time (the DLL bench's own reference starts at 200 ps)
PRELUDE_START_NS = 0.2
QUADRATURE_DEG = 90.0


class BenchError(RuntimeError):
    pass


# stderr of two decks side by side

NOTES = threading.Lock()
CURRENT = threading.local()
SHARED = threading.Lock()
SHARED_RUNS = {}


def note(message):
    tag = getattr(CURRENT, "deck", "")
    with NOTES:
        print(f"{tag}: {message}" if tag else message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run the bench through signoff)")
    return value


def stand_ins():
    # LOOP_BEHAV=vi_conv,relax_osc swaps behavioural stand-ins in for those blocks
    names = [name.strip() for name in os.environ.get("LOOP_BEHAV", "").split(",") if name.strip()]
    if names == ["all"]:
        names = list(STAND_INS)
    unknown = [name for name in names if name not in STAND_INS]
    if unknown:
        raise BenchError(f"LOOP_BEHAV names no stand-in for {', '.join(unknown)}")
    return names


def rounding():
    # LOOP_ROUNDING=worst starts the filter half a tap step below the 2.0 GHz level, as a
    # held tap could, on the side where the slow tail adds to the 45 deg lag
    value = os.environ.get("LOOP_ROUNDING", "").strip()
    if value not in ("", "worst"):
        raise BenchError(f"LOOP_ROUNDING must be empty or 'worst', not {value!r}")
    return value == "worst"


class Setup:
    def __init__(self):
        self.root = Path.cwd().resolve()
        self.work = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.behav = stand_ins()
        self.worst_rounding = rounding()
        self.pair_on = True
        self.dll_vctl = None
        self.dll_line = None
        self.work.mkdir(parents=True, exist_ok=True)
        self.buffer = self.kit_buffer()
        self.includes = self.cell_includes()
        self.dll_nodes = dll_nodes(self.root, self.netlist)
        self.taps = measure_taps(self)

    def kit_buffer(self):
        # the kit's CDL names devices M..., which the OSDI models will not take
        source = Path(environment("PDK_ROOT")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
        try:
            text = source.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the kit netlist {source}: {error.strerror}") from None
        match = re.search(rf"^\.SUBCKT {KIT_BUFFER} .*?^\.ENDS", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{KIT_BUFFER} not found in {source}")
        lines = []
        for line in match.group(0).splitlines():
            if re.match(r"^M", line, re.I):
                line = "N" + line[1:]
                line = re.sub(r"\s+w=\S+", "", line, flags=re.I)
            lines.append(line)
        path = self.work / "kit_buffer.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def cell_includes(self):
        lines = [f".include {self.header}"]
        leaves = [name for name in self.behav if name != "relax_osc"]
        if leaves:
            kept = []
            skipping = False
            for line in self.netlist.read_text().splitlines():
                start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
                if start and start.group(1).lower() in leaves:
                    skipping = True
                if not skipping:
                    kept.append(line)
                if skipping and re.match(r"^\s*\.ends\b", line, re.I):
                    skipping = False
            mixed = self.work / "cells_mixed.spice"
            mixed.write_text("\n".join(kept) + "\n")
            lines.append(f".include {mixed}")
        else:
            lines.append(f".include {self.netlist}")
        for name in self.behav:
            lines.append(f".include {self.root / 'behav' / (name + '.sp')}")
        if "relax_osc" not in self.behav:
            lines.append(f".include {self.root / 'circuits' / 'relax_osc.sp'}")
        lines.append(f".include {self.root / 'circuits' / 'quad_pd.sp'}")
        lines.append(f".include {self.root / 'circuits' / 'jinrel_core.sp'}")
        lines.append(f".include {self.buffer}")
        return lines

    def tap_volts(self, tap):
        return self.taps[tap]

    def within(self, name):
        # the decks share the characterisation's files but write their own
        deck = copy.copy(self)
        deck.work = self.work / name
        deck.work.mkdir(exist_ok=True)
        return deck


# deck text

PORT_ORDER = (["en", "ref", "clk_out", "clk_div"] + [f"t{k}" for k in range(1, BANDS)]
              + ["s0", "s1", "hold", "l0", "l1", "l2", "l3", "vc_hi", "vc_lo", "dll_rst_n", "pair_en"])


def core_instance(setup, name, band, tap, level, ref, hold, closed=False):
    # logic inputs come through 1 kOhm from the rails, and every port gets its wire load
    levels = {f"t{k}": k <= band for k in range(1, BANDS)}
    levels.update({"s0": True, "s1": False, "en": True})
    levels.update({f"l{bit}": bool(tap >> bit & 1) for bit in range(4)})

    # The band decks hold the DLL in reset with the single detector on both resistors. A
    # closed-loop deck starts as the controller leaves it in LOCKED, DLL_WAIT after the close:
    # the line locked and pair_en high.
    if closed and setup.dll_vctl is None:
        raise BenchError("a closed-loop deck needs the DLL's locked control voltage")
    levels.update({"dll_rst_n": closed, "pair_en": closed and setup.pair_on})
    nets = {port: f"{port}_{name}" for port in PORT_ORDER}
    nets["ref"] = ref
    lines = [f"* {name}: band {band}, tap {tap}, filter at {level:.6f} V"]
    for port, high in levels.items():
        lines.append(f"r{port}_{name} {nets[port]} {'logic_high' if high else '0'} 1k")
    lines.append(f"rhold_{name} {nets['hold']} {hold} 1k")
    for port in PORT_ORDER:
        if port != "ref":
            lines.append(f"cw{port}_{name} {nets[port]} 0 {{0.5f*wire_scale}}")
    lines.append(f"cload_clk_out_{name} {nets['clk_out']} 0 20f")
    for port in ("clk_div", "vc_hi", "vc_lo"):
        lines.append(f"cload_{port}_{name} {nets[port]} 0 1f")
    lines.append(f"x{name} vdd_core 0 " + " ".join(nets[port] for port in PORT_ORDER) + " jinrel_core")
    preset = f"v(x{name}.vc)={level:.6f} v(x{name}.vcap)={level:.6f}"
    control = setup.dll_vctl if closed else setup.vdd
    preset += "".join(f" v(x{name}.{node})={control:.6f}" for node in setup.dll_nodes)

    # under uic the latch would start with q and qb both low, so it is preset
    if "relax_osc" not in setup.behav:
        preset += f" v(x{name}.q)=0 v(x{name}.qb)={setup.vdd:.4f}"
    return lines, preset, nets


def deck(setup, title, body, presets, stop_ns, saves, data, supply=None):
    lines = [title] + setup.includes + [".options method=trap rshunt=1e12"]
    lines += supply or ["vcore vdd_core 0 {vdd}"]
    lines += ["vbench vdd_bench 0 {vdd}", "rhigh vdd_bench logic_high 10"] + body
    lines.append(".ic " + " ".join(presets))

    # the operating point of several cores in parallel does not converge (TSPC nodes,
    # the buffer's fighting inverters), so every deck starts from the presets under uic
    lines += [
        f".tran {MAX_STEP} {stop_ns:.4f}n 0 {MAX_STEP} uic",
        ".save " + " ".join(saves),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(setup, name, text, stop_ns):
    data = setup.work / f"{name}.dat"
    if data.exists():
        data.unlink()
    simulate(setup.work, name, text)
    columns = load_wrdata(data)
    if columns["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{name}.sp stopped at {columns['time'][-1]:.4g} s, before its end")
    return columns


def rising_edges(columns, vector, level, t_start, t_stop, what, least=8):
    edges = crossings(columns["time"], columns[vector], level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < least:
        raise BenchError(f"{what}: {len(edges)} rising edges from {1e9 * t_start:.1f} to {1e9 * t_stop:.1f} ns,"
                         " so it does not run")
    return edges


def steady_frequency(edges, what):
    half = len(edges) // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[half]) / (len(edges) - 1 - half)
    mean = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(first - second) > 1e-2 * mean:
        raise BenchError(f"{what}: frequency still moving ({1e-9 / first:.4f} then {1e-9 / second:.4f} GHz)")
    return 1.0 / mean


# hold levels

def measure_taps(setup):
    # The filter is preset to the hold circuit's own level at each tap, with the detector's
    # mean (half the supply, reference low) pulling through R1, so that vcap does not
    # start the loop off by the level's error.
    body = ["vmid mid 0 {vdd/2}"]
    for tap in range(TAPS):
        bits = " ".join(f"l{bit}_{tap}" for bit in range(4))
        for bit in range(4):
            body.append(f"rl{bit}_{tap} l{bit}_{tap} {'logic_high' if tap >> bit & 1 else '0'} 1k")
        body.append(f"xhold{tap} vdd_core 0 logic_high {bits} vc_{tap} vcap_{tap} vc_hold")
        body.append(f"xfilter{tap} 0 mid mid vc_{tap} vcap_{tap} loop_filter")
    lines = ["loop hold levels"] + setup.includes + [
        ".options rshunt=1e12",
        "vcore vdd_core 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "rhigh vdd_bench logic_high 10",
    ] + body + [
        ".control",
        "op",
        "print " + " ".join(f"v(vc_{tap})" for tap in range(TAPS)),
        ".endc",
        ".end",
    ]
    report = simulate(setup.work, "taps", "\n".join(lines) + "\n")
    levels = {}
    for tap in range(TAPS):
        found = re.search(rf"^v\(vc_{tap}\)\s*=\s*(\S+)", report, re.M)
        if not found:
            raise BenchError(f"no level for tap {tap} in taps.log")
        levels[tap] = float(found.group(1))
    ideal = [setup.vdd * (0.3 + 0.4 * tap / (TAPS - 1)) for tap in range(TAPS)]
    worst = max(abs(levels[tap] - ideal[tap]) for tap in range(TAPS))
    if worst > 0.05 * setup.vdd:
        raise BenchError(f"hold levels are up to {1e3 * worst:.1f} mV off the ideal taps (see taps.log)")
    return levels


# open-loop sweep

def sweep(setup, bands, index):
    body, presets, names = [], [], []
    for band in bands:
        for tap in SWEEP_TAPS:
            name = f"b{band}k{tap}"
            lines, preset, nets = core_instance(setup, name, band, tap, setup.tap_volts(tap), "0", "logic_high")
            body += lines
            presets.append(preset)
            names.append((band, tap, nets["clk_out"]))
    saves = [f"v({net})" for _, _, net in names]
    text = deck(setup, f"loop open-loop sweep, bands {' '.join(map(str, bands))}", body, presets,
                SWEEP_STOP_NS, saves, f"sweep{index}.dat")
    columns = run(setup, f"sweep{index}", text, SWEEP_STOP_NS)
    found = {}
    for band, tap, net in names:
        what = f"sweep band {band} tap {tap}"
        # band 8 at ss_hot runs near 1.1 GHz, so six edges are all that the window holds
        edges = rising_edges(columns, f"v({net})", setup.vdd / 2,
                             (SWEEP_STOP_NS - SWEEP_MEASURE_NS) * 1e-9, SWEEP_STOP_NS * 1e-9, what, least=5)
        found[(band, tap)] = steady_frequency(edges, what)
    return found


def tap_curve(frequency, band):
    points = [frequency[(band, tap)] for tap in SWEEP_TAPS]
    if not all(low < high for low, high in zip(points, points[1:])):
        raise BenchError(f"band {band}: frequency does not rise with the tap "
                         f"({', '.join(f'{1e-9 * f:.4f}' for f in points)} GHz)")
    return points


def tap_for(frequency, band, target):
    points = tap_curve(frequency, band)
    if not points[0] <= target <= points[-1]:
        return None
    return float(np.interp(target, points, SWEEP_TAPS))


def choose_band(setup):
    frequency = sweep(setup, [8], 0)
    middle = (TAPS - 1) / 2
    centre = np.interp(middle, SWEEP_TAPS, tap_curve(frequency, 8))
    guess = 8 + round(math.log(centre / F_TARGET) / math.log(BAND_STEP_GUESS))
    wanted = {min(max(guess, 0), BANDS - 1)}

    for index in range(1, 7):
        new = sorted(band for band in wanted if (band, 0) not in frequency)
        if new:
            frequency.update(sweep(setup, new, index))
        measured = sorted({band for band, _ in frequency})
        spots = {band: tap_for(frequency, band, F_TARGET) for band in measured}
        usable = {band: spot for band, spot in spots.items() if spot is not None}
        if usable:
            best = min(usable, key=lambda band: abs(usable[band] - middle))

            # A neighbour's 2.0 GHz point lies a band step away, over 5.8 taps at 61 % overlap,
            # so it cannot be nearer the middle than a point within CLEAR_TAPS of it. Further
            # out, only the slower band can be nearer when the point sits low, and only the
            # faster one when it sits high.
            if abs(usable[best] - middle) <= CLEAR_TAPS:
                return best, usable[best], frequency
            toward = best + 1 if usable[best] < middle else best - 1
            if not 0 <= toward < BANDS or (toward, 0) in frequency:
                return best, usable[best], frequency
            wanted = {toward}
            continue

        # no band reaches 2.0 GHz yet: step outwards, code 0 being the fastest band
        low, high = measured[0], measured[-1]
        if frequency[(high, SWEEP_TAPS[0])] > F_TARGET and high < BANDS - 1:
            wanted = {high + 1}
        elif frequency[(low, SWEEP_TAPS[-1])] < F_TARGET and low > 0:
            wanted = {low - 1}
        else:
            raise BenchError("no band reaches 2.0 GHz within the tuning window")
    raise BenchError("the band search did not settle in 6 rounds")


# held runs

def time_mean(t, v, start, stop):
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2.0 * (stop - start)))


def free_running(setup, columns, out, divided, vc, t_start, t_stop, what):
    # mean frequency over whole divided periods, with the mean control voltage over the same span
    level = setup.vdd / 2
    marks = rising_edges(columns, divided, level, t_start, t_stop, f"{what}, clk_div", least=2)
    edges = crossings(columns["time"], columns[out], level, "rise")
    counted = np.count_nonzero((edges >= marks[0]) & (edges < marks[-1]))
    periods = len(marks) - 1
    if counted != RATIO * periods:
        raise BenchError(f"{what}: {counted} clk_out edges in {periods} clk_div periods, not {RATIO * periods}")
    span = marks[-1] - marks[0]
    return RATIO * periods / span, time_mean(columns["time"], columns[vc], marks[0], marks[-1])


def pulse_reference(ref_start_ns):
    half = REF_PERIOD / 2 * 1e9
    return [f"vref ref_source 0 pulse(0 {{vdd}} {ref_start_ns:.4f}n 20p 20p {half - 0.02:.4f}n {REF_PERIOD * 1e9:.4f}n)"]


def prelude(ref_start_ns, lead_deg):
    # Reference edges in quadrature with the held run's divided clock, up to the release edge,
    # which leads the divided clock by lead_deg. The detectors' mean is VDD/2, as with the
    # reference held low, while the DLL keeps its lock.
    period = REF_PERIOD * 1e9
    rise = ref_start_ns + (lead_deg - QUADRATURE_DEG) / 360.0 * period - period
    rises = []
    while rise + period / 2 > PRELUDE_START_NS:
        rises.append(rise)
        rise -= period
    points = []
    for rise in reversed(rises):
        if rise >= PRELUDE_START_NS:
            points += [(rise, "0"), (rise + 0.02, "{vdd}")]
        elif not points:
            points.append((0.0, "{vdd}"))
        points += [(rise + period / 2, "{vdd}"), (rise + period / 2 + 0.02, "0")]
    return points


def stepped_reference(ref_start_ns, lead_cycles, step_pct, cycles, lead_deg=None):
    # the pulse source's edges written out, with the frequency raised by step_pct from cycle lead_cycles on
    points = [] if lead_deg is None else prelude(ref_start_ns, lead_deg)
    t = ref_start_ns
    for cycle in range(cycles):
        period = REF_PERIOD * 1e9 / (1 + 0.01 * step_pct if cycle >= lead_cycles else 1.0)
        points += [(t, "0"), (t + 0.02, "{vdd}"), (t + period / 2, "{vdd}"), (t + period / 2 + 0.02, "0")]
        t += period
    lines = ["vref ref_source 0 pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(f"{time:.6f}n {value}" for time, value in points[start:start + 8]))
    lines.append("+ )")
    return lines


def loop_deck(setup, band, tap, level, source, stop_ns, data, saves=None, supply=None, closed=False):
    # hold stays low, so the filter moves freely from its preset
    lines, preset, nets = core_instance(setup, "core", band, tap, level, "ref_core", "0", closed)
    body = ["* reference through a kit buffer"] + source + [
        f"xref ref_source vdd_bench 0 ref_core {KIT_BUFFER}",
        "cwref ref_core 0 {0.5f*wire_scale}",
    ] + lines
    if saves is None:
        saves = ["v(ref_core)", f"v({nets['clk_div']})", f"v({nets['clk_out']})", "i(vcore)", "v(xcore.vc)"]
        if closed:
            saves.append(f"v(xcore.{setup.dll_nodes[0]})")
    text = deck(setup, f"loop closed, band {band}, filter at {level:.6f} V", body, [preset], stop_ns, saves,
                data, supply)
    return text, saves


def released(ref, ref_start_ns):
    # the quadrature edges before the release are not part of the step
    return ref[ref >= ref_start_ns * 1e-9 - REF_PERIOD / 8]


def locked_run(setup, name, title, band, tap, level, source, stop_ns, saves, ref_start_ns, supply=None):
    # the loop deck under its own title, with the reference and divided clock's rising edges
    text, saves = loop_deck(setup, band, tap, level, source, stop_ns, f"{name}.dat", saves, supply, closed=True)
    columns = run(setup, name, text.replace("loop closed,", f"loop {title},", 1), stop_ns)
    half = setup.vdd / 2
    ref = released(crossings(columns["time"], columns[saves[0]], half, "rise"), ref_start_ns)
    divided = crossings(columns["time"], columns[saves[1]], half, "rise")
    return columns, ref, divided


def held_start(setup, band, tap, level, index):
    # the loop deck with the reference past its end, so it repeats the loop run up to the release
    stop_ns = HELD_STOP_NS
    text, saves = loop_deck(setup, band, tap, level, pulse_reference(10 * stop_ns), stop_ns, f"held{index}.dat")
    columns = run(setup, f"held{index}", text, stop_ns)
    what = f"held run at {level:.5f} V"
    frequency, mean_vc = free_running(setup, columns, saves[2], saves[1], saves[4], HELD_MEASURE_NS * 1e-9,
                                      stop_ns * 1e-9, what)
    divided = rising_edges(columns, saves[1], setup.vdd / 2, 0.0, stop_ns * 1e-9, f"{what}, clk_div",
                           least=3)
    return frequency, mean_vc, divided


def find_level(setup, band, frequency):
    # the sweep's tap levels give the first guess, and held runs refine it by the secant rule
    levels = [setup.tap_volts(tap) for tap in SWEEP_TAPS]
    points = tap_curve(frequency, band)
    slope = (points[-1] - points[0]) / (levels[-1] - levels[0])
    level = float(np.interp(F_TARGET, points, levels))
    found = []
    for index in range(HELD_RUNS):
        tap = nearest_tap(setup, level)
        measured, mean_vc, divided = held_start(setup, band, tap, level, index)
        if found:
            _, f_old, v_old, _, _ = found[-1]
            if abs(mean_vc - v_old) > 1e-5 and (measured - f_old) / (mean_vc - v_old) > 0:
                slope = (measured - f_old) / (mean_vc - v_old)
        target = mean_vc + (F_TARGET - measured) / slope
        found.append((level, measured, mean_vc, divided, target))
        note(f"held run {index}: preset {level:.5f} V, mean vc {mean_vc:.5f} V, {1e-9 * measured:.5f} GHz, "
             f"next {target:.5f} V")
        if abs(target - level) < LEVEL_TOLERANCE:
            break
        if not setup.taps[0] - 0.02 <= target <= setup.taps[TAPS - 1] + 0.02:
            raise BenchError(f"band {band}: the 2.0 GHz level moved to {target:.4f} V, outside the tuning window")
        level = target

    # the stand-in dividers jitter by a time step, which can keep the search from settling,
    # so the closest run is kept
    best = min(found, key=lambda run: abs(run[4] - run[0]))
    if abs(best[4] - best[0]) > 4 * LEVEL_TOLERANCE:
        raise BenchError(f"band {band}: the 2.0 GHz level did not settle within {4e3 * LEVEL_TOLERANCE:g} mV in "
                         f"{HELD_RUNS} held runs")
    return best[0], best[3], (best[2], best[1])


def nearest_tap(setup, level):
    return min(range(TAPS), key=lambda tap: abs(setup.tap_volts(tap) - level))


def place_reference(lock_deg, divided, offset_deg=PHASE_OFFSET_DEG):
    # the reference's first edge comes just after the release, the divided clock offset_deg late
    lead = (lock_deg + offset_deg) / 360.0 * REF_PERIOD
    starts = divided - lead
    starts = starts[starts >= RELEASE_NS * 1e-9]
    if len(starts) == 0:
        raise BenchError("no divided edge after the release in the held run")
    return starts[0] * 1e9


# closed loop

def final_window(first_ref):
    # the drift window's bounds sit half a cycle off the reference edges
    stop = first_ref + (SETTLE_CYCLES - 0.5) * REF_PERIOD
    return stop - DRIFT_CYCLES * REF_PERIOD, stop


def write_trace(path, ref, divided, t, vc, lock_deg):
    # phase error against the lock phase, and vc, at each reference edge
    times, phase = phase_deg(ref, divided, F_REF)
    write_cycles(path, "phase_error_deg", times, phase - lock_deg, np.interp(times, t, vc))


def write_cycles(path, phase_name, times, phase, vc):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", phase_name, "vc_v"])
        for time, degrees, volts in zip(times, phase, vc):
            writer.writerow([f"{1e9 * time:.6f}", f"{degrees:.4f}", f"{volts:.6f}"])


def traced(action):
    # the traces feed the plots alone, so a run that cannot give one keeps its figures
    try:
        action()
    except (BenchError, MeasureError, OSError) as error:
        note(f"no trace written ({error})")


def read_model_vc(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the model's vc record {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        try:
            time, volts = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path}, line {number}: expected 'TIME VC', got {line.strip()!r}") from None
        rows.append((time, volts))
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} samples of vc, too few for a trace")
    return np.array(rows).T


def closed_loop(setup, band, tap, level, ref_start_ns, lock_deg):
    # the window starts with the drift window, whose 16 cycles show the loop in lock
    window = ref_start_ns + WINDOW_START_CYCLES * REF_PERIOD * 1e9
    stop_ns = window + WINDOW_CYCLES * REF_PERIOD * 1e9 + 1.0
    cycles = math.ceil((stop_ns - ref_start_ns) / (REF_PERIOD * 1e9)) + 1
    source = stepped_reference(ref_start_ns, 0, 0.0, cycles, lock_deg + PHASE_OFFSET_DEG)
    text, saves = loop_deck(setup, band, tap, level, source, stop_ns, "loop.dat", closed=True)
    columns = run(setup, "loop", text, stop_ns)
    t = columns["time"]
    half = setup.vdd / 2
    start = window * 1e-9
    stop = start + WINDOW_CYCLES * REF_PERIOD

    ref = released(crossings(t, columns[saves[0]], half, "rise"), ref_start_ns)
    divided = crossings(t, columns[saves[1]], half, "rise")
    out = crossings(t, columns[saves[2]], half, "rise")
    figures, failures = {}, []

    def measured(name, action):
        try:
            figures[name] = action()
        except MeasureError as error:
            failures.append(f"{name}: {error}")

    measured("lock_drift_deg", lambda: lock_drift_deg(ref, divided, F_REF, *final_window(ref_start_ns * 1e-9)))
    spurs = {}
    measured("spurs", lambda: spurs.update(spurs_dbc(t, columns[saves[2]], F_TARGET, [F_REF, 2 * F_REF], start, stop)))
    figures.pop("spurs", None)
    if spurs:
        figures["spur_250_dbc"] = spurs[F_REF]
        figures["spur_500_dbc"] = spurs[2 * F_REF]
    measured("pj_pp_ps", lambda: 1e12 * period_jitter_pp(out, start, stop))
    traced(lambda: write_trace(setup.work / "loop_trace_schematic.csv", ref, divided, t, columns[saves[4]],
                               lock_deg))
    measured("power_mw", lambda: mean_power_mw(t, columns[saves[3]], setup.vdd, start, stop))
    try:
        figures["phase_low_deg"], figures["phase_high_deg"] = phase_range(ref, divided)
    except (BenchError, MeasureError) as error:
        failures.append(f"phase range: {error}")
    inside = out[(out >= start) & (out < stop)]
    if len(inside) >= 2:
        figures["f_out_ghz"] = 1e-9 * (len(inside) - 1) / (inside[-1] - inside[0])
    figures.update(dll_drift(setup, t, columns[saves[5]], ref_start_ns * 1e-9, start, stop))
    return figures, failures, ref, divided


def dll_drift(setup, t, vctl, release, start, stop):
    # the line's control voltage against its preset, at the release and over the window
    at_release = float(np.interp(release, t, vctl))
    inside = (t >= start) & (t <= stop)
    note(f"dll: vctl preset {setup.dll_vctl:.5f} V, {at_release:.5f} V at the release, "
         f"{float(np.min(vctl[inside])):.5f} to {float(np.max(vctl[inside])):.5f} V over the window")
    return {"dll_vctl_release_mv": 1e3 * (at_release - setup.dll_vctl),
            "dll_vctl_window_mv": 1e3 * (time_mean(t, vctl, start, stop) - setup.dll_vctl)}


def once(key, action):
    # Both decks ask for the same profile deck when their level and direction agree (at tt),
    # and always for the same model build, so the first to ask runs it and the other waits
    # for its result or its error.
    with SHARED:
        found = SHARED_RUNS.get(key)
        owner = found is None
        if owner:
            found = SHARED_RUNS[key] = Future()
    if owner:
        try:
            found.set_result(action())
        except BaseException as error:
            found.set_exception(error)
    elif not found.done():
        note(f"waiting for the other deck's {key[0]}")
    return found.result()


# comparison with the model

def profile(setup, band, level, direction, held_point):
    return once(("band profile", band, level, direction, tuple(held_point)),
                lambda: run_profile(setup, band, level, direction, held_point))


def run_profile(setup, band, level, direction, held_point):
    # The band's frequency around the level, reaching further on the side that vc moves to
    # after the step. Each core free-runs from its own preset like the held runs, and the kept
    # held run gives the point at the level itself.
    wanted = sorted(level + direction * offset for offset in PROFILE_OFFSETS)
    body, presets, cores, saves = [], [], [], []
    for index, volts in enumerate(wanted):
        name = f"p{index}"
        lines, preset, nets = core_instance(setup, name, band, nearest_tap(setup, volts), volts, "0", "0")
        body += lines
        presets.append(preset)
        vectors = (f"v({nets['clk_out']})", f"v({nets['clk_div']})", f"v(x{name}.vc)")
        cores.append((volts, vectors))
        saves += vectors
    text = deck(setup, f"loop band {band} profile", body, presets, PROFILE_STOP_NS, saves, "profile.dat")
    columns = run(setup, "profile", text, PROFILE_STOP_NS)
    table = [held_point]
    for volts, vectors in cores:
        frequency, mean_vc = free_running(setup, columns, *vectors, HELD_MEASURE_NS * 1e-9, PROFILE_STOP_NS * 1e-9,
                                          f"profile at {volts:.4f} V")
        table.append((mean_vc, frequency))
        note(f"profile: preset {volts:.5f} V, mean vc {mean_vc:.5f} V, {1e-9 * frequency:.5f} GHz")
    table.sort()
    if any(high[0] <= low[0] or high[1] <= low[1] for low, high in zip(table, table[1:])):
        raise BenchError("band profile: frequency does not rise with the control voltage "
                         + ", ".join(f"{vc:.4f} V {1e-9 * f:.4f} GHz" for vc, f in table))
    return table


def phase_range(ref, divided):
    # the lock monitor reads the phase between 0 and 180 deg, so the run's extremes are printed
    _, phase, slips = cycle_phase(ref, divided)
    if slips or len(phase) == 0:
        raise BenchError(f"the phase range has {slips} slipped cycles and {len(phase)} whole ones")
    return float(phase.min()), float(phase.max())


def step_figures(ref, divided):
    # a slip or a phase that never settles leaves the agreement rows without a figure
    if cycle_slips(ref, divided, F_REF):
        return "slipped a cycle"
    times, phase = phase_deg(ref, divided, F_REF)
    start, stop = final_window(ref[0])
    try:
        return step_response(times, phase, ref[0], start, stop)
    except MeasureError as error:
        if "never settles" not in str(error):
            raise
        return str(error)


def model_run(setup, band, level, lead_deg, table):
    try:
        import model_sim
    except ImportError as error:
        raise BenchError(f"the model driver cannot be loaded ({error})") from None
    try:
        return model_phase_step(model_sim, setup, band, level, lead_deg, table)
    except model_sim.ModelError as error:
        raise BenchError(f"model: {error}") from None


def model_phase_step(model_sim, setup, band, level, lead_deg, table):
    path, executable = model_setup(model_sim, setup, band, table)
    edges = setup.work / "model_edges.txt"
    vc_record = setup.work / "model_vc.txt"
    for old in (edges, vc_record):
        if old.exists():
            old.unlink()
    stop_ns = RELEASE_NS + (SETTLE_CYCLES + 2) * REF_PERIOD * 1e9
    model_sim.run(executable, path, "phase_step", band=band, vc=f"{level:.6f}", phase_deg=f"{lead_deg:.4f}",
                  release_ns=f"{RELEASE_NS:g}", stop_ns=f"{stop_ns:.1f}", edges_out=str(edges),
                  vc_out=str(vc_record), pair=int(setup.pair_on))
    ref, divided = load_edges(edges)
    traced(lambda: write_trace(setup.work / "loop_trace_model.csv", ref, divided, *read_model_vc(vc_record),
                               lead_deg - PHASE_OFFSET_DEG))
    return ref, divided


def model_setup(model_sim, setup, band, table):
    found = model_sim.filter_from_netlist(setup.netlist)
    if not isinstance(found, dict):
        found = dict(zip(("r1", "r2", "c", "c3"), found))
    params = {
        "vdd": setup.vdd, "r1": found["r1"], "r2": found["r2"], "c": found["c"], "c3": found["c3"],
        "pd_high": setup.vdd, "pd_low": 0.0,
        "vc_point": [vc for vc, _ in table],
        "f_osc": {band: [f for _, f in table]},
        # hold and window values are not used by the steps
        "hold_level": [setup.tap_volts(tap) for tap in range(TAPS)],
        "hold_r": 1e3,
        "win_hi": 0.75 * setup.vdd, "win_lo": 0.25 * setup.vdd,
    }

    # the lines as the DLL's own lock run at this corner measured them
    if setup.dll_line is None:
        raise BenchError("the model's steps need the DLL's figures from its lock run")
    params["dll_enable"] = 1
    params.update({name: setup.dll_line[name] for name in DLL_PARAMS})
    path = setup.work / "model_params.txt"
    model_sim.write_params(path, params)
    return path, once(("model build",), lambda: model_sim.build(setup.work / "model_build"))


def compare(setup, band, level, lead_deg, ref, divided, held_point):
    table = profile(setup, band, level, 1, held_point)
    model_ref, model_divided = model_run(setup, band, level, lead_deg, table)
    return both_runs("phase", {"schematic": step_figures(ref, divided),
                               "model": step_figures(model_ref, model_divided)})


def both_runs(kind, found):
    # each run gives (settling, overshoot), or a string that says why it has none
    figures, misses = {}, []
    for tag in ("schematic", "model"):
        if isinstance(found[tag], str):
            misses.append(f"the {tag} run {found[tag]}")
            continue
        figures[f"{kind}_settle_ns_{tag}"] = 1e9 * found[tag][0]
        figures[f"{kind}_overshoot_pct_{tag}"] = 100.0 * found[tag][1]
    if not misses:
        agreement(figures, kind, misses)
    return figures, misses


def agreement(figures, kind, misses):
    settle = figures[f"{kind}_settle_ns_schematic"], figures[f"{kind}_settle_ns_model"]
    figures[f"{kind}_settle_err_pct"] = 100.0 * abs(settle[1] - settle[0]) / settle[0]
    overshoot = figures[f"{kind}_overshoot_pct_schematic"], figures[f"{kind}_overshoot_pct_model"]
    if overshoot[0] > 0:
        figures[f"{kind}_overshoot_err_pct"] = 100.0 * abs(overshoot[1] - overshoot[0]) / overshoot[0]
    elif overshoot[1] == 0:
        figures[f"{kind}_overshoot_err_pct"] = 0.0
    else:
        misses.append("the schematic run has no overshoot and the model has, so the overshoot has no ratio")


# phase step deck

def phase_step(deck, point):
    setup = deck.setup
    band, level, divided, held_point, lock_deg = point

    # the worst rounding starts half a tap step low, with the reference placed as for the level itself
    start_level = level
    if setup.worst_rounding:
        start_level = level - 0.5 * (setup.tap_volts(TAPS - 1) - setup.tap_volts(0)) / (TAPS - 1)
        _, _, divided = held_start(setup, band, nearest_tap(setup, start_level), start_level, HELD_RUNS)
    tap = nearest_tap(setup, start_level)
    ref_start = place_reference(lock_deg, divided)
    figures, failures, ref, divided = closed_loop(setup, band, tap, start_level, ref_start, lock_deg)
    deck.failures += failures
    for name in ("lock_drift_deg", "spur_250_dbc", "spur_500_dbc", "pj_pp_ps", "power_mw", "phase_low_deg",
                 "phase_high_deg", "dll_vctl_release_mv", "dll_vctl_window_mv"):
        if name in figures:
            deck.put(name, f"{figures[name]:.4f}")
    deck.put("start_v", f"{start_level:.5f}")
    if "f_out_ghz" in figures:
        deck.put("f_out_ghz", f"{figures['f_out_ghz']:.5f}")

    found, misses = compare(setup, band, start_level, lock_deg + PHASE_OFFSET_DEG, ref, divided, held_point)
    for name, value in found.items():
        deck.put(name, f"{value:.4f}")
    deck.failures += [f"after the step {miss}, so there is no agreement figure" for miss in misses]


# frequency step

def step_stop_ns(ref_start_ns, step_pct, after_cycles):
    after = REF_PERIOD / (1 + 0.01 * step_pct)
    t_step_ns = ref_start_ns + STEP_LEAD_CYCLES * REF_PERIOD * 1e9
    return t_step_ns + (after_cycles + 1.5) * after * 1e9


def step_run(setup, band, tap, level, ref_start_ns, step_pct, after_cycles):
    cycles = STEP_LEAD_CYCLES + after_cycles + 2
    stop_ns = step_stop_ns(ref_start_ns, step_pct, after_cycles)
    source = stepped_reference(ref_start_ns, STEP_LEAD_CYCLES, step_pct, cycles, lock_deg_of(setup, level))
    _, ref, divided = locked_run(setup, "step", "frequency step", band, tap, level, source, stop_ns,
                                 ["v(ref_core)", "v(clk_div_core)", "v(xcore.vc)"], ref_start_ns)
    return ref, divided, stop_ns


def step_figures_of(tag, ref, divided, step_pct, after_cycles=STEP_AFTER_CYCLES):
    # the step starts with the first short reference cycle, and the frequency is taken over
    # each divided period
    if len(ref) < STEP_LEAD_CYCLES + after_cycles + 1:
        raise BenchError(f"the {tag} run has {len(ref)} reference edges, too few for the step")
    t_step = ref[STEP_LEAD_CYCLES]
    t_stop = t_step + after_cycles * REF_PERIOD / (1 + 0.01 * step_pct)
    starts, phase, slips = cycle_phase(ref, divided)
    before = phase[starts < t_step]
    later = phase[(starts >= t_step) & (starts < t_stop)]
    trace = (f"{tag}: lock phase {np.mean(before):.2f} deg before the step, then {later.min():.2f} to "
             f"{later.max():.2f} deg, {np.mean(later[-DRIFT_CYCLES:]):.2f} deg at the end, {slips} slipped cycles"
             if len(before) and len(later) > DRIFT_CYCLES else f"{tag}: {slips} slipped cycles")
    note(trace)
    if slips:
        return "slipped a cycle", trace
    times, frequency = cycle_frequency(divided, RATIO)
    try:
        return settling(times, frequency, t_step, F_TARGET, F_TARGET * (1 + 0.01 * step_pct), t_stop,
                        least=STEP_CONFIRM_CYCLES), trace
    except MeasureError as error:
        if "never settles" not in str(error):
            raise
        return str(error), trace


def step_cycles(model_found, step_pct):
    # The agreement row passes only while the transistors settle within 1/(1 - 0.2) of the model's
    # time, so a run that holds that time and the confirming cycles after it gives every
    # passing case the figures of the full run. A model run without a settling time keeps
    # the full run.
    if isinstance(model_found, str):
        return STEP_AFTER_CYCLES
    after = REF_PERIOD / (1 + 0.01 * step_pct)
    wanted = math.ceil(model_found[0] / (1 - AGREEMENT_LIMIT) / after) + STEP_CONFIRM_CYCLES + STEP_SPARE_CYCLES
    return min(STEP_AFTER_CYCLES, wanted)


def model_freq_step(setup, band, level, step_pct, table, first_ref_ns, stop_ns):
    try:
        import model_sim
    except ImportError as error:
        raise BenchError(f"the model driver cannot be loaded ({error})") from None
    try:
        path, executable = model_setup(model_sim, setup, band, table)
        edges = setup.work / "model_step_edges.txt"
        if edges.exists():
            edges.unlink()

        # half a cycle early, so that the model's own first edge, a fraction of a degree off, keeps the same cycle
        step_ns = first_ref_ns + (STEP_LEAD_CYCLES - 0.5) * REF_PERIOD * 1e9
        found = model_sim.run(executable, path, "freq_step", band=band, vc=f"{level:.6f}",
                              step_pct=f"{step_pct:g}", step_ns=f"{step_ns:.4f}", release_ns=f"{RELEASE_NS:g}",
                              stop_ns=f"{stop_ns + 2:.1f}", edges_out=str(edges), pair=int(setup.pair_on))
    except model_sim.ModelError as error:
        raise BenchError(f"model: {error}") from None
    ref, divided = load_edges(edges)
    if len(ref) <= STEP_LEAD_CYCLES or abs(1e9 * ref[STEP_LEAD_CYCLES] - found["step_edge_ns"]) > 1e-3:
        raise BenchError(f"the model's step edge at {found['step_edge_ns']:.3f} ns is not its reference edge "
                         f"{STEP_LEAD_CYCLES} after the first")
    return ref, divided


def lock_deg_of(setup, level):
    return 180.0 * level / setup.vdd


def lock_point(setup):
    # the band and the 2.0 GHz level, with the kept held run's divided edges and the placed lock phase
    band, _, frequency = choose_band(setup)
    level, divided, held_point = find_level(setup, band, frequency)
    return band, level, divided, held_point, lock_deg_of(setup, level)


def freq_step(deck, point, away):
    setup = deck.setup
    band, level, divided, held_point, lock_deg = point

    # a step up in reference frequency raises vc and the lock phase
    toward = 1.0 if lock_deg < 90.0 else -1.0
    step_pct = STEP_PCT * (-toward if away else toward)
    direction = 1 if step_pct > 0 else -1
    note(f"lock phase {lock_deg:.2f} deg, reference step {step_pct:+g} %, "
         f"{'away from' if away else 'toward'} 90 deg")

    ref_start = place_reference(lock_deg, divided, 0.0)
    deck.put("lock_phase_deg", f"{lock_deg:.3f}")
    deck.put("step_pct", f"{step_pct:g}")

    # the model runs first and sizes the transistor run
    table = profile(setup, band, level, direction, held_point)
    model_ref, model_divided = model_freq_step(setup, band, level, step_pct, table, ref_start,
                                               step_stop_ns(ref_start, step_pct, STEP_AFTER_CYCLES))
    model_found = step_figures_of("model", model_ref, model_divided, step_pct)[0]
    after_cycles = step_cycles(model_found, step_pct)
    deck.put("step_after_cycles", f"{after_cycles}")

    ref, divided, _ = step_run(setup, band, nearest_tap(setup, level), level, ref_start, step_pct, after_cycles)
    try:
        low, high = phase_range(ref, divided)
        deck.put("step_phase_low_deg", f"{low:.3f}")
        deck.put("step_phase_high_deg", f"{high:.3f}")
    except (BenchError, MeasureError) as error:
        deck.failures.append(f"no phase range ({error})")
    figures, misses = both_runs("freq", {
        "schematic": step_figures_of("schematic", ref, divided, step_pct, after_cycles)[0],
        "model": step_figures_of("model", model_ref, model_divided, step_pct, after_cycles)[0]})
    for name, value in figures.items():
        deck.put(name, f"{value:.4f}")
    deck.failures += [f"after the step {miss}, so there is no agreement figure" for miss in misses]


# supply step

def stepped_supply(down_ns, back_ns):
    # only the core's source steps, so the reference buffer and the logic inputs stay on the bench rail
    low = f"{{vdd{SUPPLY_STEP_V:+g}}}"
    points = [(0.0, "{vdd}"), (down_ns, "{vdd}"), (down_ns + SUPPLY_RAMP_NS, low), (back_ns, low),
              (back_ns + SUPPLY_RAMP_NS, "{vdd}")]
    return ["vcore vdd_core 0 pwl(" + " ".join(f"{time:.6f}n {value}" for time, value in points) + ")"]


def check_supply(columns, vdd, down, back):
    # a source that lost its pwl would give a clean run without a step
    for time, wanted in ((0.5 * down, vdd), (0.5 * (down + back), vdd + SUPPLY_STEP_V),
                         (back + 0.5 * (back - down), vdd)):
        found = float(np.interp(time, columns["time"], columns["v(vdd_core)"]))
        if abs(found - wanted) > SUPPLY_CHECK_V:
            raise BenchError(f"the core supply is {found:.4f} V at {1e9 * time:.1f} ns, not {wanted:.4f} V")


def supply_cycles(ref, divided, lead_cycles=STEP_LEAD_CYCLES, hold_cycles=SUPPLY_HOLD_CYCLES):
    # the phase of each reference cycle up to the end of the second hold, with the two step edges
    wanted = lead_cycles + 2 * hold_cycles
    ref = np.asarray(ref, dtype=float)
    if len(ref) <= wanted:
        raise BenchError(f"{len(ref)} reference edges, {wanted + 1} needed for the supply steps")
    ref = ref[:wanted + 1]
    starts, phase, slips = cycle_phase(ref, divided)
    if len(starts) + slips != wanted:
        raise BenchError(f"the divided clock covers {len(starts) + slips} of the {wanted} reference cycles "
                         "of the supply steps")
    return starts, phase, slips, ref[lead_cycles], ref[lead_cycles + hold_cycles]


def supply_figures(starts, phase, slips, down, back):
    if slips:
        raise BenchError(f"{slips} slipped cycles during the supply steps, so there is no supply_step_deg")
    lock = float(np.mean(phase[starts < down]))
    low = phase[(starts >= down) & (starts < back)]
    high = phase[starts >= back]
    note(f"supply step: lock phase {lock:.2f} deg, {low.min():.2f} to {low.max():.2f} deg on the low supply, "
         f"{high.min():.2f} to {high.max():.2f} deg after the step back")
    return {
        "supply_step_deg": float(np.max(np.abs(phase[starts >= down] - lock))),
        "supply_low_final_deg": float(low[-1]),
        "supply_back_final_deg": float(high[-1]),
        "supply_lock_phase_deg": lock,
    }


def supply_main(setup):
    band, level, divided, _, lock_deg = characterise(setup)
    ref_start = place_reference(lock_deg, divided, 0.0)
    down_ns = ref_start + STEP_LEAD_CYCLES * REF_PERIOD * 1e9
    back_ns = down_ns + SUPPLY_HOLD_CYCLES * REF_PERIOD * 1e9
    stop_ns = step_stop_ns(ref_start, 0.0, 2 * SUPPLY_HOLD_CYCLES)
    note(f"supply step: band {band}, level {level:.5f} V, placed lock phase {lock_deg:.2f} deg, core supply "
         f"{1e3 * SUPPLY_STEP_V:+g} mV from {down_ns:.3f} to {back_ns:.3f} ns")
    print(f"band = {band}")
    print(f"level_v = {level:.5f}")
    print(f"dll_vctl_v = {setup.dll_vctl:.5f}")
    sys.stdout.flush()

    saves = ["v(ref_core)", "v(clk_div_core)", "v(xcore.vc)", "v(vdd_core)"]
    cycles = math.ceil((stop_ns - ref_start) / (REF_PERIOD * 1e9)) + 1
    source = stepped_reference(ref_start, 0, 0.0, cycles, lock_deg)
    columns, ref, divided = locked_run(setup, "supply_step", "supply step", band, nearest_tap(setup, level), level,
                                       source, stop_ns, saves, ref_start, stepped_supply(down_ns, back_ns))
    check_supply(columns, setup.vdd, 1e-9 * down_ns, 1e-9 * back_ns)
    starts, phase, slips, down, back = supply_cycles(ref, divided)
    vc = np.interp(starts, columns["time"], columns["v(xcore.vc)"])
    write_cycles(setup.work / "supply_step_trace.csv", "phase_deg", starts, phase, vc)
    print(f"slips = {slips}")
    sys.stdout.flush()
    for name, value in supply_figures(starts, phase, slips, down, back).items():
        print(f"{name} = {value:.4f}")


# the DLL's locked level

def dll_nodes(root, netlist):
    # the core nets of the lines' control node and of the pump's own capacitor nodes, found from
    # the netlists, because the DLL's insides change while its ports stay
    try:
        core = read_subcircuits((root / "circuits" / "jinrel_core.sp").read_text(), "circuits/jinrel_core.sp")
        pair = read_subcircuits((root / "circuits" / "quad_pd.sp").read_text(), "circuits/quad_pd.sp")
        cells = read_subcircuits(netlist.read_text(), netlist)
    except (NetlistError, OSError) as error:
        raise BenchError(f"cannot read the DLL's netlists: {error}") from None

    def instance(body, block, where):
        found = [line.split() for line in body if line.split()[-1].lower() == block]
        if len(found) != 1:
            raise BenchError(f"{where} holds {len(found)} instances of {block}, not one")
        return found[0][0].lower(), found[0][1:-1]

    for block, table in (("jinrel_core", core), ("quad_pd", pair), ("dll_pump", cells)):
        if block not in table:
            raise BenchError(f"no subcircuit {block} in the netlists")
    quad_name, quad_nets = instance(core["jinrel_core"][1], "quad_pd", "jinrel_core")
    pump_name, pump_nets = instance(pair["quad_pd"][1], "dll_pump", "quad_pd")
    quad_ports, pump_ports = pair["quad_pd"][0], cells["dll_pump"][0]
    if len(quad_nets) != len(quad_ports) or len(pump_nets) != len(pump_ports):
        raise BenchError("an instance of quad_pd or dll_pump does not match its ports")
    in_core = dict(zip(quad_ports, quad_nets))
    in_pair = dict(zip(pump_ports, pump_nets))

    def core_net(node):
        # the name under which ngspice sees a pump node from the core's instance
        if node in in_pair:
            outer = in_pair[node]
            return in_core[outer] if outer in in_core else f"{quad_name}.{outer}"
        return f"{quad_name}.{pump_name}.{node}"

    vss = pump_ports[1]
    nodes = []
    for line in cells["dll_pump"][1]:
        words = line.split()
        if not words[0].lower().startswith("c") or "wire_scale" in line or len(words) < 4:
            continue
        for node in words[1:3]:
            if node != vss and core_net(node) not in nodes:
                nodes.append(core_net(node))
    control = in_core.get("vctl")
    if control is None or control not in nodes:
        raise BenchError("the pump holds no capacitor on the lines' control node vctl")
    nodes.remove(control)
    return [control] + nodes


def dll_level(setup):
    # The DLL's lock run at this corner gives the control voltage that the closed-loop decks
    # preset and the lines' figures that the model's steps carry, through the same function
    # as in the model bench.
    try:
        import corner
    except ImportError as error:
        raise BenchError(f"the model bench's corner functions cannot be loaded ({error})") from None

    def folder(name):
        path = setup.work / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    own = SimpleNamespace(root=setup.root, header=setup.header, netlist=setup.netlist, vdd=setup.vdd,
                          corner=environment("SIGNOFF_CORNER"), folder=folder)
    try:
        found = corner.line_figures(own)
    except (corner.BenchError, MeasureError, SimulationError) as error:
        raise BenchError(f"DLL lock run: {error}") from None
    note(f"dll: reset {1e12 * found['dll_min_delay']:.1f} ps, locked {1e12 * found['dll_ref_delay']:.1f} ps, "
         f"replica {1e12 * found['dll_div_delay']:.1f} ps, settled {1e9 * found['settle_s']:.1f} ns, "
         f"vctl {found['vctl']:.5f} V")
    return found


def keep_line(setup, found):
    missing = [name for name in DLL_PARAMS + ("vctl",) if name not in found]
    if missing:
        raise BenchError(f"the DLL's lock run gave no {', '.join(missing)}")
    setup.dll_line = found
    setup.dll_vctl = found["vctl"]


def characterise(setup):
    # The DLL's lock run goes beside the band decks, which run one at a time. signoff reads
    # 'name = value' lines on stderr as well, so the DLL bench's own lines are noted
    # without their '=', and none of them becomes a figure of the loop.
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            if worker_count() < 2:
                keep_line(setup, dll_level(setup))
                return lock_point(setup)
            with ThreadPoolExecutor(max_workers=1) as pool:
                level = pool.submit(dll_level, setup)
                point = lock_point(setup)
                keep_line(setup, level.result())
        return point
    finally:
        for line in printed.getvalue().splitlines():
            note(f"dll lock run: {line.replace(' = ', ' ')}")


# both decks

class Deck:
    def __init__(self, name, setup, action):
        self.name = name
        self.setup = setup
        self.action = action
        self.figures = []
        self.failures = []

    def put(self, name, text):
        self.figures.append((name, text))

    def run(self):
        # a failure is kept with the figures found before it, so the other deck still reports
        CURRENT.deck = self.name
        try:
            self.action(self)
        except (BenchError, MeasureError, SimulationError) as error:
            self.failures.append(str(error))
        except Exception as error:
            note(traceback.format_exc().rstrip())
            self.failures.append(f"{type(error).__name__}: {error}")
        finally:
            CURRENT.deck = ""


def worker_count():
    # one ngspice run a core, so a single core runs the decks one after the other
    return 2 if len(os.sched_getaffinity(0)) >= 2 else 1


def both_decks(setup, point, away, chosen=DECKS):
    actions = {"phase_step": lambda deck: phase_step(deck, point),
               "freq_step": lambda deck: freq_step(deck, point, away)}
    SHARED_RUNS.clear()
    decks = [Deck(name, setup.within(folder), actions[folder]) for name, folder in chosen]
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        for done in [pool.submit(deck.run) for deck in decks]:
            done.result()
    return decks


def report(decks):
    failures = []
    for deck in decks:
        for name, text in deck.figures:
            print(f"{name} = {text}")
        failures += [f"{deck.name} deck: {failure}" for failure in deck.failures]
    sys.stdout.flush()
    if failures:
        raise BenchError("; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop transistor runs at N = 8 against the model: the "
                                     "45 deg phase step and the 2 % reference frequency step.")
    parser.add_argument("--away", action="store_true", help="step the reference frequency away from 90 deg "
                        "(design work only)")
    parser.add_argument("--supply-step", action="store_true", help="the core supply stepped by -35 mV and back "
                        "in lock, in place of both steps")
    parser.add_argument("--single", action="store_true", help="the phase step alone with pair_en held low, the "
                        "first detector on both resistors (comparison runs only)")
    arguments = parser.parse_args(argv)
    if arguments.away and arguments.supply_step:
        raise BenchError("--away belongs to the frequency step, which --supply-step does not run")
    if arguments.single and (arguments.away or arguments.supply_step):
        raise BenchError("--single runs the phase step alone, without --away or --supply-step")
    setup = Setup()
    setup.pair_on = not arguments.single
    if arguments.supply_step:
        supply_main(setup)
        return

    point = characterise(setup)
    band, level = point[:2]
    note(f"band {band}, level {level:.5f} V")
    print(f"band = {band}")
    print(f"level_v = {level:.5f}")
    print(f"dll_vctl_v = {setup.dll_vctl:.5f}")
    sys.stdout.flush()
    report(both_decks(setup, point, arguments.away, DECKS[:1] if arguments.single else DECKS))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
