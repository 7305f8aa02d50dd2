#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import jitter  # noqa: E402
import loop_response  # noqa: E402
import model_sim  # noqa: E402
import osc  # noqa: E402
from corner import (  # noqa: E402
    BANDS,
    RATIOS,
    VC_SHARES,
    BenchError,
    Setup,
    check_table,
    cold_starts,
    cpu_seconds,
    detector_levels,
    environment,
    figure,
    filter_values,
    hold_levels,
    hold_resistance,
    hold_settling,
    model_params,
    window_thresholds,
)
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

MIDDLE_HALF_DEG = (72.0, 108.0)

REF_HZ = 250e6
SUPPLY_STEP_V = -0.035
# the cold starts settle for about 4.6 us after the flag before their end phase is taken
SUPPLY_SETTLE_CYCLES = 1150
SUPPLY_HOLD_CYCLES = 150
SUPPLY_STOP_US = 6
SUPPLY_CASES = ("tied", "held")


# measurement helpers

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


def measure_blocks(setup, shares):
    blocks = {}
    blocks["pd_high"], blocks["pd_low"] = detector_levels(setup)
    blocks["win_hi"], blocks["win_lo"] = window_thresholds(setup)
    blocks["hold_level"] = hold_levels(setup)
    blocks["hold_tau"] = hold_settling(setup)
    blocks["dll"] = corner.line_figures(setup)
    blocks["retimer"] = corner.retimer_figures(setup)
    blocks["vc_point"] = [share * setup.vdd for share in shares]
    blocks["f_osc"] = oscillator_table(setup, shares)
    check_table(blocks["vc_point"], blocks["f_osc"])
    return blocks


# model runs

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
        supply = corner.EndSetup(setup, f"kvdd_{name}", temp, setup.vdd * scale)
        trip = osc.trip_point(str(supply.folder("osc")), str(supply.header), str(supply.netlist),
                              str(supply.parent), supply.vdd)
        for ratio, (band, vc) in locks.items():
            found = corner.frequency_at(supply, trip, band, vc, ratio * REF_HZ / 1e9, f"n{ratio}", logic)
            for case in cases:
                runs[case][ratio].append((supply.vdd, found))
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
    line = blocks["dll"]
    for name in ("dll_min_delay", "dll_ref_delay", "dll_div_delay", "dll_max_delay"):
        print(f"{name}_ps = {1e12 * line[name]:.3f}")
    print(f"dll_settle_ns = {1e9 * line['settle_s']:.2f}")
    print(f"dll_tau_ns = {1e9 * line['dll_tau']:.3f}")
    print(f"dll_vctl_v = {line['vctl']:.4f}")
    retimer = blocks["retimer"]
    print(f"retime_delay_ps = {1e12 * retimer['retime_delay']:.3f}")
    for ratio, found in retimer["ratios"].items():
        print(f"retime_delay_n{ratio}_ps = {1e12 * found['retime_delay']:.3f}")
        print(f"retime_lag_n{ratio}_deg = {found['lag_deg']:.2f}")
        print(f"quarter_error_n{ratio}_ps = {1e12 * found['quarter_error']:.3f}")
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
                             [{key: loop[key] for key in keys} for loop in loops.values()],
                             {"vctl": blocks["dll"]["vctl"], "vfloor": blocks["dll"]["vfloor"],
                              "tau": blocks["dll"]["dll_tau"]})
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
