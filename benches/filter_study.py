#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_response  # noqa: E402
import model_sim  # noqa: E402

RATIOS = (6, 8, 10)
F_REF = 250e6
STEP_DEG = 45.0
QUIET_DEG = 0.1
QUIET_CYCLES = 16
SETTLE_BAND = 0.05
RIPPLE_HZ = 500e6
REFERENCE_HZ = 250e6
PEAKING_MAX_DB = 3.0 - 0.8
BANDWIDTH_MHZ = (4.0, 12.0)
SPUR_MAX_DBC = -60.0
BASE = (1e-12, 15e-12)
CANDIDATES = ((1e-12, 15e-12), (1e-12, 10e-12), (0.75e-12, 10e-12), (0.75e-12, 8e-12), (0.5e-12, 8e-12),
              (0.5e-12, 6e-12), (0.5e-12, 5e-12), (0.35e-12, 6e-12), (0.35e-12, 5e-12), (0.25e-12, 5e-12),
              (0.25e-12, 4e-12))
DECK_CYCLES = 126
WINDOW_CYCLES = 32


class StudyError(RuntimeError):
    pass


def figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error})") from None
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{path}: {name} = {value!r} is not a number") from None
    return found


def need(found, name, path):
    if name not in found or not math.isfinite(found[name]):
        raise StudyError(f"{path}: no figure {name}")
    return found[name]


def filter_of(path):
    try:
        params = model_sim.read_params(path)
    except model_sim.ModelError as error:
        raise StudyError(str(error)) from None
    return {name: params[name] for name in ("r1", "r2", "c", "c3")}


def die(folder):
    folder = Path(folder)
    log = folder / "command.log"
    found = figures(log)
    loops = {n: (need(found, "kd_v_per_rad", log), 1e6 * need(found, f"kv_n{n}_mhz_per_v", log)) for n in RATIOS}
    return loops, filter_of(folder / "model_params.txt")


def scaled(parts, c3, c):
    # the die's own R and C scale, read from its nominal C3
    scale = parts["c3"] / BASE[0]
    return dict(parts, c3=c3 * scale, c=c * scale)


def settle_s(kd, kv, n, r1, r2, c, c3, stop=3e-6, resolution=0.25e-9):
    t = np.arange(0, stop, resolution)
    error = loop_response.phase_error(t, STEP_DEG, kd, kv, n, r1, r2, c, c3)
    outside = np.flatnonzero(np.abs(error) > SETTLE_BAND * STEP_DEG)
    return float(t[outside[-1] + 1]) if len(outside) else 0.0


def study(dies, spurs, depths):
    rows = []
    for c3, c in CANDIDATES:
        row = {"c3": c3, "c": c, "dies": {}}
        for name, (loops, parts) in dies.items():
            filt = scaled(parts, c3, c)
            cases = []
            for n, (kd, kv) in loops.items():
                cases.append({
                    "n": n,
                    "peaking": loop_response.peaking_db(kd, kv, n, **filt),
                    "bandwidth": loop_response.bandwidth_hz(kd, kv, n, **filt) / 1e6,
                    "tail": loop_response.tail_s(STEP_DEG, QUIET_DEG, QUIET_CYCLES / F_REF, kd, kv, n, **filt) * 1e9,
                    "settle": settle_s(kd, kv, n, **filt) * 1e9,
                })
            attenuation = loop_response.attenuation_db(RIPPLE_HZ, **filt)
            lost = attenuation - loop_response.attenuation_db(RIPPLE_HZ, **scaled(parts, *BASE))
            entry = {"cases": cases, "attenuation": attenuation}
            if name in spurs:
                entry["spur"] = spurs[name][500] + lost + depths[name]["nominal"]
                entry["spur_error"] = spurs[name][500] + lost + depths[name]["error"]
                lost = (loop_response.attenuation_db(REFERENCE_HZ, **filt)
                        - loop_response.attenuation_db(REFERENCE_HZ, **scaled(parts, *BASE)))
                entry["spur_250"] = spurs[name][250] + lost + depths[name]["reference"]
            row["dies"][name] = entry
        row["ok"] = all(
            PEAKING_MAX_DB >= case["peaking"] and BANDWIDTH_MHZ[0] <= case["bandwidth"] <= BANDWIDTH_MHZ[1]
            for entry in row["dies"].values() for case in entry["cases"]
        ) and all(entry.get("spur", -math.inf) <= SPUR_MAX_DBC for entry in row["dies"].values())
        rows.append(row)
    return rows


def worst(row, key, pick=max):
    return pick(case[key] for entry in row["dies"].values() for case in entry["cases"])


def table(rows, names):
    out = ["| C3 (pF) | C (pF) | peaking, worst (dB) | bandwidth (MHz) | tail, worst (ns) | 5 % settling, worst (ns) "
           "| 500 MHz attenuation, nominal (dB) | " + " | ".join(f"spur 500 MHz, {name} (dBc)" for name in names)
           + " | spur 250 MHz, worst (dBc) | meets |",
           "|" + "---|" * (9 + len(names))]
    for row in rows:
        spurs = [f"{row['dies'][name]['spur']:.1f} ({row['dies'][name]['spur_error']:.1f})" for name in names]
        nominal = next(iter(row["dies"].values()))["attenuation"]
        reference = max(row["dies"][name]["spur_250"] for name in names)
        out.append(f"| {1e12 * row['c3']:g} | {1e12 * row['c']:g} | {worst(row, 'peaking'):.2f} "
                   f"| {worst(row, 'bandwidth', min):.2f} to {worst(row, 'bandwidth'):.2f} | {worst(row, 'tail'):.0f} "
                   f"| {worst(row, 'settle'):.0f} | {nominal:.1f} | " + " | ".join(spurs)
                   + f" | {reference:.1f} | {'yes' if row['ok'] else 'no'} |")
    return "\n".join(out)


def detail(row):
    out = ["| Die | N | peaking (dB) | bandwidth (MHz) | tail (ns) | 5 % settling (ns) |", "|---|---|---|---|---|---|"]
    for name, entry in row["dies"].items():
        for case in entry["cases"]:
            out.append(f"| {name} | {case['n']} | {case['peaking']:.2f} | {case['bandwidth']:.2f} "
                       f"| {case['tail']:.0f} | {case['settle']:.0f} |")
    return "\n".join(out)


def pairs(items, what):
    found = {}
    for item in items:
        if "=" not in item:
            raise StudyError(f"{what} {item!r} is not NAME=FOLDER")
        name, folder = item.split("=", 1)
        found[name] = Path(folder)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop filter candidates with the quadrature pair.")
    parser.add_argument("--model", nargs="+", required=True, help="DIE=FOLDER of a model bench run")
    parser.add_argument("--loop", nargs="+", required=True, help="CORNER=FOLDER of a loop bench run")
    parser.add_argument("--ripple", nargs="+", required=True, help="CORNER=FOLDER of a pair_ripple bench run")
    arguments = parser.parse_args(argv)

    dies = {name: die(folder) for name, folder in pairs(arguments.model, "--model").items()}
    spurs, depths = {}, {}
    for name, folder in pairs(arguments.loop, "--loop").items():
        found = figures(folder / "command.log")
        spurs[name] = {f: need(found, f"spur_{f}_dbc", folder / "command.log") for f in (500, 250)}
    for name, folder in pairs(arguments.ripple, "--ripple").items():
        log = folder / "command.log"
        found = figures(log)
        nominal = max(need(found, f"depth_{phase}_500_db", log) for phase in (60, 90, 120))
        error = max(need(found, f"depth_90_500_{tag}_db", log) for tag in ("m10ps", "p10ps"))
        reference = max(need(found, f"depth_{phase}_250_db", log) for phase in (60, 90, 120))
        depths[name] = {"nominal": nominal, "error": error, "reference": reference}
    if set(spurs) != set(depths) or not set(spurs) <= set(dies):
        raise StudyError("the loop and ripple runs must name the same corners, each with a model run")

    rows = study(dies, spurs, depths)
    names = sorted(spurs)
    print(table(rows, names))
    passing = [row for row in rows if row["ok"]]
    if not passing:
        print("\nno candidate meets every bound")
        return
    best = min(passing, key=lambda row: worst(row, "tail"))
    base = rows[CANDIDATES.index(BASE)]
    ratio = worst(best, "tail") / worst(base, "tail")
    cycles = WINDOW_CYCLES + (DECK_CYCLES - WINDOW_CYCLES) * ratio
    print(f"\nshortest worst tail that meets every bound: C3 = {1e12 * best['c3']:g} pF, C = {1e12 * best['c']:g} pF, "
          f"tail {worst(best, 'tail'):.0f} ns against {worst(base, 'tail'):.0f} ns, deck about {cycles:.0f} "
          f"reference cycles against {DECK_CYCLES}\n")
    print(detail(best))
    print(f"\nC3 = {1e12 * BASE[0]:g} pF, C = {1e12 * BASE[1]:g} pF\n")
    print(detail(base))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, ValueError) as error:
        print(f"filter_study: {error}", file=sys.stderr)
        sys.exit(1)
