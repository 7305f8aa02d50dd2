#!/usr/bin/env python3

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, mean_power_mw  # noqa: E402
from spice import SimulationError, simulate  # noqa: E402

ALL_BANDS = range(16)
VC_SHARES = (0.3, 0.5, 0.7)
SKIP_EDGES = 1
COUNT_EDGES = 2
MAX_TRIES = 4
SETTLED = 0.002
FIRST_GUESS_GHZ = 2.5
GUESS_MARGIN = 0.95
# the first rising edge of q comes one period after the start
EXTRA_CYCLES = 1.4
STEPS_PER_CYCLE = 200
MIN_STEP_PS = 1.0
MAX_STEP_PS = 4.0


def fail(message):
    print(f"osc: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            fail(f"{name} names no file: {os.environ[name]}")
    parent = os.path.abspath("circuits/relax_osc.sp")
    if not os.path.isfile(parent):
        fail(f"no {parent}; start from the project root")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], parent, vdd


def run_deck(folder, name, text, data):
    if os.path.exists(data):
        os.remove(data)
    try:
        output = simulate(folder, name, text)
    except SimulationError as error:
        fail(str(error))
    if "osc_run_complete" not in output or not os.path.isfile(data):
        fail(f"ngspice did not finish {name}.sp in {folder}")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        fail(f"garbled or short data in {data}")
    return table


def head(header, netlist, parent, title):
    # With trap the time step collapses at a latch edge in some ff_cold runs (ngspice
    # blames xbias.enb), and with gear it does not. In band 15 at ff_cold the two
    # agree on the period within 0.2 % when trap is held to 2 ps steps.
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {parent}",
        ".options method=gear reltol=1e-4",
        "",
    ])


def trip_point(folder, header, netlist, parent, vdd):
    text = head(header, netlist, parent, "osc bench: comparator trip point") + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vin in 0 0
Xbias vdd 0 en vbn vbp cgm_bias
Xcomp vdd 0 vbn in out inv_comp
Cvbn vbn 0 {{0.5f*wire_scale}}
Cout out 0 {{0.5f*wire_scale}}
.control
set wr_singlescale
set wr_vecnames
dc vin 0 {vdd} 0.5m
wrdata trip.dat v(out)
echo osc_run_complete
.endc
.end
"""
    table = run_deck(folder, "trip", text, os.path.join(folder, "trip.dat"))
    vin, vout = table[:, 0], table[:, 1]
    if not (vout[0] > 0.9 * vdd and vout[-1] < 0.1 * vdd):
        fail("inv_comp does not swing from high to low over the input sweep")
    below = np.where(vout < vdd / 2)[0][0]
    share = (vout[below - 1] - vdd / 2) / (vout[below - 1] - vout[below])
    return vin[below - 1] + share * (vin[below] - vin[below - 1])


def oscillator_deck(header, netlist, parent, vdd, band, vc, stop_ns, step_ps, logic=None):
    # logic sets the high level of en, s0 and the band lines apart from the supply, as a
    # controller on a rail of its own would drive them
    high = vdd if logic is None else logic
    codes = "\n".join(f"vt{k} t{k} 0 {high if k <= band else 0}" for k in range(1, 16))
    lines = " ".join(f"t{k}" for k in range(1, 16))
    control = "{vdd}" if logic is None else f"{logic}"
    return head(header, netlist, parent, f"osc bench: band {band}, vc {vc:.4f} V") + f"""
* clk_buf and div345 run from vaux, so that i(vdd) is the oscillator side alone
vdd vdd 0 {{vdd}}
vaux aux 0 {{vdd}}
ven en 0 {control}
vvc vc 0 {vc}
vs0 s0 0 {control}
vs1 s1 0 0
{codes}

Xbias vdd 0 en vbn vbp cgm_bias
Xconv vdd 0 en vc isrc vi_conv
Xosc vdd 0 isrc {lines} vbn q qb relax_osc
Xbuf aux 0 q qb out clk_buf
Xdiv aux 0 q s0 s1 div div345

* port wiring and loads
Cisrc isrc 0 {{0.5f*wire_scale}}
Cvbn vbn 0 {{0.5f*wire_scale}}
Cq q 0 {{0.5f*wire_scale}}
Cqb qb 0 {{0.5f*wire_scale}}
Cout out 0 {{20f+0.5f*wire_scale}}
Cdiv div 0 {{0.5f*wire_scale}}
Rout out 0 1g
Rdiv div 0 1g

* Start from zero with the latch set and both ramps empty. The operating point of the
* dynamic divider nodes does not converge at every corner, and an operating point with a
* charged ramp leaves the idle bank units floating at the wrong level for many cycles.
.ic v(q)={vdd} v(qb)=0 v(xosc.ra)=0 v(xosc.rb)=0

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop_ns:.3f}n 0 {step_ps:.2f}p uic
wrdata run.dat v(q) v(xosc.ra) v(xosc.rb) i(vdd)
echo osc_run_complete
.endc
.end
"""


def least_overlap_pct(frequency):
    # frequency: band -> frequencies over the tuning window, bands in order from fast to slow
    bands = sorted(frequency)
    overlaps = []
    for fast, slow in zip(bands, bands[1:]):
        common = min(max(frequency[fast]), max(frequency[slow])) - max(min(frequency[fast]), min(frequency[slow]))
        span = min(max(frequency[fast]) - min(frequency[fast]), max(frequency[slow]) - min(frequency[slow]))
        if span <= 0:
            raise ValueError(f"band {fast} or {slow} does not tune")
        overlaps.append(100 * common / span)
    if not overlaps:
        raise ValueError("overlap needs at least two bands")
    return min(overlaps)


def trips(time, ramp, trip, frequency):
    # A ramp that overshoots the trip point can cross it upwards once more while its reset
    # starts, so a crossing within half a period of the last one is no trip.
    found = []
    for t_cross in crossings(time, ramp, trip, "rise"):
        if not found or t_cross - found[-1] > 0.5 / frequency:
            found.append(t_cross)
    return found


def measure(table, vdd, trip):
    if table.ndim != 2 or table.shape[1] != 5:
        raise MeasureError(f"an oscillator table needs time, q, ra, rb and i(vdd), not shape {table.shape}")
    time, q, ra, rb, supply = table.T
    edges = crossings(time, q, vdd / 2, "rise")
    if len(edges) < SKIP_EDGES + COUNT_EDGES + 1:
        return None
    periods = np.diff(edges)
    unsettled = np.where(np.abs(periods / periods[-1] - 1) > SETTLED)[0]
    first = max(SKIP_EDGES, unsettled[-1] + 1 if len(unsettled) else 0)
    if len(edges) - first < COUNT_EDGES + 1:
        return None
    edges = edges[first:]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])

    # ramp start from the straight part of each ramp, extrapolated back to its floor
    shares = []
    for ramp in (ra, rb):
        for t_trip in trips(time, ramp, trip, frequency):
            if t_trip < edges[0] or t_trip > edges[-1]:
                continue
            window = (time > t_trip - 0.5 / frequency) & (time <= t_trip)
            floor = ramp[window].min()
            t_low = crossings(time[window], ramp[window], floor + 0.2 * (trip - floor), "rise")
            t_high = crossings(time[window], ramp[window], floor + 0.7 * (trip - floor), "rise")
            if len(t_low) == 0 or len(t_high) == 0:
                continue
            slope = 0.5 * (trip - floor) / (t_high[-1] - t_low[-1])
            t_start = t_low[-1] - 0.2 * (trip - floor) / slope
            shares.append((t_trip - t_start) * 2 * frequency)
    if not shares:
        return None
    current = 1e-3 * mean_power_mw(time, supply, vdd, edges[0], edges[-1]) / vdd
    return frequency, float(np.mean(shares)), current


def predict(faster):
    # next band's frequency (GHz) from the bands above it, whose ratios change slowly
    if len(faster) >= 2:
        return faster[-1] ** 2 / faster[-2]
    if faster:
        return faster[-1] / 1.12
    return None


def settled_run(folder, header, netlist, parent, vdd, band, vc, expected, trip):
    # With no expected frequency (GHz) the run is long enough for the slowest first band and
    # takes the finest step. A run that does not settle is doubled.
    if expected is None:
        stop_ns = (SKIP_EDGES + COUNT_EDGES + EXTRA_CYCLES) / FIRST_GUESS_GHZ
        step_ps = MIN_STEP_PS
    else:
        stop_ns = (SKIP_EDGES + COUNT_EDGES + EXTRA_CYCLES) / (GUESS_MARGIN * expected)
        step_ps = min(MAX_STEP_PS, max(MIN_STEP_PS, 1e3 / expected / STEPS_PER_CYCLE))
    for _ in range(MAX_TRIES):
        text = oscillator_deck(header, netlist, parent, vdd, band, vc, stop_ns, step_ps)
        found = measure(run_deck(folder, "run", text, os.path.join(folder, "run.dat")), vdd, trip)
        if found:
            return found
        stop_ns *= 2
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs, for design work only")
    parser.add_argument("--bands", default="0-15", help="band range, for design work only; a partial range prints no figures")
    args = parser.parse_args()
    first, last = (int(x) for x in args.bands.split("-"))
    bands = range(first, last + 1)

    folder, header, netlist, parent, vdd = environment()
    trip = trip_point(folder, header, netlist, parent, vdd)
    print(f"comparator trip point {trip:.4f} V")

    def run_share(share):
        results = {}
        faster = []
        for band in bands:
            run = f"band{band:02d}_vc{int(share * 10)}"
            sub = os.path.join(folder, run)
            os.makedirs(sub, exist_ok=True)
            try:
                found = settled_run(sub, header, netlist, parent, vdd, band, share * vdd, predict(faster), trip)
            except MeasureError as error:
                fail(f"band {band} at vc = {share} VDD: {error}")
            if not found:
                fail(f"no settled oscillation in band {band} at vc = {share} VDD, see {sub}")
            results[band] = found
            faster.append(found[0] / 1e9)
        return share, results

    if args.jobs > 1:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            by_share = dict(pool.map(run_share, VC_SHARES))
    else:
        by_share = dict(map(run_share, VC_SHARES))
    table = {band: {share: by_share[share][band] for share in VC_SHARES} for band in bands}

    frequency = {band: [table[band][share][0] / 1e9 for share in VC_SHARES] for band in bands}
    with open(os.path.join(folder, "bands.csv"), "w") as handle:
        handle.write("band," + ",".join(f"f_ghz_vc{share}" for share in VC_SHARES) + "\n")
        for band in bands:
            handle.write(f"{band}," + ",".join(f"{f:.4f}" for f in frequency[band]) + "\n")
            print(f"band {band:2d}: " + " ".join(f"{f:6.3f}" for f in frequency[band]))

    if list(bands) != list(ALL_BANDS):
        return

    target = min(bands, key=lambda b: min(abs(f - 2.5) for f in frequency[b]))
    vc_index = min(range(3), key=lambda i: abs(frequency[target][i] - 2.5))
    ramp_share = 100 * table[target][VC_SHARES[vc_index]][1]

    centre = min(bands, key=lambda b: abs(frequency[b][1] - 2.0))
    low, mid, high = frequency[centre]
    kvf = (high - low) / ((VC_SHARES[2] - VC_SHARES[0]) * vdd) / mid

    print(f"f_low_ghz = {min(frequency[max(bands)]):.4f}")
    print(f"f_high_ghz = {max(frequency[min(bands)]):.4f}")
    print(f"overlap_min_pct = {least_overlap_pct(frequency):.2f}")
    print(f"ramp_share_pct = {ramp_share:.2f}")
    print(f"kvf_per_v = {kvf:.4f}")
    print(f"osc_supply_ua = {1e6 * table[centre][VC_SHARES[1]][2]:.1f}")


if __name__ == "__main__":
    main()
