#!/usr/bin/env python3
"""Refit the vi_conv and relax_osc stand-ins to an osc bench run at tt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from corner import BANDS, BenchError, load_sweep  # noqa: E402
from make_logic_params import VC_SHARES, ParamsError, read_bands  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

VDD = 0.7
ISRC_LEVEL = 0.35
ISRC_SPREAD = 0.05
WINDOW = (0.3, 0.7)
SWEEP_STEP = 0.005


# converter

def converter_deck(header, netlist, isrc, data):
    return f"""vi_conv alone, output held at {isrc:.3f} V
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvc vc 0 0
vout out 0 {isrc:.4f}
Xconv vdd 0 en vc out vi_conv
.control
set wr_singlescale
set wr_vecnames
dc vvc 0 {VDD} {SWEEP_STEP}
wrdata {data} i(vout)
.endc
.end
"""


def sweep_converter(folder, header, netlist):
    # current into the output against vc, at the oscillator's level and either side of it
    sweeps = {}
    for name, isrc in (("low", ISRC_LEVEL - ISRC_SPREAD), ("centre", ISRC_LEVEL), ("high", ISRC_LEVEL + ISRC_SPREAD)):
        data = folder / f"conv_{name}.dat"
        if data.exists():
            data.unlink()
        try:
            simulate(folder, f"conv_{name}", converter_deck(header, netlist, isrc, data.name))
            columns = load_sweep(data, ["i(vout)"])
        except SimulationError as error:
            raise BenchError(str(error)) from None
        sweeps[name] = (columns["v-sweep"], columns["i(vout)"])
    vc = sweeps["centre"][0]
    for name, (swept, _) in sweeps.items():
        if len(swept) != len(vc) or np.any(np.abs(swept - vc) > 1e-9):
            raise BenchError(f"the {name} sweep does not share the centre sweep's vc points")
    return vc, {name: current for name, (_, current) in sweeps.items()}


def in_window(vc, vdd):
    share = np.asarray(vc) / vdd
    inside = (share >= WINDOW[0] - 1e-6) & (share <= WINDOW[1] + 1e-6)
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"fewer than 5 sweep points lie between {WINDOW[0]} and {WINDOW[1]} VDD")
    return inside


def fit_converter(vc, current, vdd):
    # i = i_centre*(1 + slope*x + bend*x^2) with x = vc/vdd - 0.5, over the tuning window
    vc = np.asarray(vc, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = in_window(vc, vdd)
    if np.any(current[inside] <= 0):
        raise BenchError("the converter's current is not positive over the tuning window")
    x = vc[inside] / vdd - 0.5
    bend, slope, centre = np.polyfit(x, current[inside], 2)
    fitted = np.polyval([bend, slope, centre], x)
    error = float(np.max(np.abs(fitted / current[inside] - 1)))
    return float(centre), float(slope / centre), float(bend / centre), error


def converter_current(vc_share, centre, slope, bend):
    x = np.asarray(vc_share, dtype=float) - 0.5
    return centre * np.maximum(1 + slope * x + bend * x ** 2, 0)


def output_droop(vc, sweeps, vdd):
    # relative fall of the current for each volt that the output rises, over the tuning window
    inside = in_window(vc, vdd)
    low, centre, high = (np.asarray(sweeps[name], dtype=float)[inside] for name in ("low", "centre", "high"))
    return float(np.mean((low - high) / (centre * 2 * ISRC_SPREAD)))


# oscillator

def fit_oscillator(table, currents):
    # T/2 = Q_band/I + t_delay, solved for the charges and one delay in relative terms
    table = np.asarray(table, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if table.shape != (BANDS, len(VC_SHARES)) or currents.shape != (len(VC_SHARES),):
        raise BenchError(f"need a {BANDS} by {len(VC_SHARES)} table and {len(VC_SHARES)} currents")
    if np.any(table <= 0) or np.any(currents <= 0):
        raise BenchError("frequencies and currents must be positive")
    half = 0.5 / table
    rows, targets = [], []
    for band in range(BANDS):
        for index, current in enumerate(currents):
            row = np.zeros(BANDS + 1)
            row[band] = 1 / current
            row[BANDS] = 1
            rows.append(row / half[band, index])
            targets.append(1.0)
    solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
    charges, delay = solution[:BANDS], float(solution[BANDS])
    if np.any(charges <= 0):
        raise BenchError("a band's fitted charge is not positive")
    return charges, delay


def band_errors_pct(table, currents, charges, delay):
    fitted = 0.5 / (np.asarray(charges)[:, None] / np.asarray(currents)[None, :] + delay)
    return 100 * (fitted / np.asarray(table) - 1)


def worst_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise BenchError("no fit errors to rank")
    band, index = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return int(band), int(index), float(errors[band, index])


# stand-in text

def render_converter(centre, slope, bend, droop, source):
    return f"""* vi_conv, behavioural
* written by behav/fit.py from {source}
* quadratic in vc of the transistor converter's current into {ISRC_LEVEL} V at tt,
* falling by droop per volt as the output rises
.subckt vi_conv vdd vss en vc isrc
.param i_centre={centre * 1e6:.2f}u slope={slope:.4f} bend={bend:.4f} droop={droop:.4f} isrc_level={ISRC_LEVEL}

bout vdd isrc i = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0)
+ * i_centre*max(1 + slope*(v(vc,vss)/v(vdd,vss) - 0.5) + bend*(v(vc,vss)/v(vdd,vss) - 0.5)^2, 0)
+ * max(1 - droop*(v(isrc,vss) - isrc_level), 0)
.ends vi_conv
"""


def render_oscillator(charges, delay, source):
    code_terms = [f"(v(t{k},vss) > v(vdd,vss)/2 ? 1 : 0)" for k in range(1, BANDS)]
    code_lines = ["bcode code vss v = " + " + ".join(code_terms[:2])]
    code_lines += ["+ + " + " + ".join(code_terms[k:k + 2]) for k in range(2, BANDS - 1, 2)]
    points = ", ".join(f"{band},{charge * 1e15:.3f}" for band, charge in enumerate(charges))
    return f"""* relax_osc, behavioural
* written by behav/fit.py from {source}
* half period C*dV/I + t_delay, with the ramp charge C*dV of each band and one
* t_delay, for the current into isrc at {ISRC_LEVEL} V. C*dV is scaled by cap_scale and
* the supply. The phase is kept on an amplitude-locked quadrature pair, so node
* voltages stay bounded over long runs.
.subckt relax_osc vdd vss isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn q qb
.param t_delay={delay * 1e12:.2f}p isrc_level={ISRC_LEVEL}

* current sense
vsense isrc sink 0
vsink sink vss {{isrc_level}}

* band code from the thermometer lines
{chr(10).join(code_lines)}

* ramp charge in fC
bcharge charge vss v = cap_scale*v(vdd,vss)/{VDD}*pwl(v(code,vss), {points})

* frequency in GHz
bfreq freq vss v = 1e-9*max(i(vsense), 0)
+ / (2*(1e-15*v(charge,vss) + t_delay*max(i(vsense), 1n)))

* phase pair
* the pair stands still at the operating point with x = -1, and starts there
* under uic too, so q starts low and qb high
vstart start vss -1
cx x vss 1p ic=-1
cy y vss 1p
rx x start 1g
ry y vss 1g
bx vss x i = 6.283185e-3*v(freq,vss)*min(time/10p, 1)
+ * (-v(y,vss) + 0.05*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
by vss y i = 6.283185e-3*v(freq,vss)*min(time/10p, 1)
+ * (v(x,vss) + 0.05*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))

* outputs
bq q vss v = v(vdd,vss)*(0.5 + 0.5*tanh(12*v(x,vss)))
bqb qb vss v = v(vdd,vss)*(0.5 - 0.5*tanh(12*v(x,vss)))
.ends relax_osc
"""


# run folder

def osc_run(run):
    run = Path(run).resolve()
    bench = run / "spec" / "osc" / "tt"
    needed = [bench / "bands.csv", bench / "header.spice", bench / "cells.spice"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise BenchError("not an osc run at tt, missing " + ", ".join(missing))
    first = (bench / "header.spice").read_text().splitlines()[:1]
    if first != ["* tt"]:
        raise BenchError(f"{bench / 'header.spice'} is not the tt corner's header")
    return bench


def report(table, currents, errors, converter_error, droop):
    lines = [f"converter: worst error {100 * converter_error:.2f} % over {WINDOW[0]} to {WINDOW[1]} VDD, "
             f"droop {droop:.3f} per V",
             "currents (uA) at " + ", ".join(f"{share} VDD" for share in VC_SHARES) + ": "
             + ", ".join(f"{1e6 * current:.1f}" for current in currents),
             "band  " + "  ".join(f"f{share} (GHz) err (%)" for share in VC_SHARES)]
    for band in range(BANDS):
        lines.append(f"{band:4d}  " + "  ".join(f"{table[band][index] / 1e9:8.4f} {errors[band][index]:+7.3f}"
                                                for index in range(len(VC_SHARES))))
    band, index, value = worst_error(errors)
    lines.append(f"worst: band {band} at {VC_SHARES[index]} VDD, {value:+.3f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of signoff sim signoff/jinrel.toml osc --corner tt")
    parser.add_argument("--source", default="", help="how the stand-ins name the run, for example its commit")
    parser.add_argument("--output", default=str(ROOT / "behav"), help="folder for vi_conv.sp and relax_osc.sp")
    args = parser.parse_args(argv)

    try:
        bench = osc_run(args.run)
        bands = read_bands(bench / "bands.csv")
        table = np.array([bands[band] for band in range(BANDS)])
        folder = bench / "behav_fit"
        folder.mkdir(exist_ok=True)
        init = bench.parents[2] / "spice"
        if init.is_dir():
            os.environ.setdefault("SPICE_USERINIT_DIR", str(init))
        vc, sweeps = sweep_converter(folder, bench / "header.spice", bench / "cells.spice")
        centre, slope, bend, converter_error = fit_converter(vc, sweeps["centre"], VDD)
        droop = output_droop(vc, sweeps, VDD)
        currents = converter_current(VC_SHARES, centre, slope, bend)
        charges, delay = fit_oscillator(table, currents)
    except (BenchError, ParamsError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    errors = band_errors_pct(table, currents, charges, delay)
    source = args.source or "an osc run at tt"
    output = Path(args.output)
    (output / "vi_conv.sp").write_text(render_converter(centre, slope, bend, droop, source))
    (output / "relax_osc.sp").write_text(render_oscillator(charges, delay, source))
    print(f"t_delay {1e12 * delay:.2f} ps, charges (fC) " + " ".join(f"{1e15 * charge:.1f}" for charge in charges))
    print(report(table, currents, errors, converter_error, droop))
    return 0


if __name__ == "__main__":
    sys.exit(main())
