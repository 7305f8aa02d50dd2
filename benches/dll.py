#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
from dll_measure import edge_offsets, edges, lock_index, mean_delays, period_window, ripple, thin, worst  # noqa: E402
from measure import MeasureError, crossings, load_wrdata, mean_power_mw  # noqa: E402
from spice import SimulationError, simulate, simulate_stepped  # noqa: E402

F_REF = 250e6
PERIOD = 1.0 / F_REF
TARGET = PERIOD / 4
TOLERANCE = 10e-12
CYCLES = 80
CONFIRM = 32
PHASE_DEG = 45
MAX_STEP_PS = 10.0
LOCK_STEP_PS = 3.0

# the divided clock at N = 8, div345 at 4 (s0 high, s1 low) and div2
RATIO = 8
SELECT = (1, 0)
KIT_CELLS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")
RAMP_PS = 20.0
# The release lies this far before or after a rising edge of div_q, and not before 20 ns,
# because rst_n takes about 15 ns to lift vctl from 0 V after the supplies ramp.
RELEASE_GAP = 0.1e-9
RELEASE_AFTER = 20e-9
TIMING_STOP = 20e-9
RELEASES = ("before", "after")
# The lock deck replays one period of div_i and div_q from the timing run. A sample is dropped
# where a straight segment passes within this of it, and the edges of two periods must agree
# within SETTLED first.
REPLAY_TOLERANCE = 0.5e-3
SETTLED = 0.1e-12

SEEDS = range(1, 31)
MISMATCH_CYCLES = 1

# chgtol at a hundredth of the default is kept from the trap trials, where the tt lock deck
# ran at 10 ps only with it
OPTIONS = ".options method=gear chgtol=1e-16"
# the lock runs hold the retimer's flops at 2 GHz and take the retime bench's settings
LOCK_OPTIONS = ".options method=trap rshunt=1e10"


class BenchError(RuntimeError):
    pass


class Setup:
    def __init__(self):
        values = {}
        for key in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER"):
            values[key] = os.environ.get(f"SIGNOFF_{key}")
            if not values[key]:
                raise BenchError(f"SIGNOFF_{key} is not set (run the bench through signoff)")
        try:
            self.vdd = float(values["VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {values['VDD']!r}") from None
        self.corner = values["CORNER"]
        self.work, self.header, self.netlist = (Path(values[key]).resolve() for key in ("DIR", "HEADER", "NETLIST"))
        self.pair = Path("circuits/quad_pd.sp").resolve()
        missing = [str(path) for path in (self.header, self.netlist, self.pair) if not path.is_file()]
        if missing:
            raise BenchError(f"no file {', '.join(missing)}; start from the project root")
        self.work.mkdir(parents=True, exist_ok=True)


def head(setup, title, *includes, options=OPTIONS):
    lines = [title, f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines + [options]) + "\n"


def run(folder, name, deck, max_step_ps, data):
    # The kit's models now and then stall gear ("timestep too small") at a moment that moves
    # with any change to the deck, so a stalled run is repeated at half and then a quarter of
    # the step. Any other failure ends the bench.
    folder.mkdir(parents=True, exist_ok=True)

    def text(step):
        if data.exists():
            data.unlink()
        return deck(step)

    try:
        _, tried = simulate_stepped(folder, name, text, (max_step_ps, max_step_ps / 2, max_step_ps / 4),
                                    "dll_run_complete")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    for step, again in zip(tried, tried[1:]):
        print(f"{folder.name}/{name}.sp stalled at a step of {step:g} ps, run again at {again:g} ps")
    if not data.is_file():
        raise BenchError(f"ngspice did not write {data.name} in {folder}")
    return load_wrdata(data)


# lock from reset

def bias_deck(setup):
    return f"""cgm_bias alone at {setup.corner}
.include {setup.header}
.include {setup.netlist}

Vbias vddbias 0 {{vdd}}
Xbias vddbias 0 vddbias vbn vbp cgm_bias
Cw1 vbn 0 {{0.5f*wire_scale}}

.control
op
print v(vbn)
echo dll_run_complete
.endc
.end
"""


def operating_level(setup, name, text, node):
    # one node's voltage from an operating point deck, which must lie inside the supply
    folder = setup.work / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        report = simulate(folder, name, text)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    found = re.findall(rf"^v\({node}\)\s*=\s*(\S+)", report, re.M)
    if "dll_run_complete" not in report or len(found) != 1:
        raise BenchError(f"the {name} run printed {len(found)} values of {node} (see {folder / (name + '.log')})")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"{node} = {found[0]!r} is not a number") from None
    if not 0 < level < setup.vdd:
        raise BenchError(f"{node} = {level} V lies outside the supply")
    return level


def bias_level(setup):
    return operating_level(setup, "bias", bias_deck(setup), "vbn")


def kit_cells(setup):
    # the kit's CDL names devices M..., which the OSDI models will not take
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    source = Path(root) / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit netlist {source}: {error.strerror}") from None
    lines = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} not found in {source}")
        for line in match.group(0).splitlines():
            if re.match(r"^M", line, re.I):
                line = re.sub(r"\s+w=\S+", "", "N" + line[1:], flags=re.I)
            lines.append(line)
    path = setup.work / "kit_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def probes(case):
    return [f"v(x{case}.ruler)", f"v(x{case}.ref_late)", f"v(vctl_{case})", f"v(x{case}.vfloor)",
            f"i(vpair_{case})"]


def buffered(case):
    # the pair's div_i and div_q after their input buffers
    return [f"v(x{case}.div_ib)", f"v(x{case}.div_qb)"]


def divided_sources(setup):
    # the oscillator's q and qb at N times the reference through two kit inverters each, and on
    # qb a copy of div345's input inverter
    vdd = setup.vdd
    clock = PERIOD / RATIO
    s0, s1 = (level * vdd for level in SELECT)
    return f"""Vq qs 0 pulse(0 {{vdd}} 40p 20p 20p {0.5e12 * clock - 20:.3f}p {1e12 * clock:.3f}p)
Vqb qbs 0 pulse({{vdd}} 0 40p 20p 20p {0.5e12 * clock - 20:.3f}p {1e12 * clock:.3f}p)
Xq1 qs vdd 0 qn {KIT_CELLS[0]}
Xq2 qn vdd 0 q {KIT_CELLS[1]}
Xb1 qbs vdd 0 qbn {KIT_CELLS[0]}
Xb2 qbn vdd 0 qb {KIT_CELLS[1]}
Nqbp qbl qb vdd vdd pmos_lvt l=42n nfin=1
Nqbn qbl qb 0 0 nmos_lvt l=42n nfin=1
Vs0 s0 0 pwl(0 0 {RAMP_PS:g}p {s0:g})
Vs1 s1 0 pwl(0 0 {RAMP_PS:g}p {s1:g})
Xdiv345 vdd 0 q s0 s1 div4 div345
Xdiv2 vdd 0 div4 div div2
Xretimer vdd 0 q qb div s0 s1 div_i div_q retimer
Cw8 q 0 {{0.5f*wire_scale}}
Cw9 qb 0 {{0.5f*wire_scale}}
Cw10 div 0 {{0.5f*wire_scale}}
Cw11 div4 0 {{0.5f*wire_scale}}
Cw12 qn 0 {{0.15f*wire_scale}}
Cw13 qbn 0 {{0.15f*wire_scale}}
Cw14 qbl 0 {{0.15f*wire_scale}}
"""


def replay_sources(replay):
    # one recorded period of div_i and div_q, repeated from the recorded phase
    lines = []
    for name in ("div_i", "div_q"):
        times, values = replay[name]
        points = " ".join(f"{1e12 * time:.4f}p {value:.6g}" for time, value in zip(times, values))
        lines.append(f"V{name} {name} 0 pwl({points}) r=0 td={1e12 * replay['delay']:.4f}p")
    return "\n".join(lines) + "\n"


def lock_deck(setup, vbn, max_step_ps, releases, ref_start, stop, data="lock.dat", replay=None):
    vdd = setup.vdd
    ramp = f"pwl(0 0 {RAMP_PS:g}p {{vdd}})"
    # One pair a release, on the same retimer and reference, so that the 2 GHz clock is
    # simulated once for both.
    pairs = ""
    for case in RELEASES:
        release = releases[case]
        pairs += f"""Vpair_{case} vddpair_{case} 0 {ramp}
Vrst_{case} rst_{case} 0 pwl(0 0 {1e9 * release - 0.01:.4f}n 0 {1e9 * release + 0.01:.4f}n {vdd})
X{case} vddpair_{case} 0 vbn rst_{case} ref div_i div_q y_{case} vctl_{case} quad_pd
Rlate_{case} y_{case} vc_{case} {{200k*res_scale}}
Cvc_{case} vc_{case} 0 {{1p*cap_scale}}
Cwy_{case} y_{case} 0 {{0.5f*wire_scale}}
Cwv_{case} vctl_{case} 0 {{0.5f*wire_scale}}
"""
    vectors = " ".join(["v(ref)", "v(div_i)", "v(div_q)"]
                       + [name for case in RELEASES for name in probes(case) + buffered(case)])
    if replay is None:
        includes, divided = (kit_cells(setup), setup.pair), divided_sources(setup)
        title = f"dll from reset at {setup.corner}"
    else:
        includes, divided = (setup.pair,), replay_sources(replay)
        title = f"dll from reset at {setup.corner}, div_i and div_q replayed"
    return head(setup, title, *includes, options=LOCK_OPTIONS) + f"""
* Every supply ramps from zero, because the operating points of the detector's and the
* flops' keepers fail at -40 C.
Vbench vdd 0 {ramp}

* cgm_bias's level from its own operating point
Vvbn vbn 0 {vbn:.6f}

{divided}
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref rs 0 pulse(0 {{vdd}} {1e12 * ref_start:.1f}p 20p 20p {0.5e12 * PERIOD - 20:.1f}p {1e12 * PERIOD:.1f}p)
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv

{pairs}
Cw1 ref 0 {{0.5f*wire_scale}}
Cw2 div_i 0 {{0.5f*wire_scale}}
Cw3 div_q 0 {{0.5f*wire_scale}}
Cw6 vbn 0 {{0.5f*wire_scale}}
Cw7 rsn 0 {{0.5f*wire_scale}}

.control
save {vectors}
tran {max_step_ps:g}p {1e9 * stop:.3f}n 0 {max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
echo dll_run_complete
.endc
.end
"""


def line_delays(columns, source, line, level):
    in_rise, in_fall = edges(columns["time"], columns[source], level)
    out_rise, out_fall = edges(columns["time"], columns[line], level)
    return mean_delays(in_rise, in_fall, out_rise, out_fall, PERIOD)


def timing(setup, vbn, max_step_ps):
    # div_i and div_q from a short run of the clock, dividers and retimer with both pairs held in
    # reset, for the releases, the reference's phase and the replay
    folder = setup.work / "timing"
    held = {case: 2 * TIMING_STOP for case in RELEASES}
    columns = run(folder, "timing", lambda step: lock_deck(setup, vbn, step, held, 0.2e-9, TIMING_STOP, "timing.dat"),
                  max_step_ps, folder / "timing.dat")
    t, div_i, div_q = columns["time"], columns["v(div_i)"], columns["v(div_q)"]
    found = divided_edges(t, div_i, div_q, setup.vdd / 2)
    return found, recorded_period(t, div_i, div_q, setup.vdd / 2)


def recorded_period(t, div_i, div_q, level):
    # The last whole period that opens an eighth of a period after a falling edge of div_q, where
    # both clocks are low, as the ramped supplies are at the start of the lock deck.
    falls = {name: crossings(t, wave, level, "fall") for name, wave in (("div_i", div_i), ("div_q", div_q))}
    rises = {name: crossings(t, wave, level, "rise") for name, wave in (("div_i", div_i), ("div_q", div_q))}
    opening = falls["div_q"] + PERIOD / 8
    opening = opening[opening + PERIOD <= t[-1]]
    if len(opening) == 0:
        raise BenchError("the timing run holds no whole period of div_i and div_q to replay")
    start = float(opening[-1])

    # the period must repeat the one before it
    for name in ("div_i", "div_q"):
        for edge, found in (("rising", rises[name]), ("falling", falls[name])):
            inside = found[(found > start) & (found < start + PERIOD)]
            before = found[(found > start - PERIOD) & (found < start)]
            if len(inside) != 1 or len(before) != 1:
                raise BenchError(f"{name} has {len(inside)} {edge} edges in the replayed period and {len(before)} "
                                 f"in the one before it, one each needed")
            if abs(inside[0] - before[0] - PERIOD) > SETTLED:
                raise BenchError(f"{name}'s {edge} edges of the last two periods are {1e12 * (inside[0] - before[0]):.3f} "
                                 f"ps apart, not yet the reference period")

    replay = {"delay": start - math.floor(start / PERIOD) * PERIOD, "start": start}
    for name, wave in (("div_i", div_i), ("div_q", div_q)):
        replay[name] = thin(*period_window(t, wave, start, PERIOD), REPLAY_TOLERANCE)
    return replay


def divided_edges(t, div_i, div_q, level):
    # the last rising edges of div_i and div_q, which must repeat at the reference period
    found = {}
    for name, wave in (("div_i", div_i), ("div_q", div_q)):
        rising = crossings(t, wave, level, "rise")
        if len(rising) < 3:
            raise BenchError(f"{name} rises {len(rising)} times in the timing run, at least 3 needed")
        spacing = np.diff(rising[-3:])
        if np.any(np.abs(spacing - PERIOD) > 0.01 * PERIOD):
            raise BenchError(f"{name}'s last rising edges are {', '.join(f'{1e9 * s:.3f}' for s in spacing)} ns apart, "
                             f"not the reference period")
        found[name] = float(rising[-1])
    return found


def release_plan(found, phase_deg=PHASE_DEG, after=RELEASE_AFTER, gap=RELEASE_GAP):
    # the releases just before and just after the first div_q edge past after, and the
    # reference's first edge at phase_deg after div_i
    if not gap < PERIOD / 8:
        raise BenchError(f"the release gap {gap:g} s is not small against the period")
    edge = found["div_q"] + math.ceil((after + gap - found["div_q"]) / PERIOD) * PERIOD
    ref_start = (found["div_i"] + phase_deg / 360 * PERIOD) % PERIOD
    return {"before": edge - gap, "after": edge + gap}, ref_start


def release_figures(columns, case, release, vdd):
    # the figures of one pair from its release
    level = vdd / 2
    ruler_wave, line_wave, control, floor, supply = probes(case)
    div_ib, div_qb = buffered(case)
    starts, delay = line_delays(columns, "v(ref)", line_wave, level)
    ruler_starts, ruler = line_delays(columns, div_ib, ruler_wave, level)

    # the line held in reset, then the cycles after the release
    held = starts + PERIOD / 2 + delay < release
    if not np.any(held):
        raise BenchError("no whole cycle of the reference line ends before the release of rst_n")
    reset_delay = float(delay[held][-1])
    after = starts > release
    starts, delay = starts[after], delay[after]
    if len(starts) < CONFIRM + 1:
        raise BenchError(f"{len(starts)} whole cycles after the release, at least {CONFIRM + 1} needed")
    errors = delay - TARGET
    last = slice(len(errors) - CONFIRM, None)
    found = {
        "reset_delay_ps": 1e12 * reset_delay,
        "delay_err_ps": 1e12 * float(np.max(np.abs(errors[last]))),
        "delay_ps": 1e12 * float(np.mean(delay[last])),
    }
    window = (starts[last][0], starts[-1] + PERIOD)
    t = columns["time"]
    stop = min(window[1], t[-1])

    # the ruler's cycles, each opening before the reference line's of the same window
    pairs = np.searchsorted(ruler_starts, starts[last]) - 1
    if np.any(pairs < 0):
        raise BenchError("the ruler has fewer whole cycles than the reference line")
    found["ruler_ps"] = 1e12 * float(np.mean(ruler[pairs]))
    found["lines_diff_ps"] = 1e12 * worst(delay[last] - ruler[pairs])

    # the detector's offset, ruler output minus the buffered div_q over both edges
    found["pfd_offset_ps"] = 1e12 * mean_offset(columns, div_qb, ruler_wave, window[0], stop, level)

    # the buffers' delays, div_q's less div_i's
    found["buffers_diff_ps"] = 1e12 * (mean_offset(columns, "v(div_q)", div_qb, window[0], stop, level)
                                       - mean_offset(columns, "v(div_i)", div_ib, window[0], stop, level))
    quarter = []
    for edge in ("rise", "fall"):
        first = crossings(t, columns["v(div_i)"], level, edge)
        second = crossings(t, columns["v(div_q)"], level, edge)
        second = second[(second >= window[0]) & (second <= stop)]
        quarter.append(edge_offsets(first + TARGET, second, PERIOD) + TARGET)
    found["quarter_ps"] = 1e12 * 0.5 * (float(np.mean(quarter[0])) + float(np.mean(quarter[1])))

    inside = (t >= window[0]) & (t <= stop)
    found["vctl_v"] = float(np.mean(columns[control][inside]))
    found["vfloor_v"] = float(np.mean(columns[floor][inside]))
    found["ripple_mv"] = 1e3 * ripple(t, columns[control], window[0], stop)
    found["power_uw"] = 1e3 * mean_power_mw(t, columns[supply], vdd, window[0], stop)

    index = lock_index(errors, TOLERANCE)
    if index is None:
        found["lock_ns"] = None
        found["why"] = f"|d - T/4| is {1e12 * abs(errors[-1]):.1f} ps in the last cycle, outside {1e12 * TOLERANCE:g} ps"
    elif len(errors) - 1 - index < CONFIRM:
        found["lock_ns"] = None
        found["why"] = (f"the delay settles within {1e12 * TOLERANCE:g} ps at {1e9 * (starts[index] - release):.1f} ns, "
                        f"with {len(errors) - 1 - index} confirming cycles after it, {CONFIRM} needed")
    else:
        found["lock_ns"] = 1e9 * (starts[index] - release)
    found["series"] = (starts, delay, ruler_starts, ruler)
    return found


def mean_offset(columns, reference, wave, t_start, t_stop, level):
    # wave's edges in the window minus the nearest edges of reference, mean of both edges
    t = columns["time"]
    means = []
    for edge in ("rise", "fall"):
        first = crossings(t, columns[reference], level, edge)
        second = crossings(t, columns[wave], level, edge)
        second = second[(second >= t_start) & (second <= t_stop)]
        means.append(float(np.mean(edge_offsets(first, second, PERIOD))))
    return 0.5 * (means[0] + means[1])


def lock_columns(setup, vbn, max_step_ps, full=False):
    # One run from reset of both pairs, released just before and just after a div_q edge. The
    # full deck holds the clock, dividers and retimer, and the short one replays div_i and div_q.
    found, replay = timing(setup, vbn, max_step_ps)
    releases, ref_start = release_plan(found)
    folder = setup.work / ("lock_full" if full else "lock")
    stop = max(releases.values()) + CYCLES * PERIOD
    columns = run(folder, "lock", lambda step: lock_deck(setup, vbn, step, releases, ref_start, stop,
                                                         replay=None if full else replay),
                  max_step_ps, folder / "lock.dat")
    return columns, releases


def lock_runs(setup, vbn, max_step_ps, full=False):
    columns, releases = lock_columns(setup, vbn, max_step_ps, full)
    return {case: release_figures(columns, case, releases[case], setup.vdd) for case in RELEASES}


def lock_run(setup, vbn, max_step_ps):
    # both releases' figures, combined as the rows take them
    return combined(lock_runs(setup, vbn, max_step_ps))


def combined(runs):
    # the rows take the worse of the two releases
    found = {"delay_err_ps": max(run["delay_err_ps"] for run in runs.values())}
    found["pfd_offset_ps"] = worst([run["pfd_offset_ps"] for run in runs.values()])
    found["lines_diff_ps"] = worst([run["lines_diff_ps"] for run in runs.values()])
    found["buffers_diff_ps"] = worst([run["buffers_diff_ps"] for run in runs.values()])
    for name in ("ripple_mv", "power_uw"):
        found[name] = max(run[name] for run in runs.values())
    for name in ("reset_delay_ps", "delay_ps", "ruler_ps", "quarter_ps", "vctl_v", "vfloor_v"):
        found[name] = runs[RELEASES[0]][name]
    missing = [case for case in RELEASES if runs[case]["lock_ns"] is None]
    if missing:
        found["lock_ns"] = None
        found["why"] = "; ".join(f"released {case} the div_q edge: {runs[case]['why']}" for case in missing)
    else:
        found["lock_ns"] = max(runs[case]["lock_ns"] for case in RELEASES)
    return found


# mismatch of the two lines on a held vctl

def read_line(netlist):
    try:
        subcircuits = duty.read_subcircuits(netlist.read_text(), netlist)
    except duty.BenchError as error:
        raise BenchError(str(error)) from None
    if "dll_line" not in subcircuits:
        raise BenchError(f"{netlist} holds no dll_line")
    return subcircuits["dll_line"]


def line_copy(ports, body, name, seed):
    # every device of the line with its own offset, drawn as in the duty bench
    text = [f".subckt {name} {' '.join(ports)}"]
    devices = 0
    for line in body:
        element = line.split()[0].lower()
        if element.startswith(("x", "m")):
            raise BenchError(f"dll_line holds {element}, which the mismatch copy cannot offset")
        if element.startswith("n"):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise BenchError(f"dll_line device already carries delvtrand: {line!r}")
            try:
                fins = duty.device_fins(line)
            except duty.BenchError as error:
                raise BenchError(str(error)) from None
            line = f"{line} delvtrand={duty.offset(seed, f'{name}.{element}', fins):.6e}"
            devices += 1
        text.append(line)
    text.append(f".ends {name}")
    return "\n".join(text), devices


def mismatch_deck(setup, copies, vctl, vfloor, max_step_ps):
    stop = 0.2e-9 + MISMATCH_CYCLES * PERIOD - 0.5 * PERIOD + TARGET + 0.5e-9
    return head(setup, f"dll lines on a held vctl at {setup.corner}", copies) + f"""
Vbench vdd 0 {{vdd}}
Vpair vddpair 0 {{vdd}}
Vctl vctl 0 {vctl:.6f}
Vfloor vfloor 0 {vfloor:.6f}

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
* Gate inputs with their drains free. A device with drain, source and bulk on one rail leaves
* its inner drain node singular, and some seeds then took 40 times as long.
.subckt xor_load vdd vss a
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=4
.ends
.subckt pfd_load vdd vss a
Np y a vdd vdd pmos_lvt l=42n nfin=3
Nn y a vss vss nmos_lvt l=42n nfin=3
.ends
Vref rs 0 pulse(0 {{vdd}} 200p 20p 20p {0.5e12 * PERIOD - 20:.1f}p {1e12 * PERIOD:.1f}p)
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv

* each output carries one input of each detector, as in the pair
Xline_ref vddpair 0 vctl vfloor ref ref_late line_ref
Xline_ruler vddpair 0 vctl vfloor ref ruler line_ruler
Xload1 vdd 0 ref_late xor_load
Xload2 vdd 0 ref_late pfd_load
Xload3 vdd 0 ruler xor_load
Xload4 vdd 0 ruler pfd_load

Cw1 ref 0 {{0.5f*wire_scale}}
Cw2 ref_late 0 {{0.5f*wire_scale}}
Cw3 ruler 0 {{0.5f*wire_scale}}
Cw4 rsn 0 {{0.5f*wire_scale}}

.control
save v(ref) v(ref_late) v(ruler)
tran {max_step_ps:g}p {1e9 * stop:.3f}n 0 {max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata lines.dat v(ref) v(ref_late) v(ruler)
echo dll_run_complete
.endc
.end
"""


def lines_run(setup, folder, ports, body, seed, vctl, vfloor, max_step_ps):
    # first-cycle delays of the reference line and the ruler, and the count of offset devices
    folder.mkdir(parents=True, exist_ok=True)
    reference, count_ref = line_copy(ports, body, "line_ref", seed)
    ruler, count_ruler = line_copy(ports, body, "line_ruler", seed)
    copies = folder / "copies.sp"
    copies.write_text(reference + "\n\n" + ruler + "\n")
    columns = run(folder, "lines", lambda step: mismatch_deck(setup, copies, vctl, vfloor, step), max_step_ps,
                  folder / "lines.dat")
    level = setup.vdd / 2
    _, delay = line_delays(columns, "v(ref)", "v(ref_late)", level)
    _, ruler_delay = line_delays(columns, "v(ref)", "v(ruler)", level)
    if len(delay) < MISMATCH_CYCLES or len(ruler_delay) < MISMATCH_CYCLES:
        raise BenchError(f"{folder.name}: fewer than {MISMATCH_CYCLES} whole cycles in the run")
    # The operating point is the state before the first edge, so the first cycle is read. It
    # agreed with the second within 0.35 ps on every seed at tt, ss_hot and ff_cold.
    return delay[MISMATCH_CYCLES - 1], ruler_delay[MISMATCH_CYCLES - 1], count_ref + count_ruler


def mismatch_seed(setup, ports, body, seed, vctl, vfloor, max_step_ps):
    # reference line minus ruler
    folder = setup.work / "mismatch" / ("nominal" if seed is None else f"seed{seed:02d}")
    delay, ruler_delay, devices = lines_run(setup, folder, ports, body, seed, vctl, vfloor, max_step_ps)
    return delay - ruler_delay, devices


def fail(message, bench="dll"):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def step_option(bench, default=MAX_STEP_PS, full_deck=False):
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step-ps", type=float, default=default,
                        help="the decks' maximum step, for the step comparison only")
    if full_deck:
        parser.add_argument("--full-deck", action="store_true",
                            help="lock deck with the clock, dividers and retimer, for the comparison with the replay")
    arguments = parser.parse_args()
    step = arguments.max_step_ps
    if not (math.isfinite(step) and step > 0):
        fail(f"the maximum step must be positive, got {step}", bench)
    return (step, arguments.full_deck) if full_deck else step


def main():
    max_step_ps, full = step_option("dll", LOCK_STEP_PS, full_deck=True)

    try:
        setup = Setup()
        source = "through div345, div2 and the retimer" if full else "replayed from a run of div345, div2 and the retimer"
        print(f"dll bench at {setup.corner}: N = {RATIO}, div_i and div_q {source}, {CYCLES} reference "
              f"cycles from each release, the reference {PHASE_DEG} degrees after div_i, maximum step {max_step_ps:g} ps")
        vbn = bias_level(setup)
        print(f"vbn {vbn:.4f} V from cgm_bias")
        runs = lock_runs(setup, vbn, max_step_ps, full)
        for case in RELEASES:
            state = f"lock after {runs[case]['lock_ns']:.2f} ns" if runs[case]["lock_ns"] is not None else "no lock"
            print(f"released {1e12 * RELEASE_GAP:g} ps {case} a div_q edge: delay error {runs[case]['delay_err_ps']:.3f} ps, "
                  f"{state}, detector offset {runs[case]['pfd_offset_ps']:+.3f} ps")
        found = combined(runs)
    except (BenchError, MeasureError) as error:
        fail(str(error))

    # printed first, so that a loop that never locks still fails the row with a number
    print(f"delay_err_ps = {found['delay_err_ps']:.3f}")
    for name in ("pfd_offset_ps", "buffers_diff_ps", "reset_delay_ps", "delay_ps", "ruler_ps", "quarter_ps",
                 "lines_diff_ps", "vctl_v", "ripple_mv", "power_uw"):
        unit = name.rsplit("_", 1)[1]
        print(f"{name} = {found[name]:.{4 if unit == 'v' else 3}f}")
    print(f"vfloor {found['vfloor_v']:.4f} V")
    # Without a lock the runs still completed and their figures stand, so the bench goes on and
    # prints no lock time, which signoff fails as not measured.
    if found["lock_ns"] is None:
        print(f"no lock: {found['why']}")
    else:
        print(f"lock_ns = {found['lock_ns']:.2f}")


if __name__ == "__main__":
    main()
