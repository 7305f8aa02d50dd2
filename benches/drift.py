#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import model_sim  # noqa: E402
import osc  # noqa: E402
from corner import BenchError, EndSetup, figure, frequency_at  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError  # noqa: E402

REF_HZ = 250e6
BAND_STEP = 1.12
CENTRE_BAND = 8
SEARCH_ROUNDS = 4
ENDS = {
    "cold_low": (-40.0, 0.665),
    "hot_high": (125.0, 0.735),
    "cold_high": (-40.0, 0.735),
    "hot_low": (125.0, 0.665),
}
DIAGONALS = (("cold_low", "hot_high"), ("cold_high", "hot_low"))
LOWER_SHARES = (0.2, 0.1, 0.0)
UPPER_SHARES = (0.8, 0.9, 1.0)
PUSH_RATIO = 8
PUSH_VDD_STEP = 0.01
PUSH_VC_STEP = 5e-3


# arithmetic

def landing(vc_points, frequencies, target):
    # vc at which the band runs at target, from the quadratic in f through the three points
    # around the crossing, so that a bent row is read without a root to choose
    v = [float(x) for x in vc_points]
    f = [float(x) for x in frequencies]
    if len(v) < 2 or len(f) != len(v):
        raise BenchError("a landing needs at least two points with one frequency each")
    if not all(math.isfinite(x) for x in v + f + [float(target)]):
        raise BenchError(f"garbled band row: vc {v}, f {f}, target {target}")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise BenchError(f"the band's control voltages do not ascend: {v}")
    if any(b <= a for a, b in zip(f, f[1:])):
        raise BenchError(f"the band's frequency does not rise with vc: {f}")
    if not f[0] <= target <= f[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the row's {f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz")
    if len(v) == 2:
        return v[0] + (target - f[0]) * (v[1] - v[0]) / (f[1] - f[0])
    upper = min(max(1, next(i for i, x in enumerate(f) if x >= target)), len(f) - 1)
    first = upper - 1
    if first + 2 >= len(f) or (first > 0 and target - f[first - 1] < f[first + 2] - target):
        first -= 1
    x, y = f[first:first + 3], v[first:first + 3]
    return sum(y[i] * math.prod((target - x[j]) / (x[i] - x[j]) for j in range(3) if j != i) for i in range(3))


def value_at(vc_points, frequencies, vc):
    # the band's frequency at vc in volts, from the quadratic through its three points
    v = [float(x) for x in vc_points]
    f = [float(x) for x in frequencies]
    if len(v) != 3 or len(f) != 3:
        raise BenchError("a band row needs exactly three points with one frequency each")
    if not all(math.isfinite(x) for x in v + f + [float(vc)]):
        raise BenchError(f"garbled band row: vc {v}, f {f}, at {vc}")
    if any(b <= a for a, b in zip(v, v[1:])):
        raise BenchError(f"the band's control voltages do not ascend: {v}")
    if not v[0] <= vc <= v[-1]:
        raise BenchError(f"{vc:.4f} V lies outside the row's {v[0]:.4f} to {v[-1]:.4f} V")
    return sum(f[i] * math.prod((vc - v[j]) / (v[i] - v[j]) for j in range(3) if j != i) for i in range(3))


def window_margin(vc, win_lo, win_hi, vdd):
    for name, value in (("vc", vc), ("win_lo", win_lo), ("win_hi", win_hi), ("vdd", vdd)):
        if not math.isfinite(value):
            raise BenchError(f"window margin: {name} = {value} is not a number")
    if not (vdd > 0 and win_lo < win_hi):
        raise BenchError(f"window margin: window {win_lo} to {win_hi} V at vdd {vdd} V")
    return min(vc - win_lo, win_hi - vc) / vdd


def pick(cases, what, rank):
    if not cases:
        raise BenchError(f"no {what} case was computed")
    for key, value in cases.items():
        if not math.isfinite(value):
            raise BenchError(f"{what} case {key}: {value} is not a number")
    worst = rank(cases)
    return cases[worst], worst


def least(cases):
    return pick(cases, "drift", lambda found: min(found, key=found.get))


def worse(cases):
    # larger magnitude, sign kept, because the row bounds pushing on both sides
    return pick(cases, "pushing", lambda found: max(found, key=lambda key: abs(found[key])))


def pushing(f_vdd_low, f_vdd_high, vdd_step, f_vc_low, f_vc_high, vc_step):
    values = (f_vdd_low, f_vdd_high, vdd_step, f_vc_low, f_vc_high, vc_step)
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"pushing: a value is not a number: {values}")
    if not (vdd_step > 0 and vc_step > 0):
        raise BenchError("pushing: the steps must be positive")
    by_vdd = (f_vdd_high - f_vdd_low) / (2 * vdd_step)
    by_vc = (f_vc_high - f_vc_low) / (2 * vc_step)
    if not by_vc > 0:
        raise BenchError(f"pushing: the frequency does not rise with vc ({by_vc / 1e9:.4f} GHz/V)")
    return by_vdd, by_vc, by_vdd / by_vc


def search_bands(run, what):
    bands = run.get("trial_bands")
    if not bands:
        raise BenchError(f"{what}: the model printed no trial bands")
    band = int(figure(run, "band", what))
    if band not in bands:
        raise BenchError(f"{what}: the lock band {band} is not among the trial bands {bands}")
    return sorted(set(bands))


# transistor table of one end

class Table:
    def __init__(self, setup):
        self.setup = setup
        self.folder = setup.folder("osc")
        self.trip = osc.trip_point(str(self.folder), str(setup.header), str(setup.netlist), str(setup.parent),
                                   setup.vdd)
        self.f = {}

    def guess(self, band, share):
        same = [other for other in self.f if share in self.f[other]]
        if same:
            other = min(same, key=lambda b: abs(b - band))
            return self.f[other][share] * BAND_STEP ** (other - band)
        if self.f.get(band):
            nearest = min(self.f[band], key=lambda s: abs(s - share))
            return self.f[band][nearest]
        return None

    def measure(self, band, share):
        row = self.f.setdefault(band, {})
        if share in row:
            return row[share]
        expected = self.guess(band, share)
        sub = self.setup.folder(f"osc/band{band:02d}_vc{round(share * 100):02d}")
        found = osc.settled_run(str(sub), str(self.setup.header), str(self.setup.netlist), str(self.setup.parent),
                                self.setup.vdd, band, share * self.setup.vdd,
                                None if expected is None else expected / 1e9, self.trip)
        if not found:
            raise BenchError(f"no settled oscillation in band {band} at vc = {share} VDD (see {sub})")
        row[share] = found[0]
        return row[share]

    def measure_band(self, band):
        for share in corner.VC_SHARES:
            self.measure(band, share)

    def complete(self, band):
        return all(share in self.f.get(band, {}) for share in corner.VC_SHARES)

    def model_rows(self):
        if not self.complete(CENTRE_BAND):
            raise BenchError(f"band {CENTRE_BAND} is not measured at {self.setup.name}")
        return {band: [self.f[band][share] if self.complete(band) else self.guess(band, share)
                       for share in corner.VC_SHARES] for band in range(corner.BANDS)}

    def row(self, band):
        shares = sorted(self.f[band])
        return [share * self.setup.vdd for share in shares], [self.f[band][share] for share in shares]

    def land(self, band, target):
        # A band that misses the target even at a rail cannot hold the lock at any vc. The
        # landing is then put at that rail, which makes the margin a bound on the real loss.
        self.measure_band(band)
        lower, upper = list(LOWER_SHARES), list(UPPER_SHARES)
        while True:
            points, frequencies = self.row(band)
            if target < frequencies[0] and lower:
                self.measure(band, lower.pop(0))
            elif target > frequencies[-1] and upper:
                self.measure(band, upper.pop(0))
            elif target < frequencies[0]:
                return points[0], False
            elif target > frequencies[-1]:
                return points[-1], False
            else:
                return landing(points, frequencies, target), True


# calibration at one end

class End:
    def __init__(self, setup, loop_filter, executable, ratios, line):
        self.setup = setup
        self.blocks = dict(line)
        self.blocks["pd_high"], self.blocks["pd_low"] = corner.detector_levels(setup)
        self.blocks["win_hi"], self.blocks["win_lo"] = corner.window_thresholds(setup)
        self.blocks["hold_level"] = corner.hold_levels(setup)
        tau = corner.hold_settling(setup)
        self.hold_r = corner.hold_resistance(tau, loop_filter["r2"], loop_filter["c"], loop_filter["c3"])
        self.blocks["vc_point"] = [share * setup.vdd for share in corner.VC_SHARES]
        self.loop_filter = loop_filter
        self.table = Table(setup)
        self.table.measure_band(CENTRE_BAND)
        self.runs = self.search(executable, ratios)

    def search(self, executable, ratios):
        params_path = self.setup.work / "model_params.txt"
        for attempt in range(SEARCH_ROUNDS):
            self.blocks["f_osc"] = self.table.model_rows()
            corner.check_table(self.blocks["vc_point"], self.blocks["f_osc"])
            try:
                model_sim.write_params(str(params_path),
                                       corner.model_params(self.setup, self.blocks, self.loop_filter, self.hold_r))
            except model_sim.ModelError as error:
                raise BenchError(str(error)) from None
            runs = corner.cold_starts(executable, params_path, ratios=ratios, phases=(None,))
            visited = sorted(set().union(*(search_bands(run, f"{self.setup.name}, N = {ratio}")
                                           for (ratio, _), run in runs.items())))
            missing = [band for band in visited if not self.table.complete(band)]
            print(f"{self.setup.name}, round {attempt + 1}: trial bands {visited}, measuring {missing}",
                  file=sys.stderr)
            if not missing:
                self.visited = visited
                return {ratio: run for (ratio, _), run in runs.items()}
            for band in sorted(missing, key=lambda b: abs(b - CENTRE_BAND)):
                self.table.measure_band(band)
        raise BenchError(f"{self.setup.name}: the search still tried unmeasured bands after {SEARCH_ROUNDS} rounds")

    def lock(self, ratio):
        what = f"{self.setup.name}, N = {ratio}"
        return int(figure(self.runs[ratio], "band", what)), figure(self.runs[ratio], "vc_lock", what)


def supply_pushing(base, temp, table, band, vc):
    # The controller's lines follow the core's supply (tied) or stay at the corner's own
    # level while the core moves (held), as in the model bench's kvdd.
    expected = table.f[band][min(table.f[band], key=lambda s: abs(s * base.vdd - vc))] / 1e9
    runs = {}
    for name, scale in (("vdd_low", 1 - PUSH_VDD_STEP), ("vdd_high", 1 + PUSH_VDD_STEP)):
        setup = EndSetup(base, f"push_{name}", temp, base.vdd * scale)
        trip = osc.trip_point(str(setup.folder("osc")), str(setup.header), str(setup.netlist), str(setup.parent),
                              setup.vdd)
        runs[name] = frequency_at(setup, trip, band, vc, expected, name)
        runs[f"{name}_held"] = frequency_at(setup, trip, band, vc, expected, f"{name}_held", base.vdd)
    for name, step in (("vc_low", -PUSH_VC_STEP), ("vc_high", PUSH_VC_STEP)):
        runs[name] = frequency_at(table.setup, table.trip, band, vc + step, expected, name)
    return {case: pushing(runs[f"vdd_low{suffix}"], runs[f"vdd_high{suffix}"], PUSH_VDD_STEP * base.vdd,
                          runs["vc_low"], runs["vc_high"], PUSH_VC_STEP)
            for case, suffix in (("tied", ""), ("held", "_held"))}


def main():
    base = corner.Setup()
    base.name = base.corner
    try:
        temp = float(corner.environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    loop_filter = corner.filter_values(base.netlist)
    try:
        executable = model_sim.build(str(base.folder("model_build")))
    except model_sim.ModelError as error:
        raise BenchError(str(error)) from None

    # The delay line and the retimer are measured once, at the corner's own temperature and
    # supply. Neither moves the oscillator's lock point that the margin reads, and the dll
    # bench holds the line at the ends of temperature and supply on the crossings.
    line = {"dll": corner.line_figures(base), "retimer": corner.retimer_figures(base)}

    ends = {}
    for name, (end_temp, end_vdd) in ENDS.items():
        ends[name] = End(EndSetup(base, name, end_temp, end_vdd), loop_filter, executable, corner.RATIOS, line)
        for ratio in corner.RATIOS:
            band, vc = ends[name].lock(ratio)
            print(f"{name}: N = {ratio} locks in band {band} at {vc:.4f} V ({vc / end_vdd:.4f} VDD)", file=sys.stderr)
    print(f"ends measured at {corner.cpu_seconds():.1f} s of CPU", file=sys.stderr)

    # calibration at each end, read at the other end of its diagonal
    margins = {}
    for first, second in DIAGONALS:
        for calibrated, moved in ((first, second), (second, first)):
            for ratio in corner.RATIOS:
                band, vc = ends[calibrated].lock(ratio)
                after = ends[moved]
                vdd = after.setup.vdd
                vc_moved, reached = after.table.land(band, ratio * REF_HZ)
                margin = window_margin(vc_moved, after.blocks["win_lo"], after.blocks["win_hi"], vdd)
                margins[(calibrated, moved, ratio)] = margin
                where = "with vc" if reached else "only beyond the rail at"
                print(f"calibrated at {calibrated}, N = {ratio}: band {band}, vc {vc / ends[calibrated].setup.vdd:.4f}"
                      f" VDD; at {moved} it runs at {ratio * REF_HZ / 1e9:.2f} GHz {where} {vc_moved / vdd:.4f} VDD,"
                      f" window {after.blocks['win_lo'] / vdd:.4f} to {after.blocks['win_hi'] / vdd:.4f} VDD,"
                      f" margin {margin:+.4f} VDD" + ("" if reached else " or less"), file=sys.stderr)
    margin, worst = least(margins)
    print(f"least margin: calibrated at {worst[0]}, read at {worst[1]}, N = {worst[2]}", file=sys.stderr)
    print(f"tracking_margin = {margin:.4f}")
    for first, second in DIAGONALS:
        low = ends[first].table.f[CENTRE_BAND][0.5]
        vc = 0.5 * ends[first].setup.vdd
        row = ends[second].table.f[CENTRE_BAND]
        shares = corner.VC_SHARES
        high = value_at([share * ends[second].setup.vdd for share in shares], [row[share] for share in shares], vc)
        print(f"band8_change_{first}_{second}_pct = {100 * (high / low - 1):.2f}")
        share_high = row[0.5]
        print(f"band8_change_share_{first}_{second}_pct = {100 * (share_high / low - 1):.2f}")

    # pushing at the corner's own temperature and supply
    own = next((end for name, end in ends.items()
                if abs(ENDS[name][0] - temp) < 1e-6 and abs(ENDS[name][1] - base.vdd) < 1e-6), None)
    if own is None:
        own = End(base, loop_filter, executable, (PUSH_RATIO,), line)
    band, vc = own.lock(PUSH_RATIO)
    print(f"{base.corner}: N = {PUSH_RATIO} locks in band {band} at {vc:.4f} V", file=sys.stderr)
    cases = supply_pushing(base, temp, own.table, band, vc)
    print(f"push_band = {band}")
    print(f"push_vc_v = {vc:.4f}")
    print(f"df_dvc_ghz_per_v = {cases['tied'][1] / 1e9:.4f}")
    for case, (by_vdd, _, ratio) in cases.items():
        print(f"df_dvdd_{case}_ghz_per_v = {by_vdd / 1e9:.4f}")
        print(f"pushing_{case}_rel = {ratio:.4f}")
    ratio, case = worse({case: ratio for case, (_, _, ratio) in cases.items()})
    print(f"pushing taken from the {case} case", file=sys.stderr)
    print(f"pushing_rel = {ratio:.4f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
