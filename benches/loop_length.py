#!/usr/bin/env python3
"""Measure a recorded phase-step deck again as if it had stopped earlier."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

# a shorter deck must give every figure within these of the full deck
TOLERANCES = {
    "lock_drift_deg": 0.05,
    "spur_250_dbc": 1.0,
    "spur_500_dbc": 1.0,
    "pj_pp_ps": 0.1,
    "power_mw": 0.005,
    "phase_settle_err_pct": 1.0,
    "phase_overshoot_err_pct": 1.0,
}
RELATIVE = ("power_mw",)


class LengthError(RuntimeError):
    pass


def release_ns(deck, settle=loop.SETTLE_CYCLES):
    # the loop deck stops 1 ns after its window, which closes WINDOW_CYCLES after it opens
    found = re.search(r"^\.tran\s+\S+\s+([\d.]+)n\b", deck, re.M)
    if not found:
        raise LengthError("the recorded loop deck has no .tran line with a stop in ns")
    period_ns = loop.REF_PERIOD * 1e9
    return float(found.group(1)) - 1.0 - (settle - loop.DRIFT_CYCLES + loop.WINDOW_CYCLES) * period_ns


def drift_window(first_ref, settle):
    stop = first_ref + (settle - 0.5) * loop.REF_PERIOD
    return stop - loop.DRIFT_CYCLES * loop.REF_PERIOD, stop


def step_of(ref, divided, settle):
    if measure.cycle_slips(ref, divided, loop.F_REF):
        raise LengthError("the run slipped a cycle")
    times, phase = measure.phase_deg(ref, divided, loop.F_REF)
    return measure.step_response(times, phase, ref[0], *drift_window(ref[0], settle))


def figures(columns, release, model, settle, vdd):
    # the loop bench's phase-step figures with the drift window closing settle cycles after the release
    t = columns["time"]
    half = vdd / 2
    ref = loop.released(crossings(t, columns["v(ref_core)"], half, "rise"), release)
    divided = crossings(t, columns["v(clk_div_core)"], half, "rise")
    out = crossings(t, columns["v(clk_out_core)"], half, "rise")
    start = release * 1e-9 + (settle - loop.DRIFT_CYCLES) * loop.REF_PERIOD
    stop = start + loop.WINDOW_CYCLES * loop.REF_PERIOD
    if stop > t[-1]:
        raise LengthError(f"a drift window closing {settle} cycles after the release runs past the record")

    found = {"lock_drift_deg": measure.lock_drift_deg(ref, divided, loop.F_REF, *drift_window(release * 1e-9, settle))}
    spurs = measure.spurs_dbc(t, columns["v(clk_out_core)"], loop.F_TARGET, [loop.F_REF, 2 * loop.F_REF], start, stop)
    found["spur_250_dbc"], found["spur_500_dbc"] = spurs[loop.F_REF], spurs[2 * loop.F_REF]
    found["pj_pp_ps"] = 1e12 * measure.period_jitter_pp(out, start, stop)
    found["power_mw"] = measure.mean_power_mw(t, columns["i(vcore)"], vdd, start, stop)

    schematic = step_of(ref[ref < stop], divided[divided < stop], settle)
    own = step_of(model[0], model[1], settle)
    found["phase_settle_ns_schematic"], found["phase_settle_ns_model"] = 1e9 * schematic[0], 1e9 * own[0]
    found["phase_settle_err_pct"] = 100.0 * abs(own[0] - schematic[0]) / schematic[0]
    if schematic[1] > 0:
        found["phase_overshoot_err_pct"] = 100.0 * abs(own[1] - schematic[1]) / schematic[1]
    elif own[1] == 0:
        found["phase_overshoot_err_pct"] = 0.0
    else:
        raise LengthError("the schematic run has no overshoot and the model has")
    found["deck_ns"] = release + (settle - loop.DRIFT_CYCLES + loop.WINDOW_CYCLES) * loop.REF_PERIOD * 1e9 + 1.0
    return found


def start_check(columns, held, release, vdd):
    # how far the loop deck's divided edges before the release lie from the held run's, and the
    # phase of clk_div behind the first edge of the step
    half = vdd / 2
    ours = crossings(columns["time"], columns["v(clk_div_core)"], half, "rise")
    theirs = crossings(held["time"], held["v(clk_div_core)"], half, "rise")
    before = ours[ours < release * 1e-9]
    if len(before) < 2 or len(theirs) < len(before):
        raise LengthError(f"{len(before)} divided edges before the release, {len(theirs)} in the held run")
    ref = loop.released(crossings(columns["time"], columns["v(ref_core)"], half, "rise"), release)
    after = ours[ours > ref[0]]
    if len(after) == 0:
        raise LengthError("no divided edge after the first edge of the step")
    return 1e12 * float(np.max(np.abs(before - theirs[:len(before)]))), 360.0 * (after[0] - ref[0]) / loop.REF_PERIOD


def within(full, short):
    # the names of the figures that moved by more than their tolerance
    moved = []
    for name, tolerance in TOLERANCES.items():
        bound = tolerance * abs(full[name]) if name in RELATIVE else tolerance
        if abs(short[name] - full[name]) > bound:
            moved.append(name)
    return moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a loop bench corner folder, with phase_step/loop.dat")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply (V)")
    parser.add_argument("--settle", type=int, nargs="+", required=True, help="drift windows to try, in cycles")
    parser.add_argument("--recorded", type=int, default=loop.SETTLE_CYCLES,
                        help="the drift window of the recorded deck, in cycles")
    parser.add_argument("--held", type=int, help="the kept held run's number, to check the deck's start against it")
    arguments = parser.parse_args(argv)

    folder = arguments.folder / "phase_step"
    try:
        release = release_ns((folder / "loop.sp").read_text(), arguments.recorded)
    except OSError as error:
        raise LengthError(f"cannot read {folder / 'loop.sp'}: {error.strerror}") from None
    columns = measure.load_wrdata(folder / "loop.dat")
    model = measure.load_edges(folder / "model_edges.txt")
    full = figures(columns, release, model, arguments.recorded, arguments.vdd)
    if arguments.held is not None:
        held = measure.load_wrdata(arguments.folder / f"held{arguments.held}.dat")
        moved, phase = start_check(columns, held, release, arguments.vdd)
        print(f"divided edges before the release within {moved:.3f} ps of held{arguments.held}, "
              f"clk_div {phase:.3f} deg behind the first edge of the step")
    names = list(TOLERANCES) + ["phase_settle_ns_schematic", "phase_settle_ns_model", "deck_ns"]
    print("settle " + " ".join(names) + " moved")
    for settle in [arguments.recorded] + sorted(arguments.settle, reverse=True):
        found = full if settle == arguments.recorded else figures(columns, release, model, settle, arguments.vdd)
        moved = within(full, found)
        print(f"{settle} " + " ".join(f"{found[name]:.4f}" for name in names) + " " + (",".join(moved) or "none"))


if __name__ == "__main__":
    try:
        main()
    except (LengthError, MeasureError, loop.BenchError) as error:
        print(f"loop_length: {error}", file=sys.stderr)
        sys.exit(1)
